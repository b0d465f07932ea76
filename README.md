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

RESULTS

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
