# Column slice under mismatch

## 1 Run

`make read-mismatch` runs the column slice (extracted column, control and delay line on their schematics) with 30 fixed-seed mismatch samples at ss and at sf, through benches/mismatch.toml, which adds one row on the split at code 1 to the macro's configuration. It is kept outside CI because it takes about 5,400 CPU seconds.

## 2 Results

The smallest split over the samples is listed below beside three times the sense offset sigma (5.23 mV on the schematic, 30 samples at tt, from the CI run of the README), from the run of 2026-12-24 on commit 14a67a0 with the crossings note added.

| Figure | ss | sf |
|---|---|---|
| smallest split at code 1 (mV) | 138.8 | 126.6 |
| sigma of the split at code 1 (mV) | 18.9 | 17.0 |
| smallest split at code 0 (mV) | 87.4 | 78.1 |
| three times the offset sigma (mV) | 15.7 | 15.7 |
| samples with a bit read wrong | 3 | 0 |
| SAE to Q, slowest (ps) | 871 | 613 |

At code 1 every sample reads right and keeps at least 126.6 mV, eight times the offset allowance.

## 3 Finding

The three wrong reads at ss are all the read of a 1 at code 0 (samples 17, 23 and 29), with 98, 110 and 120 mV of split on the bitlines. Two of them therefore pass the 100 mV criterion on the bitlines and still read wrong. The isolation devices turn off before SAE, and at code 0 the sense nodes have followed the bitlines only by a few millivolts (Delay line: trim started from the decode replica, section 7.5), so the split on the bitlines overstates what the latch sees at the shortest codes. The self-test fuses one step above the first pass, and code 1 read right in all 60 samples, so no fusable code fails here. The timed model, which judges a read by its split at SAE, should take the split of the sense nodes at isolation, or a larger limit at code 0, once it is built.
