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

## 4 What failed next: power-up at ff

At ff (1.32 V, 85 C) the checkerboard and wake runs stopped about 1 ns into
power-up with "Timestep too small ... trouble with node vdd_m", where the
header turns on and the wake reset lets go. A 1 pF pin capacitance beside the
1 ohm feed did not help; a 10 pF one moved the stop to 0.54 ns, and a 2 ns
supply ramp moved it to 1.5 ns.

## 5 Cause

Numerical, not in the circuit: with reltol=1e-3 ngspice takes 50 ps steps up
to the header release, where the local error test fails and Newton no longer
converges at the step sizes it falls back to. The same ff deck ran through
with any of: reltol=1e-4, tighter abstol and chgtol (1e-11 A, 1e-15 C), or a
20 ps step limit. Trapezoidal integration stopped at 0.78 ns as well.

## 6 Fix

Every whole-macro deck keeps reltol=1e-3 and limits the step to 20 ps
(`.tran 50p STOP 0 20p uic`). At ff the checkerboard then took 14 minutes of
CPU, and read 1.017 ns access, 864 mV split and no errors; the run with
tightened abstol and chgtol instead read 1.010 ns and 861 mV. These figures
are from the schematic, from copies of the ff checkerboard deck run by hand
with ngspice 45.

## 7 What failed next: the bench supply at 1.08 V

With the 20 ps limit, the first CI run stopped the checkerboard and wake runs
at ss, sf and fs, and the delay run at fs, each at the start of a clock edge
(127, 112 and 67 ns), with "trouble with node vbench#branch": the current of
the ideal bench supply, which fed the input buffers and output flip-flops
straight, did not converge. The same delay deck at fs ran through with the
default 50 ps limit, with abstol raised to 1e-10 A, or with the bench supply
fed through 1 ohm and 1 pF.

## 8 Fix

The bench supply is fed like the macro's, through 1 ohm with 1 pF at the
node. Its current is still read at its source, so the bench power beside the
macro's is unchanged in kind.

## 9 What failed next: CPU time

The whole-macro benches took about 13,000 CPU seconds of a CI run, and the
20 ps step limit set nearly every step, though only the power-up at ff
needed it. With a 100 ps limit and 4 ns cycles the typical checkerboard
stopped at 48.6 ns with "Timestep too small ... trouble with node vdd_m".
With a 40 ps limit it ran through at tt in 655 s of CPU against 1,193 s for
the 20 ps deck at 5 ns cycles on the same loaded machine, and moved access
by 0.9% (1.437 against 1.425 ns), but at ff it stopped at power-up again,
0.98 ns into the run. Tighter abstol and chgtol (1e-11 A, 1e-15 C) with a
100 ps limit ran through at tt but took 1,204 s.

## 10 Cause and fix

The power-up ramp is the only event that needs the short step. Every
whole-macro deck now starts with its supplies up and SLEEP high, as the
leakage deck always did, with the array preset by .ic, so the periphery
comes up through its header exactly as in a wake-up, two 4 ns cycles
later. The checkerboard and power decks preset the inverse checkerboard,
so every write flips its cell. The wake deck presets the checkerboard and
writes its two woken words to their complements before power-down. With
the 40 ps limit the new wake deck ran through at ff in 185 s of CPU and at
tt in 191 s (660 s before). These runs were made with `signoff sim` on the
schematic column.

## 11 Later

With the supplies up from the start, the whole-macro decks later ran with
a 400 ps limit and the KLU solver through at every corner, at about two
thirds of the 40 ps run time (Whole-macro decks against a tight solver).
A looser charge tolerance (chgtol=1e-13 or 3e-14) stopped them again with
"trouble with node vdd_m" at tt, so the default stays.
