# Column slice under mismatch

## 1 Run

`make read-mismatch` runs the column slice (extracted column, control and delay line on their schematics) with 30 fixed-seed mismatch samples at ss and at sf, through benches/mismatch.toml, which adds one row on the split at code 1 to the macro's configuration. It is kept outside CI because it takes about 5,400 CPU seconds.

## 2 Results

The smallest split over the samples is listed below beside three times the sense offset sigma (5.25 mV on the schematic, 30 samples at tt, from the CI run of the README). The run was made on 2026-12-25 on commit 8531a01, with the slice's periphery behind the header, by the command of `make read-mismatch` with eight jobs in place of four. The earlier run, of 2026-12-24 on commit 14a67a0, before the slice moved behind the header, stands beside it.

| Figure | ss | sf | ss, earlier | sf, earlier |
|---|---|---|---|---|
| smallest split at code 1 (mV) | 141.1 | 128.5 | 138.8 | 126.6 |
| sigma of the split at code 1 (mV) | 16.7 | 14.8 | 18.9 | 17.0 |
| smallest split at code 0 (mV) | 84.1 | 78.9 | 87.4 | 78.1 |
| three times the offset sigma (mV) | 15.8 | 15.8 | 15.7 | 15.7 |
| samples with a bit read wrong | 0 | 0 | 3 | 0 |
| SAE to Q, slowest (ps) | 897 | 660 | 871 | 613 |

At code 1 every sample reads right and keeps at least 128.5 mV, eight times the offset allowance.

## 3 Finding

In the earlier run the three wrong reads at ss were all the read of a 1 at code 0 (samples 17, 23 and 29), with 98, 110 and 120 mV of split on the bitlines. Two of them therefore passed the 100 mV criterion on the bitlines and still read wrong. The isolation devices turn off before SAE, and at code 0 the sense nodes had followed the bitlines only by a few millivolts (Delay line: trim started from the decode replica, section 7.5), so the split on the bitlines overstates what the latch sees at the shortest codes. With the periphery behind the header every sample reads right at every code, and the smallest split at code 0 is 78.9 mV (sf), which the timed model fails as below 100 mV. The self-test fuses one step above the first pass, so no fusable code fails here. The model still judges a read by the split on the bitlines at SAE, not by the split of the sense nodes at isolation.

## 4 The one-cell sense amplifier and the redrawn column

The run was made again after the sense amplifier became one cell, the column was redrawn and every delay-line stage took one more unit of load (`signoff sim -j 5 benches/mismatch.toml slice`, the command of `make read-mismatch` with five jobs, commit 8d83be9, 2026-12-25). Three times the offset sigma is 20.6 mV (6.86 mV from the CI run of f089ddf).

| Figure | ss | sf |
|---|---|---|
| smallest split at code 1 (mV) | 95.5 | 91.3 |
| mean and sigma of the split at code 1 (mV) | 136.2, 27.3 | 127.7, 23.8 |
| samples below 100 mV at code 1 | 2 of 30 | 4 of 30 |
| smallest split at code 2, the code of the search against the model (mV) | 135.9 | 132.1 |
| smallest split at code 0 (mV) | 60.3 | 56.1 |
| samples with a bit read wrong | 0 | 0 |
| SAE to Q, slowest (ps) | 459 | 336 |
| lowest winning sense node (mV) | 560 | 562 |

Every sample reads right at every code, and at code 2, which the self-test's search against the timed model fuses at every corner, the split keeps at least 132 mV, six times the offset allowance. At code 1 the split spreads about 60% more than before and falls below 100 mV in six of the 60 samples, so the project's row on this run (split at code 1 at least 100 mV under mismatch) is missed and stands in the pending list. Code 1 is the code that a chip's self-test fuses, since the macro itself reads right at code 0. The spread grows because code 1 now waits on two units of load in a starved stage where it waited on one, and the mismatch of the stage's current scales the whole delay. A trim whose step stays as it is while the fixed part of the delay comes from an unstarved stage would keep the spread of the earlier run; this was not tried.
