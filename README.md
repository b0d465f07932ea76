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
and sense amplifier, output latch) is drawn by layout/column.py, with its
wiring drawn net by net. It is 2.70 um wide, the bitcell's pitch, and
97.75 um tall, and every whole-macro bench simulates its extracted netlist
in all sixteen columns.

![drawn column, four slices from bottom (left) to top (right)](doc/column_layout.png)

## 1 Results

The figures below come from one CI run of `bash .ci/run` on a clean clone of
commit 18c3388 on 2026-12-25, which ended SIGNOFF PASS for the drawn column
and SIGNOFF PASS for the macro. In that run the bit column is its
extracted netlist in every macro bench, and every other block is its schematic. Each reading
bench first simulates the column slice at its corner for the timed model's
parameters, runs the self-test's search against the model in Icarus, and
then simulates the whole macro at the fused code, which was code 2 at every
corner. The wake and leakage benches run at code 7, the longest.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| read_access (CLK to Q), extracted | at most 3.5 | 1.25 | 2.00 | 0.90 | 1.60 | 1.62 | ns |
| read_access_typical (stretch), extracted | at most 2.5 | 1.25 |  |  |  |  | ns |
| bitline_split, extracted | at least 100 | 180 | 167 | 190 | 158 | 153 | mV |
| function (bits read wrong), extracted | 0 | 0 | 0 | 0 | 0 | 0 |  |
| function_typical, extracted | 0 | 0 |  |  |  |  |  |
| read_snm, schematic | at least 120 | 252 | 252 | 225 | 263 | 193 | mV |
| sense_offset_sigma (30 samples), schematic | at most 12 | 6.86 | | | | | mV |
| wakeup (code 7), extracted | at most 10 | 6.45 | 7.31 | 6.03 | 6.86 | 6.86 | ns |
| sleep_leakage, extracted | at most 1 |  |  | 0.602 |  |  | uA |
| active_power (100 MHz, access cycles), extracted | at most 500 | 451 |  |  |  |  | uW |
| model_agreement (model against extracted) | at most 10 | 0.2 | 0.7 | 1.1 | 0.7 | 0.1 | % |
| selftest_bench (failures) | 0 | 0 |  |  |  |  |  |
| selftest_reset (unknown outputs) | 0 | 0 |  |  |  |  |  |
| selftest_setup_slack (slow and fast, 5% derate, 5 ns) | at least 0 | 1.087 |  |  |  |  | ns |
| selftest_hold_slack (slow and fast, 5% derate, 5 ns) | at least 0 | 0.068 |  |  |  |  | ns |
| selftest_routing (violations) | 0 | 0 |  |  |  |  |  |

The project's own rows ran in the same CI run. The stretch rows on access
and the aims of the read path are printed and gate nothing; each aim that
is missed stands in the pending list.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| decoder_function (256 pairs), schematic | 0 | 0 | 0 | 0 | 0 | 0 |  |
| split_code1 (column slice), extracted | at least 100 | 139 | 135 | 148 | 129 | 116 | mV |
| selftest_pass (FAIL after the search) | 0 | 0 | 0 | 0 | 0 | 0 |  |
| model_defaults (model with no parameter against extracted) | at most 10 | 0.2 |  |  |  |  | % |
| wake_retention (256 cells), extracted | 0 | 0 | 0 | 0 | 0 | 0 |  |
| wake_q_low, extracted | at most 108 | 7.2 | 6.4 | 8.8 | 6.6 | 5.6 | mV |
| access_speed_typical (stretch) | at most 1.1 | 1.25 |  |  |  |  | ns |
| access_speed_slow (stretch) | at most 1.75 |  | 2.00 |  |  |  | ns |
| sense_to_output_typical (aim) | at most 220 | 253 |  |  |  |  | ps |
| sense_to_output_slow (aim) | at most 350 |  | 411 |  |  |  | ps |
| sense_enable_edge (aim) | at most 120 |  | 140 |  |  |  | ps |
| read_swing (aim) | at most 150 | 280 | 217 | 315 | 195 | 286 | mV |
| word_line_end (aim) | at most 100 |  | 199 |  |  |  | ps |
| clock_to_word_line_typical (aim) | at most 0.65 | 0.84 |  |  |  |  | ns |
| clock_to_word_line_slow (aim) | at most 1.0 |  | 1.34 |  |  |  | ns |
| model_error_signed (aim) | -3 to 3 | -0.2 | +0.7 | -1.1 | -0.7 | +0.1 | % |

The benches print further figures beside the rows, taken from the same run.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| fused code (checkerboard search) | 2 | 2 | 2 | 2 | 2 |  |
| CLK to WL, checkerboard | 0.84 | 1.34 | 0.61 | 1.07 | 1.10 | ns |
| WLE to WL, decoder bench | 0.100 | 0.158 | 0.074 | 0.126 | 0.129 | ns |
| WLE falling to WL falling, decoder bench | 0.087 | 0.139 | 0.061 | 0.109 | 0.112 | ns |
| SAE 10 to 90%, first column | 107 | 140 | 90 | 125 | 129 | ps |
| SAE 10 to 90%, last column | 107 | 140 | 90 | 124 | 128 | ps |
| largest bitline swing of a read | 459 | 384 | 505 | 352 | 439 | mV |
| lowest undriven bitline of a write | 1128 | 1029 | 1225 | 1029 | 1016 | mV |
| model access at the fused code | 1.25 | 2.00 | 0.89 | 1.58 | 1.61 | ns |
| transistor access, model bench | 1.25 | 1.99 | 0.90 | 1.59 | 1.61 | ns |
| split at code 0, column slice | 90 | 94 | 95 | 86 | 66 | mV |
| split at code 7, column slice | 444 | 402 | 449 | 384 | 410 | mV |
| WL to SAE at code 1, column slice | 130 | 227 | 92 | 184 | 146 | ps |
| SAE to Q, column slice | 253 | 411 | 172 | 305 | 354 | ps |
| lowest level of the winning sense node, column slice | 610 | 616 | 627 | 615 | 485 | mV |
| SAE to the word line falling, column slice | 132 | 199 | 93 | 154 | 171 | ps |
| inrush at header release | 4.7 | 2.8 | 8.0 | 3.5 | 3.2 | mA |
| write cycle energy | 3.81 |  |  |  |  | pJ |
| read cycle energy | 5.21 |  |  |  |  | pJ |

At ff the bench supply drew 0.690 uA beside the macro's leakage, and
30 uW beside the macro's power at tt. Active power is the average over
the eight access cycles of the power bench alone; `make energy` splits it
by block (note Energy of each block in the power workload). The drawn
column is 2.70 by 97.75 um, 51.59 um of
it periphery, and its LU.b and wide-metal spacing, measured by
layout/rules.py on its GDS, show no violation (the farthest N+ point lies
10.87 um from a substrate tie). Its sense nodes carry 5.85 and 5.76 fF of
wiring in the extraction (note Drawn bit column). The self-test routed in
the OpenROAD flow with no violation on its own 5 ns clock, with Q's budget at the
macro's access at ss plus 0.5 ns (Self-test through the OpenROAD flow).

The CI run took 10,971 CPU seconds and 1,665 s of wall time on 8 cores, as
.ci/run printed them. That is within the 30 minutes aimed at and over the
8,000 CPU seconds budgeted (pending list, and the note CI time of the
macro's sign-off). The two circuit faults are each tried at one corner: the miswired decoder row at tt and the
unstarved delay stage on the column slice at sf. signoff's tables label
the figures of the command benches (checkerboard, power, model, slice) as
met on the schematic, because it cannot see what a command simulates.
Their netlist is the one that signoff hands over, with the column
extracted.

Runs outside CI on commit 8d83be9, with the present circuit, gave the
energy breakdown by block (449.8 uW, note Energy of each block in the power
workload, section 6), the crossing runs of the slice and the column (every
read right, note Crossings of the specification's ranges, section 4) and
the column slice under mismatch (every sample right, smallest split at
code 2, the code of the search against the timed model, 132 mV, and at
code 1, the code a chip's self-test fuses, 91.3 mV, note Column slice under
mismatch, section 4). The minimum cycle (4.0 ns at ss, 3.5 ns or less at sf and fs,
3.0 ns or less at tt and ff, note Minimum cycle at each corner) and the
t_WAKE of 5 ns (3.0 ns at ss plus 2 ns of margin, note Wake-up: shortest
time from SLEEP falling to the first clock edge) come from the read path
before the one-cell sense amplifier and were not run again (pending list).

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
`make flow` (the self-test's flow alone), `make energy` (the power
workload at tt with each block on its own supply), `make block-benches`
(the hand-written benches of the control, the delay line and the header)
and `make plots` (the datasheet's plots from the last `make check`, which
needs matplotlib).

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
