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

## 1 Results

Every figure below is from the schematic (cell netlists from xschem, the
macro in hand-written SPICE, no layout extracted), from one CI run of
`signoff run signoff/toksum.toml` on a clean clone of the tree on
2026-12-24, which ended SIGNOFF OPEN with every transistor row met. The
benches ran at TRIM = 3, set in the bench, because the self-test that fuses
the code is not built yet.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| read_access (CLK to Q) | at most 3.5 | 1.42 | 2.26 | 1.02 | 1.78 | 1.85 | ns |
| read_access_typical | at most 2.5 | 1.42 | | | | | ns |
| bitline_split | at least 100 | 822 | 703 | 864 | 610 | 841 | mV |
| function (bits read wrong) | 0 | 0 | 0 | 0 | 0 | 0 | |
| function_typical | 0 | 0 | | | | | |
| read_snm | at least 120 | 252 | 324 | 225 | 331 | 357 | mV |
| sense_offset_sigma (30 samples) | at most 12 | 5.23 | | | | | mV |
| wakeup | at most 10 | 6.46 | 7.32 | 6.03 | 6.82 | 6.89 | ns |
| sleep_leakage | at most 1 | | | 0.631 | | | uA |
| active_power (100 MHz) | at most 500 | 348 | | | | | uW |

The project's own rows ran in the same CI run.

| Row | Limit | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|---|
| decoder_function (256 pairs) | 0 | 0 | 0 | 0 | 0 | 0 | |
| split_code1 (TRIM = 1) | at least 100 | 705 | 582 | 773 | 501 | 744 | mV |
| wake_retention (256 cells) | 0 | 0 | 0 | 0 | 0 | 0 | |
| wake_q_low | at most 108 | 8.9 | 8.2 | 10.9 | 8.0 | 7.8 | mV |

The benches print further figures beside the rows, taken from the same run.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| CLK to WL, checkerboard | 0.78 | 1.24 | 0.56 | 0.97 | 1.00 | ns |
| WLE to WL, decoder bench | 0.095 | 0.160 | 0.065 | 0.123 | 0.122 | ns |
| replica WL to SAE, TRIM = 0 | 338 | 502 | 264 | 392 | 460 | ps |
| replica WL to SAE, TRIM = 7 | 562 | 861 | 425 | 705 | 735 | ps |
| split at TRIM = 0 | 697 | 557 | 776 | 478 | 741 | mV |
| split at TRIM = 7 | 1016 | 935 | 1007 | 838 | 961 | mV |
| inrush at header release | 4.4 | 2.4 | 7.4 | 3.1 | 3.0 | mA |
| VDDP at header release | 1.0 | 1.1 | 1.3 | 1.2 | 1.6 | mV |
| lowest bitline at header release | 142 | 231 | 49 | 78 | 192 | mV |

At ff the bench supply drew 0.683 uA beside the macro's 0.631 uA in the
leakage run, and 30 uW beside the macro's 348 uW in the typical power run.

The CI run took 1,853 s of wall time on 8 cores. Each bench was then run
alone at tt with `signoff sim signoff/toksum.toml BENCH --corner tt`, which
gave the CPU times below (ngspice 45, one thread a run).

| Bench | CPU time at tt |
|---|---|
| checkerboard | 964 s |
| wake | 660 s |
| power | 473 s |
| delay | 344 s |
| offset (30 samples) | 316 s |
| decoder | 211 s |
| leakage | 73 s |
| snm | 1 s |

## 2 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice,
Python 3 with pytest, and the sign-off command `signoff` (`signoff help`),
which judges every row of the specification. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list (signoff/pending).

The main job, the whole macro writing and reading a checkerboard at the
typical corner:

    make netlists && signoff sim signoff/toksum.toml checkerboard --corner tt

The tests:

    make test

`.ci/run` builds every netlist from source, runs `signoff run` on each
configuration in signoff/, prints the pending list and runs the tests.

## 3 Layout of the tree

The table lists where each part lives.

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one xschem schematic and symbol each |
| macro/ | hand-written SPICE of the levels above the cells |
| benches/ | ngspice decks, the deck generator and the readout |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | tests of the readout, planted faults |
| doc/ | design review, notes on design failures |
