# CI time of the macro's sign-off

## 1 What failed

The clean-clone CI run of commit e6a66cc took 13,685 CPU seconds and 2,373 s of wall time on 8 cores (.ci/run's own figures), and the run of commit 7f2e684, with the same benches and the flow at 4.5 ns, took 11,598 CPU seconds and 2,084 s, against the 8,000 CPU seconds and 30 minutes aimed at. A third run, of commit 317fc35, whose only code change was a refactor of the deck generator that writes the same decks, printed every figure unchanged and took 13,430 CPU seconds and 2,433 s. All three runs ended SIGNOFF PASS for both configurations. The spread of CPU time between runs of the same benches, about 15%, comes from the load of the machine.

The run of commit 297fa19, after the fourth attempt below, took 9,463 CPU seconds and 1,664 s of wall time on 8 cores, and ended SIGNOFF PASS for both configurations with 140 tests passed. That is within the 30 minutes of wall time on eight cores, and still 1,463 CPU seconds over the 8,000 aimed at; on two cores it would take about 80 minutes. The runs of commits 8531a01 and 25b4a0a, with the same benches, printed the same figures and took 9,519 and 9,152 CPU seconds and 1,669 and 1,612 s.

## 2 Where the time goes

The run times below are the spans of each run folder (from its netlist to its last output), with all eight cores busy, so they stand for CPU time within about 10%. The first column of figures is from the run of commit e6a66cc, the second from that of commit 297fa19.

| Bench | Runs | Seconds a run, e6a66cc | Seconds a run, 297fa19 | Total, 297fa19 (s) |
|---|---|---|---|---|
| checkerboard (block run, search, whole macro at the fused code) | 5 | 1,070 to 1,160 | 737 to 802 | 3,910 |
| model (block run, search, short whole-macro read) | 5 | 310 to 330 | 206 to 281 | 1,239 |
| wake (whole macro, code 7) | 5 | about 300 | 138 to 168 | 759 |
| decoder (256 pairs) | 5 | 275 to 315 | 260 to 312 | 1,432 |
| power (block run, search, whole macro) | 1 | 600 | 334 | 334 |
| column slice | 5 | 90 to 115 | 82 to 128 | 547 |
| planted faults (at e6a66cc the decoder and slice at every corner; at 297fa19 the decoder at tt and the slice at sf, each also run clean; logic) | | about 2,000 in all | 83 to 241 | 645 |
| offset (30 samples), leakage, flow, snm, logic | | | | about 460 |
| drawn column (DRC, LVS, extraction, column bench, its fault) | 1 | | | about 100 |

In the run of 297fa19 the checkerboard's block run took 80 s and its whole-macro run 718 s at tt, against the 570 s that the plan budgeted for the whole bench. Each reading bench repeats the block run (the column slice, about 80 s) and the search at its own corner, because no result passes between benches: eleven block runs, about 900 s.

## 3 Attempts

1. Four static forms of the decoder proof were each slower than the transient (Decoder bench run time and checks).
2. A 100 ps step limit on the whole-macro decks stopped with a time step too small on the supply node at tt (Whole-macro benches: operating point and run time, section 9).
3. Trapezoidal integration took about 80% of the time of the benches' gear integration and moved access by up to 2.3% and the split by up to 3.5% against a reltol=1e-4, 5 ps run (Whole-macro decks against a tight solver), so it was not adopted.
4. Commit 297fa19. Once every whole-macro deck started with its supplies up, a 400 ps step limit ran through at every corner, and ngspice's KLU solver factors the macro's matrix in a third of the time of its default one. Together they cut a whole-macro run by about a third, and moved access by at most 1.4% against the 40 ps runs (Whole-macro decks against a tight solver). Each circuit fault now runs its row's bench at one corner through `signoff sim` (the miswired decoder row at tt, where it gives 32 wrong lines, and the unstarved delay stage on the slice at sf, where split_code1 falls to 79.5 mV), in place of the row's five corners. Together these took CI from 11,598 to 9,463 CPU seconds.

Tried in the same session and not adopted, each on copies of CI decks at tt run by hand:

- A 100 or 400 ps limit on the column slice read the split 9 to 11 mV high at codes 0 and 1 against a reltol=1e-4, 5 ps run, and saved a tenth of its time, so the slice keeps 50 ps.
- A looser charge tolerance (chgtol=1e-13 or 3e-14) stopped the whole-macro read with a time step too small at the supply node. On the decoder bench at tt it cut the CPU time from 253 to 152 s (1e-13) or 201 s (3e-14), but moved WLE to WL by -8.5% (1e-13) or the fall and decode times by 2 to 3% (3e-14).
- reltol=1e-2 on the decoder bench took 151 s against 253 s, with WLE to WL 8.5% short.
- Holding WLE high through the 256 pairs, or applying them in Gray code with or without the WLE pulses, took 200 to 230 s of analysis against 236 s: the time goes into the decode of each new address, not into the word-line pulses.
- The decoder's own analysis in ngspice's control language costs about 15 s of its run.

## 4 State

The wall time on eight cores is now within the 30 minutes aimed at; the CPU time is not, and the miss stays on the pending list with 9,152 CPU seconds as its best figure. The whole-macro runs are set by device evaluation: at tt a short read spends 111 of its 121 s of analysis loading the devices (about 4,500 PSP transistors at about 34 ms a Newton iteration), in 3,224 iterations over 551 time points, and a checkerboard cycle takes about 90 time points with the 400 ps limit, nearly all of them at its edges. Reaching 8,000 CPU seconds needs about 1,500 s more, which would take the checkerboard's whole-macro run near half its cost, a looser solver tolerance (which moves the decoder's and the read path's timing by up to 8.5%), or fewer corners or faults, and none of these was taken. One change that weakens nothing was not tried: a block run that reads the delay line's eight taps in one read at code 7, in place of eight reads, would save roughly half of each of the 21 slice runs (about 800 s), but it changes how the model's WL to SAE and split are measured at every code but the fused one.

## 5 The read path's change

The block bench and the committed slice deck simulated the same column slice twice at every corner, so the slice is now one command bench that also writes the timed model's parameters (about 500 CPU seconds fewer). The whole-macro decks run with a 200 ps step limit in place of 400 ps, because the step collapsed at the supply node at ss with 400 ps (Whole-macro decks: time step too small at ss). The clean-clone run of commit d6acd13 took 12,248 CPU seconds and 2,115 s of wall time on 8 cores, as .ci/run printed them, against 9,152 to 9,681 CPU seconds for the drawn column on this machine. During that run the machine was otherwise idle.

That run's growth was first put down to the 200 ps limit, which was wrong. The checkerboard's whole-macro deck at tt from that run, run alone by hand with signoff's start-up file, took 741 CPU seconds with the 200 ps limit and 724 s with 400 ps (3,749 and 3,609 time points), so the limit costs about 2%. The wake deck at ss took 150 s with 200 ps and 176 s with 400 ps once it ran through. The growth comes from the slice, which now holds the whole decoder and fifteen load columns copied from the extracted column: a slice run takes 144 to 182 s in CI against 82 to 128 s before, and each of the eleven block runs inside the checkerboard, model and power benches is the same run. The benches also run slower side by side than alone (the checkerboard's whole-macro run at tt took 914 s in CI against 741 s alone).

## 6 The planted faults' tail

signoff plants the faults after every bench has run, and a fault that runs a command first runs it on a clean copy. In the run of d6acd13 the decoder fault ran the decoder bench at tt twice in a row (280 and 244 s), and for those 524 s of wall time at most two of the eight cores were busy. The decoder bench is therefore a command bench (benches/decoder.py) that runs the 256 pairs as four runs of 64 side by side, each led by the last pair of the run before. At tt it printed the same figures as the single run to five digits (errors 0, WLE to WL 0.0998 ns, fall 0.0875 ns, decode 0.379 ns, word-line rise 0.0515 ns, clamp errors 0) in 65 s of wall time and 236 CPU seconds, and with the planted fault it counted 32 errors, as the single run did. The slice fault's two runs (about 150 s each at sf) are then the longest part of the tail.

The clean-clone run of commit f30954e, with the decoder bench in four runs and nothing else changed in the circuits or benches, printed every figure of the run of d6acd13 unchanged (the two runs' tables of values are equal) and took 10,319 CPU seconds and 1,602 s of wall time on 8 cores. The benches took 1,245 s (1,494 s before) and the planted faults 274 s (525 s before). The wall time is now within the 30 minutes aimed at. The CPU time is still over the 8,000 seconds of the budget, and ci_cpu stays on the pending list with this figure.

The clean-clone run of commit f089ddf, with the redrawn column and the one-cell sense amplifier, took 9,677 CPU seconds and 1,468 s of wall time on 8 cores (benches 1,151 s), and ended SIGNOFF PASS for both configurations. The clean-clone run of commit 18c3388, whose circuits are those of f089ddf and whose model bench adds one Icarus run at tt, printed the same figures and took 10,971 CPU seconds and 1,665 s (benches 1,310 s).
