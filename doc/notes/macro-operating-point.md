# Whole-macro benches: operating point and run time

## 1 What failed

The first checkerboard run stopped before its transient, because ngspice found
no operating point for the whole macro (gmin and source stepping both failed).
Once that was mended, the typical checkerboard took 28 minutes of CPU and the
power bench 23 minutes, with a 20 ps step limit and reltol=1e-4.

## 2 Cause

The macro holds 256 bitcells, about 40 flip-flops and latches, and a supply
behind a header, so the DC solution has many metastable branches. The run
time is set by device evaluations at every step of a 3,000-device circuit.

## 3 Fix

Every whole-macro deck starts from zero with uic, and the supplies ramp up in
0.5 ns as at power-on, so each latch settles by itself before the first clock
edge. The leakage deck keeps its supplies up from the start and sets every
storage node by .ic. The whole-macro decks run at reltol=1e-3 with a 50 ps
step limit: the typical power bench then took 5 minutes, and moved power by
0.5%, access by 1.7% and CLK to WL by 2.8% against the 1e-4 run.
