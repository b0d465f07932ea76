# Read SNM: extremes outside the eye

## 1 What failed

The snm bench gave 324, 331 and 357 mV at ss, sf and fs, where the butterfly's eye holds 252, 263 and 193 mV. The figures stood in the datasheet and the README, and made ff look like the corner of least margin.

## 2 Cause

benches/snm.sp sweeps u from -0.95 to 0.95 V. At 1.08 V the ends of the sweep force the halves' inputs to about 1.40 and -0.26 V, beyond the rails. Past each stable crossing the diagonal d turns sign and grows, and the deck took the max and min of d over the whole sweep. At ss the larger extreme, 323.7 mV, lay at u = 0.95 V, against 252.1 mV inside the eye. At tt and ff the extremes lay inside the eye, so those figures were right.

## 3 Fix

The deck writes the two transfer curves alone. benches/butterfly.py, the bench's post, finds the three crossings of d (stable, metastable, stable) and takes each lobe's largest |d| between the metastable crossing and its stable crossing. One crossing means no second stable point and gives 0; any other count fails the run. tests/test_butterfly.py holds a known answer whose outside diagonal exceeds the lobes.

`signoff sim signoff/toksum.toml snm` at each corner, on the code of commit 60d0623, gave the figures below (mV, schematic cell).

| tt | ss | ff | sf | fs |
|---|---|---|---|---|
| 251.9 | 252.1 | 224.8 | 262.6 | 192.6 |

fs, at 1.08 V and 85 C, is the corner of least margin. At the crossings of the specification's ranges the margin is 236, 298, 201 and 255 mV at ss 85 C 1.08 V, ss 0 C 1.32 V, ff 85 C 1.08 V and ff 0 C 1.32 V (note Crossings of the specification's ranges).
