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

One bit column (16 cells, precharge and equalize, write driver, isolation
and sense amplifier, output latch) is drawn by layout/column.py. It is
2.70 um wide, the bitcell's pitch, and 151.46 um tall, and every
whole-macro bench simulates its extracted netlist in all sixteen columns.

![drawn column, four slices from bottom (left) to top (right)](doc/column_layout.png)

## 1 Results

The figures below come from one CI run of `bash .ci/run` on a clean clone of
commit 14a67a0 on 2026-12-24, which ended SIGNOFF PASS for the drawn column
and SIGNOFF OPEN for the macro, every failure being on the pending list. In
that run the bit column is its extracted netlist and every other block is its
schematic. The benches read at TRIM = 1, set in the bench, because the
self-test that fuses the code is not built yet. Beside them stand the
figures of the first landing's CI run (commit ed42112), an earlier design
simulated wholly from schematics with estimated wire loads, at TRIM = 3.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| read_access (CLK to Q), extracted | at most 3.5 | 1.57 | 2.52 | 1.11 | 1.93 | 2.07 | ns |
| read_access, first schematic | at most 3.5 | 1.42 | 2.26 | 1.02 | 1.78 | 1.85 | ns |
| read_access_typical, extracted | at most 2.5 | 1.57 | | | | | ns |
| bitline_split, extracted | at least 100 | 256 | 214 | 306 | 187 | 250 | mV |
| bitline_split, first schematic | at least 100 | 822 | 703 | 864 | 610 | 841 | mV |
| function (bits read wrong), extracted | 0 | 0 | 0 | 0 | 0 | 0 | |
| function_typical, extracted | 0 | 0 | | | | | |
| read_snm | at least 120 | 252 | 324 | 225 | 331 | 357 | mV |
| sense_offset_sigma (30 samples) | at most 12 | 5.23 | | | | | mV |
| wakeup, extracted | at most 10 | 6.55 | 7.46 | 6.11 | 6.92 | 7.05 | ns |
| wakeup, first schematic | at most 10 | 6.46 | 7.32 | 6.03 | 6.82 | 6.89 | ns |
| sleep_leakage, extracted | at most 1 | | | 0.590 | | | uA |
| sleep_leakage, first schematic | at most 1 | | | 0.631 | | | uA |
| active_power (100 MHz), extracted | at most 500 | 454 | | | | | uW |
| active_power, first schematic | at most 500 | 348 | | | | | uW |

The read SNM and the offset come from the bitcell and the sense amplifier
alone, on their schematics, and did not change. The rise of active power
was not broken down by block. Note that the power deck now presets the
inverse checkerboard, so every write flips its cell, where the first deck
started from the cells' power-up states.

The project's own rows ran in the same CI run, as did the two stretch rows
on access, which gate nothing.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| decoder_function (256 pairs) | 0 | 0 | 0 | 0 | 0 | 0 | |
| split_code1 (TRIM = 1), extracted | at least 100 | 208 | 171 | 249 | 154 | 203 | mV |
| wake_retention (256 cells), extracted | 0 | 0 | 0 | 0 | 0 | 0 | |
| wake_q_low, extracted | at most 108 | 9.4 | 8.2 | 15.7 | 8.8 | 7.5 | mV |
| access_speed_typical (stretch) | at most 1.1 | 1.57 | | | | | ns |
| access_speed_slow (stretch) | at most 1.75 | | 2.52 | | | | ns |
| column_function (drawn column alone) | 0 | 0 | 0 | 0 | 0 | 0 | |

The benches print further figures beside the rows, taken from the same run
(extracted column).

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| CLK to WL, checkerboard | 0.83 | 1.32 | 0.60 | 1.04 | 1.08 | ns |
| WLE to WL, decoder bench | 0.095 | 0.160 | 0.065 | 0.123 | 0.122 | ns |
| largest bitline swing of a read | 698 | 577 | 758 | 524 | 666 | mV |
| lowest undriven bitline of a write | 1087 | 1005 | 1168 | 1005 | 976 | mV |
| split at TRIM = 0, column slice | 151 | 128 | 185 | 112 | 131 | mV |
| split at TRIM = 7, column slice | 497 | 413 | 554 | 397 | 490 | mV |
| WL to SAE at TRIM = 1, column slice | 134 | 212 | 105 | 171 | 161 | ps |
| SAE to Q, column slice | 465 | 756 | 319 | 564 | 627 | ps |
| inrush at header release | 5.2 | 2.9 | 8.5 | 3.7 | 3.6 | mA |

At ff the bench supply drew 0.688 uA beside the macro's 0.590 uA in the
leakage run, and 24 uW beside the macro's 454 uW in the typical power run.
The drawn column is 2.70 by 151.46 um, and its LU.b and wide-metal spacing,
measured by layout/rules.py on its GDS, show no violation (the farthest N+
point lies 8.85 um from a substrate tie).

The CI run took 8,596 CPU seconds and 1,307 s of wall time on 8 cores, as
.ci/run printed them. That is above the 7,000 CPU seconds aimed at, and on
two cores it would take about 72 minutes (see signoff/pending).

## 2 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice,
KLayout's Python module (`klayout` on PyPI) and Magic and netgen for the
column's extraction, Python 3 with pytest, and the sign-off command
`signoff` (`signoff help`), which judges every row of the specification.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list (signoff/pending).

The main job, the whole macro writing and reading a checkerboard at the
typical corner with its drawn column extracted:

    make netlists layout && signoff sim signoff/toksum.toml checkerboard --corner tt

The tests, which run everything CI runs after its installs (netlists, the
layout and its rule measurement, `signoff run` on every configuration, and
the unit tests):

    make check

`.ci/run` installs the tools, runs `make check` and prints its total CPU
seconds and wall time. Runs kept outside CI are make targets:
`make crossings` (each block's shortest bench at the crossings of the
ranges) and `make read-mismatch` (the column slice with 30 mismatch samples).

## 3 Layout of the tree

The table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one xschem schematic and symbol each |
| macro/ | hand-written SPICE of the levels above the cells |
| layout/ | KLayout Python of the drawn column, and the LU.b and wide-metal measurement |
| benches/ | ngspice decks, the deck generator and the readout |
| signoff/ | configurations of the macro and the column, locked limits and the pending list |
| tests/ | tests of the readout and the rule measurement, planted faults |
| doc/ | design review, notes on design failures, the column picture |
