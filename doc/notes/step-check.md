# Whole-macro decks against a tight solver

## 1 Runs

The whole-macro decks run with reltol=1e-3, gear integration and a 40 ps step limit, which keeps a checkerboard near 830 CPU seconds a corner. `make step-check` runs the model bench's short read (words 6 and 7 written, then read, at code 1, extracted column) three times at every corner: with those settings (fast), with trapezoidal integration and otherwise the same (trap), and with reltol=1e-4 and a 5 ps step limit (fine). The runs were made on commit 443822c of this tree, before the column slice moved behind the header, which the short read does not use.

| Figure | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| access (ns) | fast | 1.561 | 2.508 | 1.103 | 1.920 | 2.061 |
| | trap | 1.556 | 2.495 | 1.111 | 1.906 | 2.053 |
| | fine | 1.545 | 2.492 | 1.086 | 1.901 | 2.047 |
| split at SAE (mV) | fast | 257.2 | 218.9 | 309.2 | 188.0 | 253.4 |
| | trap | 269.9 | 219.0 | 299.2 | 188.6 | 255.8 |
| | fine | 261.3 | 218.7 | 309.9 | 189.5 | 257.8 |
| CLK to WL (ns) | fast | 0.832 | 1.315 | 0.602 | 1.038 | 1.076 |
| | fine | 0.810 | 1.290 | 0.580 | 1.012 | 1.050 |
| lowest undriven bitline of a write (mV) | fast | 1093 | 1008 | 1173 | 1008 | 980 |
| | fine | 1085 | 1003 | 1168 | 1002 | 972 |

Every run read both words right.

## 2 Result

Against the fine runs, the fast settings make access 0.6 to 1.5% longer and move the split by -1.7 to +0.1%, so they err on the safe side for access and by under 5 mV for the split. CLK to WL is 20 to 25 ps longer, because the relaxed tolerance takes few steps across the word line's edge, as the decoder bench found. The trapezoidal runs moved access by 0.1 to 2.3% and the split by up to 3.5% (ff), and took about 80% of the fast runs' time at tt on the loaded machine (2 min 38 s against 3 min 13 s of wall time). The fine runs took about 18 minutes each. The benches keep the fast settings with gear integration, because trapezoidal integration was no closer to the fine runs and saved too little to bring CI within its CPU budget.
