# Column slice: cost of the load columns

## 1 What failed

The first column slice bench held the control, the replica row, one row_match, one full column and fifteen load columns of its own cells, 2,159 MOS devices in all. It took 134 s of CPU at tt for its 13 cycles, against about 60 s a corner.

## 2 Cause

A run without the load columns took 64 s, so the fifteen columns cost as much as the whole control. Every one of them resolves its own sense amplifier and output latch in each read, and every device is a PSP instance.

## 3 Fix

The fifteen load columns are now one column whose devices carry m=15, and the unselected rows of all of them one cell with m=225. The kit's MOS subcircuits pass m to the model as its multiplier, so each such device is exactly fifteen devices in parallel, and the shared lines (SAE, PCH_B, ISO_B, WDE, the word line and WLE) see the same gates as in the macro. The only difference left is that the fifteen columns hold the same data. The unselected rows load WLE through their own row gate (the NAND2 of row_match, m=15). The copies are written by the deck generator from the cell netlists, so `make netlists` must run before it.

The slice was run once at tt with fifteen separate columns holding the checkerboard data (plain ngspice on the same deck). The table compares it with the merged column at the final design.

| Figure | fifteen columns | one column, m=15 |
|---|---|---|
| split at code 0, 1, 2, 7 (mV) | 118, 169, 218, 460 | 117, 168, 213, 456 |
| WL to SAE at code 0, 1, 2, 7 (ps) | 68.0, 96.2, 125.6, 267.4 | 67.5, 95.6, 123.0, 265.3 |
| SAE to Q (ps) | 183.6 | 184.6 |
| CPU time (s) | 112 | 79 |

The slice also starts at the first write, without an idle cycle, and stops at the end of its last read. It then takes 64 to 79 s of CPU a corner (`signoff sim`, with other simulations running beside it), still above the 60 s aimed at. Dropping the write of a 0 and the read after it would save about 15%, but SAE to Q would then be measured for a rising Q alone.
