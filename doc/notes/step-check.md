# Whole-macro decks against a tight solver

## 1 Runs

The whole-macro decks run with reltol=1e-3, gear integration, the KLU solver and a 400 ps step limit. Until commit 297fa19 they ran with ngspice's default solver and a 40 ps limit. `make step-check` runs the model bench's short read (words 6 and 7 written, then read, at code 1, extracted column) at every corner: with the benches' settings (fast), with trapezoidal integration and otherwise the same (trap), and with reltol=1e-4 and a 5 ps step limit (fine).

The fine and trap rows and the 40 ps row come from `make step-check` on commit 443822c, before the column slice moved behind the header, which the short read does not use; their trap runs had the 40 ps limit. The 400 ps row comes from the step_fast decks of the same sweep written by the tree of commit 297fa19 (`python3 benches/sweeps.py write step`, then `signoff sim` of step_fast at the five corners). No circuit changed between the two.

| Figure | Setting | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| access (ns) | fast, 400 ps, KLU | 1.565 | 2.530 | 1.103 | 1.946 | 2.074 |
| | fast, 40 ps | 1.561 | 2.508 | 1.103 | 1.920 | 2.061 |
| | trap, 40 ps | 1.556 | 2.495 | 1.111 | 1.906 | 2.053 |
| | fine | 1.545 | 2.492 | 1.086 | 1.901 | 2.047 |
| split at SAE (mV) | fast, 400 ps, KLU | 262.4 | 216.7 | 308.3 | 191.8 | 256.9 |
| | fast, 40 ps | 257.2 | 218.9 | 309.2 | 188.0 | 253.4 |
| | trap, 40 ps | 269.9 | 219.0 | 299.2 | 188.6 | 255.8 |
| | fine | 261.3 | 218.7 | 309.9 | 189.5 | 257.8 |
| CLK to WL (ns) | fast, 400 ps, KLU | 0.837 | 1.344 | 0.599 | 1.066 | 1.094 |
| | fast, 40 ps | 0.832 | 1.315 | 0.602 | 1.038 | 1.076 |
| | fine | 0.810 | 1.290 | 0.580 | 1.012 | 1.050 |
| lowest undriven bitline of a write (mV) | fast, 400 ps, KLU | 1092 | 1009 | 1171 | 1006 | 979 |
| | fast, 40 ps | 1093 | 1008 | 1173 | 1008 | 980 |
| | fine | 1085 | 1003 | 1168 | 1002 | 972 |

Every run read both words right.

## 2 Result

Against the fine runs, the present settings make access 1.3 to 2.4% longer and move the split by -0.9 to +1.2%, so they err on the safe side for access and by under 3 mV for the split. CLK to WL is 20 to 55 ps longer, because the relaxed tolerance takes few steps across the word line's edge, as the decoder bench found. The 40 ps limit was 0.6 to 1.5% long on access and moved the split by -1.7 to +0.1%.

The 400 ps runs took 130 to 139 s of wall time, five at once, against 193 to 210 s for the 40 ps runs of the same sweep on commit 443822c. On one deck at tt, run by hand with `rusage all`, the 40 ps limit took 1,175 time points and 4,032 Newton iterations, and the analysis 220 s with ngspice's default solver, of which 177 s loading the devices and 30 s factoring the matrix; with KLU factoring took 9 s. With a 400 ps limit and KLU the same deck took 550 points, 3,224 iterations and 121 s. The trapezoidal runs (40 ps) moved access by 0.1 to 2.3% and the split by up to 3.5% (ff), for about 80% of the time, so the benches keep gear integration. The fine runs took about 18 minutes each.

## 3 The column slice keeps a 50 ps limit

The same change tried on the slice deck at tt read the split 9 to 11 mV high at codes 0 and 1 (165.0 and 222.7 mV with a 100 or 400 ps limit, against 155.1 and 210.4 mV at reltol=1e-4 and 5 ps), while the 50 ps limit read 155.9 and 211.8 mV, and it saved only a tenth of the run time (91 against 101 s). The slice and the block run of the reading benches therefore keep the 50 ps limit. These were copies of the slice deck of `signoff sim signoff/toksum.toml slice --corner tt` on commit ee2bd08, run by hand.

A looser charge tolerance (chgtol=1e-13, and 3e-14) stopped the short whole-macro read before its end at tt, and was dropped.
