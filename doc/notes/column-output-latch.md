# Output latch: Q delay at ss

## 1 What failed

The first output latch set Q directly from SAF through two series pMOS (SAE_B and SAF) on the Q node itself. At ss with a 100 mV split it gave 317 to 338 ps from SAE to Q, against the 300 ps budget. A 0.3 um QCLAMP device on that Q node also lost to the 2 um pull-up and did not reset the latch.

## 2 Cause

At 1.08 V and 0 C the latch nodes of the sense amplifier first fall together to about 0.65 V and only then separate, so a pMOS gated by SAF turns on late. The two series pMOS driving the flip-flop input and 10 fF were weak, and the SAE_B inverter was too small for its load.

## 3 Fix

SAT and SAF now drive a pair of skewed inverters (ONE, ZERO) and a pair of reset and set pMOS stacks of equal size. The set and reset stacks act on two light internal nodes (QN, QT) with minimum keepers, and one inverter drives Q. QCLAMP forces QT low against a keeper only. The column testbench gives 261 ps at ss.

Note that the order of each pMOS stack matters. With SAE_B next to QN, the internal stack node follows QN and the offset moved by about 10 mV with the stored Q. With SAE_B next to VDDP, the systematic offset is below 1 mV for either value of Q.
