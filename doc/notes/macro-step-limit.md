# Whole-macro decks: time step too small at ss

## 1 What failed

Two clean-clone CI runs of the changed read path stopped whole-macro benches at ss with a time step too small at the macro's supply node vdd_m (5e-22 s). The run of commit 4880429 lost the checkerboard (at 116.38 ns) and the model bench (31.39 ns), and the run of commit e2226b6 the wake bench (15.05 ns). The same model deck run again by hand with signoff's start-up file stopped at the same instant, so the failure is deterministic for a given deck and netlist.

## 2 Cause

The first two stops came 4.39 ns after a read's clock edge, where TAP falls and resets the off latch of the SAE chain; TAP was driven by a 1/0.5 um inverter into 10 um of gate, and TAP's inverter is now 3/1.5 um (Control: sense enable edge, word-line end and read end, section 8). The third came 3 ns after an idle clock edge, with nothing switching, after that change. In each case the solver had stretched its step to the 400 ps limit across a quiet part of a cycle and then failed to cut it back at the supply node, whose 1 ohm and 1 pF make a 1 ps time constant.

## 3 Fix

The whole-macro decks run with a 200 ps step limit (benches/make_decks.py, STEP_LIMIT). With it the model deck at ss that had stopped, before the TAP change, ran to its end with access 2.413 ns, a split of 159.1 mV and no bit wrong, against 2.415 ns and 159.4 mV with the TAP change and the 400 ps limit (plain ngspice on the CI deck, signoff's start-up file). The column slice keeps its 50 ps limit. The cost in CPU time, about 2% of a whole-macro run, is given in CI time of the macro's sign-off, section 5.

## 4 Later runs

The wake deck at ss from the clean-clone run of commit d6acd13, run again by hand with a 400 ps limit, stopped at the same 15.05 ns. The steps before the stop were near 100 ps, not 400 ps, 0.5 ns after an idle cycle's clock had fallen, while the input registers followed their new inputs and VDDP sagged by 8 mV, so a long step across a quiet stretch is not the whole cause. The same deck without the 1 pF at the pin ran through with 400 ps (inrush 3.008 mA against 3.005 mA with the pin capacitor and 200 ps), and so did a 300 ps limit. The 200 ps limit stays, because it costs little: the checkerboard's whole-macro run at tt took 741 CPU seconds with it and 724 s with 400 ps (CI time of the macro's sign-off, section 5).

## 5 The capacitor at the pin removed

With the redrawn column the wake bench stopped at fs 0.35 ns into the run, again with a time step too small at vdd_m, this time with the 200 ps limit. The same deck without the 1 pF at the pin ran through at fs (wake-up 6.82 ns, no bit lost), and at ss it gave the same wake-up as with the capacitor (7.261 ns, inrush 2.85 mA; plain ngspice on the decks of that run, signoff's start-up file). 1 pF behind 1 ohm is a 1 ps pole, far faster than any edge in the macro, so it filtered nothing and only gave the solver a node it could not step across. The whole-macro decks and the slice now feed the macro through 1 ohm alone. The bench supply keeps its 1 pF, since its source needs it to converge.
