# toksum

toksum is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2. It
is the register-indexed scratchpad of a processor: the row decoder takes a
4-bit base A and a 4-bit offset B and selects word K = A + B (mod 16) by sum
addressing, without a carry chain. The array of 6T sg13_lv cells stays on the
unswitched supply VDD, while the periphery sits on VDDP behind a pMOS header
that SLEEP opens between bursts. Reads are sensed by clocked latch sense
amplifiers with isolation devices, fired by a current-starved delay line whose
3-bit code TRIM is the production trim. It runs at 1.2 V (1.08 to 1.32 V)
from 0 to 85 C.

```
            A[3:0] B[3:0]        D[15:0]            SLEEP
                |                   |                  |
   CLK -> [input registers] --------+--------- [header VDD->VDDP, clamps]
                |                   |
   +------------v-----+   +---------v------------------------------+
   | sum predecode    |   | write drivers x16                      |
   | P, G, T per bit  |   | precharge and equalize x16             |
   +------------+-----+   | 16 x 16 bitcells (VDD)                 |
   | row match x16    |WL | isolation + latch sense amplifier x16  |
   | + WL driver      |-->| output latch x16 ----------------------+--> Q[15:0]
   +------------------+   +---------^------------------------------+
   | control, delay line (TRIM[2:0]) -> SAE
   +------------------+
```

A synthesisable self-test (rtl/selftest.sv) writes and reads a checkerboard
at each code and fuses the first passing code plus one step, and a timed
SystemVerilog model (model/toksum.sv) serves chip simulations. The
datasheet (doc/datasheet.rst) gives the pins, operation, trim procedure,
timing, power and the model's parameters at each corner.

One bit column (16 cells, precharge and equalize, write driver, isolation
and sense amplifier, output latch) is drawn by layout/column.py. It is
2.70 um wide, the bitcell's pitch, and 151.46 um tall, and every
whole-macro bench simulates its extracted netlist in all sixteen columns.

![drawn column, four slices from bottom (left) to top (right)](doc/column_layout.png)

## 1 Results

The figures below come from one CI run of `bash .ci/run` on a clean clone of
commit 297fa19 on 2026-12-25, which ended SIGNOFF PASS for the drawn column
and SIGNOFF PASS for the macro. In that run the bit column is its extracted
netlist in every macro bench, and every other block is its schematic. Each
reading bench first simulates the column slice at its corner for the timed
model's parameters, runs the self-test's search against the model in
Icarus, and then simulates the whole macro at the fused code, which was
code 1 at every corner. The wake and leakage benches run at code 7, the
longest. Two later clean-clone runs, of commits 8531a01 and 25b4a0a, whose
changes since 297fa19 are documents, plots, comments and the regenerated
model defaults (the same values), printed every figure unchanged.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| read_access (CLK to Q), extracted | at most 3.5 | 1.57 | 2.54 | 1.11 | 1.95 | 2.08 | ns |
| read_access_typical (stretch), extracted | at most 2.5 | 1.57 |  |  |  |  | ns |
| bitline_split, extracted | at least 100 | 259 | 212 | 305 | 189 | 253 | mV |
| function (bits read wrong), extracted | 0 | 0 | 0 | 0 | 0 | 0 |  |
| function_typical, extracted | 0 | 0 |  |  |  |  |  |
| read_snm, schematic | at least 120 | 252 | 324 | 225 | 331 | 357 | mV |
| sense_offset_sigma (30 samples), schematic | at most 12 | 5.25 | | | | | mV |
| wakeup (code 7), extracted | at most 10 | 6.71 | 7.73 | 6.21 | 7.17 | 7.21 | ns |
| sleep_leakage, extracted | at most 1 |  |  | 0.590 |  |  | uA |
| active_power (100 MHz), extracted | at most 500 | 452 |  |  |  |  | uW |
| model_agreement (model against extracted) | at most 10 | 5.8 | 7.7 | 4.7 | 6.6 | 7.3 | % |
| selftest_bench (failures) | 0 | 0 |  |  |  |  |  |
| selftest_reset (unknown outputs) | 0 | 0 |  |  |  |  |  |
| selftest_setup_slack (slow and fast, 5% derate, 4.5 ns) | at least 0 | 0.1168 |  |  |  |  | ns |
| selftest_hold_slack (slow and fast, 5% derate, 4.5 ns) | at least 0 | 0.0715 |  |  |  |  | ns |
| selftest_routing (violations) | 0 | 0 |  |  |  |  |  |

The project's own rows ran in the same CI run, as did the two stretch rows
on access, which gate nothing.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| decoder_function (256 pairs), schematic | 0 | 0 | 0 | 0 | 0 | 0 |  |
| split_code1 (column slice), extracted | at least 100 | 212 | 173 | 262 | 154 | 213 | mV |
| selftest_pass (FAIL after the search) | 0 | 0 | 0 | 0 | 0 | 0 |  |
| wake_retention (256 cells), extracted | 0 | 0 | 0 | 0 | 0 | 0 |  |
| wake_q_low, extracted | at most 108 | 9.3 | 8.1 | 15.6 | 9.0 | 7.5 | mV |
| access_speed_typical (stretch) | at most 1.1 | 1.57 |  |  |  |  | ns |
| access_speed_slow (stretch) | at most 1.75 |  | 2.54 |  |  |  | ns |

The benches print further figures beside the rows, taken from the same run.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| fused code (checkerboard search) | 1 | 1 | 1 | 1 | 1 |  |
| CLK to WL, checkerboard | 0.84 | 1.35 | 0.60 | 1.07 | 1.09 | ns |
| WLE to WL, decoder bench | 0.095 | 0.160 | 0.065 | 0.123 | 0.122 | ns |
| largest bitline swing of a read | 702 | 585 | 755 | 532 | 673 | mV |
| lowest undriven bitline of a write | 1085 | 1006 | 1165 | 1004 | 974 | mV |
| model access at the fused code | 1.47 | 2.33 | 1.05 | 1.82 | 1.92 | ns |
| transistor access, model bench | 1.56 | 2.53 | 1.10 | 1.95 | 2.07 | ns |
| split at code 0, column slice | 156 | 132 | 199 | 113 | 147 | mV |
| split at code 7, column slice | 500 | 420 | 566 | 396 | 498 | mV |
| WL to SAE at code 1, column slice | 147 | 231 | 119 | 185 | 181 | ps |
| SAE to Q, column slice | 523 | 836 | 359 | 628 | 708 | ps |
| inrush at header release | 5.0 | 3.0 | 8.6 | 3.6 | 3.5 | mA |

At ff the bench supply drew 0.690 uA beside the macro's leakage, and
24 uW beside the macro's power at tt. The drawn column is 2.70 by
151.46 um, and its LU.b and wide-metal spacing, measured by layout/rules.py
on its GDS, show no violation (the farthest N+ point lies 8.85 um from a
substrate tie). The self-test routed in the OpenROAD flow with no
violation at a 4.5 ns clock, the minimum cycle at ss, with 0.1168 ns of
setup slack and 0.0715 ns of hold slack (Self-test through the OpenROAD
flow).

The CI run took 9,463 CPU seconds and 1,664 s of wall time on 8 cores, as
.ci/run printed them; the runs of 8531a01 and 25b4a0a, with the same
figures, took 9,519 and 9,152 CPU seconds and 1,669 and 1,612 s. That
meets the 30 minutes aimed at on eight cores but misses the 8,000 CPU
seconds (pending list, and the note CI time of the macro's sign-off). On
two cores it would take about 80 minutes. The two circuit faults are each
tried at one corner: the miswired decoder row at tt (32 lines wrong) and
the unstarved delay stage on the column slice at sf (split_code1 79.5 mV).
signoff's tables label the figures of the command benches (checkerboard,
power, model) as met on the schematic, because it cannot see what a
command simulates. Their netlist is the one that signoff hands over, with
the column extracted.

Runs outside CI gave the t_WAKE of 5 ns (3.0 ns at ss plus 2 ns of margin,
in the note Wake-up: shortest time from SLEEP falling to the first clock
edge), the minimum cycle (4.5 ns at ss, 4.0 ns at fs and 3.5 ns or less
elsewhere, in the note Minimum cycle at each corner), and the comparison of
the benches' solver settings with reltol=1e-4 and a 5 ps step limit, which
made access at most 2.4% longer and moved the split by at most 1.2% (Whole-macro
decks against a tight solver).

## 2 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice,
KLayout's Python module (`klayout` on PyPI) and Magic and netgen for the
column's extraction, Icarus Verilog 13 (iverilog and vvp), Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default
/opt/orfs/flow) and Python's yaml module for the self-test's flow, Python 3
with pytest, and the sign-off command `signoff` (`signoff help`), which
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list (signoff/pending).

The main job, the whole macro writing and reading a checkerboard at the
typical corner with its drawn column extracted, at the code that the
self-test fuses against the model at that corner:

    make netlists layout && signoff sim signoff/toksum.toml checkerboard --corner tt

The tests, which run everything CI runs after its installs (netlists, the
layout and its rule measurement, `signoff run` on every configuration, and
the unit tests):

    make check

`.ci/run` installs the tools, runs `make check` and prints its total CPU
seconds and wall time. Runs kept outside CI are make targets:
`make crossings` (each block's shortest bench at the crossings of the
ranges), `make read-mismatch` (the column slice with 30 mismatch samples),
`make t-wake`, `make min-cycle` and `make step-check` (the sweeps above),
`make flow` (the self-test's flow alone) and `make plots` (the datasheet's
plots from the last `make check`, which needs matplotlib).

## 3 Layout of the tree

The table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one xschem schematic and symbol each |
| macro/ | hand-written SPICE of the levels above the cells |
| layout/ | KLayout Python of the drawn column, and the LU.b and wide-metal measurement |
| benches/ | ngspice decks, the deck generators, the readout, the block run and the Icarus benches |
| model/ | the timed SystemVerilog model and its tt parameters |
| rtl/ | the self-test |
| flow/ | the self-test's OpenROAD flow configuration, constraints and script |
| signoff/ | configurations of the macro and the column, locked limits and the pending list |
| tests/ | unit tests of the measurements, planted faults |
| doc/ | datasheet, design review, notes on design failures, plots |
