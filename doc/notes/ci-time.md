# CI time of the macro's sign-off

## 1 What failed

The clean-clone CI run of commit e6a66cc took 13,685 CPU seconds and 2,373 s of wall time on 8 cores (.ci/run's own figures), and the run of commit 7f2e684, with the same benches and the flow at 4.5 ns, took 11,598 CPU seconds and 2,084 s, against the 8,000 CPU seconds and 30 minutes aimed at. A third run, of commit 317fc35, whose only code change was a refactor of the deck generator that writes the same decks, printed every figure unchanged and took 13,430 CPU seconds and 2,433 s. All three runs ended SIGNOFF PASS for both configurations. The spread of CPU time between runs of the same benches, about 15%, comes from the load of the machine.

## 2 Where the time goes

The run times below are the spans of each run folder of the first of those runs (from its netlist to its last output), with all eight cores busy, so they stand for CPU time within about 10%.

| Bench | Runs | Seconds a run | Total (s) |
|---|---|---|---|
| checkerboard (block run, search, whole macro at the fused code) | 5 | 1,070 to 1,160 | 5,600 |
| model (block run, search, short whole-macro read) | 5 | 310 to 330 | 1,600 |
| wake (whole macro, code 7) | 5 | about 300 | 1,500 |
| decoder (256 pairs) | 5 | 275 to 315 | 1,460 |
| decoder, planted fault | 5 | about 290 | 1,450 |
| power (block run, search, whole macro) | 1 | 600 | 600 |
| column slice, and its planted fault | 10 | 90 to 115 | 1,050 |
| offset (30 samples), leakage, flow, snm, logic | | | 600 |
| drawn column (DRC, LVS, extraction, column bench) | 1 | | about 300 |

The checkerboard's whole-macro run alone is about 1,000 s a corner with the extracted column on a busy machine, against the 570 s that the plan budgeted. Each reading bench also repeats the block run (the column slice, about 110 s) and the search at its own corner, because no result passes between benches.

## 3 Attempts

Four static forms of the decoder proof were each slower than the transient (Decoder bench run time and checks). A 100 ps step limit on the whole-macro decks stopped with a time step too small on the supply node at tt (Whole-macro benches: operating point and run time, section 9). Trapezoidal integration took about 80% of the time of the benches' gear integration and moved access by up to 2.3% and the split by up to 3.5% against a reltol=1e-4, 5 ps run, which would still leave CI near 12,000 CPU seconds (Whole-macro decks against a tight solver), so it was not adopted.

## 4 State

The miss stays on the pending list. Reaching 8,000 CPU seconds needs a whole-macro checkerboard near half its present cost or fewer repeated block runs, and neither was found without dropping a corner or a check.
