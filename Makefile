# ----------------------------------------------------------------------------
# Makefile  netlists, benches and sign-off of toksum
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
CONFIG   := signoff/toksum.toml
BENCH    ?= checkerboard
CORNER   ?= tt

.PHONY: all netlists layout rules capacitance decks typical signoff pending test check crossings read-mismatch t-wake min-cycle step-check block-benches energy flow plots clean

all: netlists

# ----------------------------------------------------------------------------
# Cell netlists from xschem
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# The project's cells go ahead of xschem's own devices, one of which is also
# called delay_line. A missing symbol is caught by its mark in the netlist.
# A parent's netlist holds its children's schematics, so every cell depends
# on every schematic.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) | build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set XSCHEM_LIBRARY_PATH "$(CURDIR)/cells:$$XSCHEM_LIBRARY_PATH"' \
	  -o $(CURDIR)/build/cells -N $*.spice $<
	@! grep -q 'IS MISSING' $@ || (echo "$@: missing symbol" >&2; rm -f $@; exit 1)

build/cells:
	mkdir -p $@ $(HOME)/.xschem

# ----------------------------------------------------------------------------
# Drawn column
# ----------------------------------------------------------------------------
PYTHON_EXE ?= python3
LAYOUT_PY  := $(wildcard layout/*.py)

layout: build/layout/column.gds build/layout/column_schematic.spice

build/layout/column.gds: $(LAYOUT_PY) | build/layout
	PYTHONPYCACHEPREFIX=/tmp $(PYTHON_EXE) layout/column.py $@

# LVS reference: the cell netlists and the column without its wire estimates
build/layout/column_schematic.spice: layout/schematic.py macro/column.spice $(NETLISTS) | build/layout
	python3 layout/schematic.py build/cells macro/column.spice $@

# Datasheet plots from the runs of the last `make check`
plots:
	python3 doc/plots.py build/signoff/toksum/spec doc

doc/column_layout.png: build/layout/column.gds layout/picture.py
	PYTHONPYCACHEPREFIX=/tmp $(PYTHON_EXE) layout/picture.py $< $@

build/layout:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Benches and sign-off
# ----------------------------------------------------------------------------
decks:
	python3 benches/make_decks.py

typical: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Column slice at code 1 with 30 fixed-seed mismatch samples at ss and sf,
# outside CI; the smallest split goes beside three sense offset sigmas.
read-mismatch: netlists layout
	mkdir -p build/mismatch
	signoff sim -j 4 benches/mismatch.toml slice --out build/mismatch/run | tee build/mismatch/slice.txt

# Shortest time from SLEEP falling to the first clock edge, the shortest
# cycle, and the short read under three solver settings, at each corner,
# outside CI. Each bench's figures at every corner go to
# build/sweeps/KIND/BENCH.txt, failures too.
SWEEP_JOBS ?= 3
t-wake:     SWEEP = t_wake
min-cycle:  SWEEP = cycle
step-check: SWEEP = step
t-wake min-cycle step-check: netlists layout
	python3 benches/sweeps.py write $(SWEEP) build/sweeps/$@
	for deck in build/sweeps/$@/*.sp; do \
	  bench=$$(basename $$deck .sp); \
	  signoff sim -j $(SWEEP_JOBS) build/sweeps/$@/sweep.toml $$bench --out build/sweeps/$@/$$bench \
	    | grep "^$$bench " > build/sweeps/$@/$$bench.txt; \
	done
	cat build/sweeps/$@/*.txt

# Energy of each block in a write and a read cycle of the power workload at
# tt, outside CI: the schematic column split into its blocks, then the
# extracted column whole. The figures go to build/energy/VARIANT.txt.
energy: netlists layout
	python3 benches/energy.py write build/energy
	for variant in schematic extracted; do \
	  signoff sim build/energy/energy.toml energy_$$variant --corner tt --out build/energy/$$variant \
	    | grep "^energy_$$variant " > build/energy/$$variant.txt; \
	done
	cat build/energy/*.txt

# Shortest bench of each block at the crossings of the specification's ranges
# (process:temperature:supply), outside CI. Each run's figures go to
# build/crossings/BENCH.txt.
CROSSINGS       ?= ss:85:1.08 ss:0:1.32 ff:85:1.08 ff:0:1.32
CROSSING_BENCHES ?= snm offset decoder slice wake
crossings: netlists layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr : ' '); \
	    signoff sim -j 2 $(CONFIG) $$bench --corner $$1 --at temp=$$2 --at vdd=$$3 \
	      --out build/crossings/$$bench-$$1-$$2-$$3 | grep "^$$bench " ; \
	  done > build/crossings/$$bench.txt; \
	done
	for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : ' '); \
	  signoff sim -j 2 signoff/column.toml column --corner $$1 --at temp=$$2 --at vdd=$$3 \
	    --out build/crossings/column-$$1-$$2-$$3 | grep "^column " ; \
	done > build/crossings/column.txt

# Hand-written benches of the control, the delay line, the header and the
# sense path alone, outside CI, at each of BLOCK_CORNERS. Each run's figures go to
# build/block-benches/BENCH.txt.
BLOCK_BENCHES ?= control delay_line header sense_path
BLOCK_CORNERS ?= tt ss ff
block-benches: netlists
	mkdir -p build/block-benches
	{ echo 'include = "$(CONFIG)"'; \
	  for bench in $(BLOCK_BENCHES); do \
	    printf '[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\nminutes = 20\n' $$bench $$bench; \
	  done; } > build/block-benches/benches.toml
	for bench in $(BLOCK_BENCHES); do \
	  for corner in $(BLOCK_CORNERS); do \
	    signoff sim build/block-benches/benches.toml $$bench --corner $$corner \
	      --out build/block-benches/$$bench-$$corner | grep "^$$bench " ; \
	  done > build/block-benches/$$bench.txt; \
	done
	cat build/block-benches/*.txt

# ----------------------------------------------------------------------------
# Wiring capacitance of the sense nodes and bitlines, from the extraction
# that `signoff run signoff/column.toml` leaves behind
capacitance:
	python3 layout/capacitance.py build/signoff/column/netlists/column.spice

# LU.b and wide-metal space, measured flat on the drawn column
# ----------------------------------------------------------------------------
rules: build/layout/column.gds
	python3 layout/rules.py build/layout/column.gds column

# Self-test through the stock OpenROAD flow into build/flow, then its slack
# at the slow and fast corners and its route violations
flow:
	python3 benches/flow.py

clean:
	rm -rf build

test:
	python3 -m pytest -q tests

# Everything CI runs after its installs. Every configuration is run whole
# and the tests run even when one fails, so that a failure is seen in full.
check: netlists layout rules
	python3 benches/make_decks.py
	git diff --exit-code -- benches/*.sp || { echo "check: committed decks differ from make_decks.py" >&2; exit 1; }
	status=0; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  signoff run "$$config" || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	python3 -m pytest -q tests || status=1; \
	exit $$status
