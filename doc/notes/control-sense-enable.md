# Delay line: sense enable at code 0

## 1 What failed

Replica word line to SAE at code 0 is 244 ps at tt against about 80 ps. The steps are on target, so the whole range sits about 165 ps later than planned (244 to 484 ps at tt).

## 2 Cause

About 55 ps pass before the starved node of the selected stage has fallen, most of it while RWL is still turning the stage switch on. Three gates follow (the tap gate, the SAE gate and the SAE driver into 80 fF), and together they take about 190 ps, because the first of them is driven by the slow starved node. Three stages are the fewest that reach 80 fF from that node, a stronger tap gate loads the starved node by as much as it gains, and the series copy of RWL that ends SAE (Control: end of a read at ss) adds about 18 ps.

## 3 Fix

The read stages now start from START, four gates ahead of WLE, so the fixed part runs while the word line rises (Delay line: trim started from the decode replica). Code 0 now gives 92 to 147 mV of split on the column slice.
