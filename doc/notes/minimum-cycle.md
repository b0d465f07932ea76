# Minimum cycle at each corner

## 1 Sweep

`make min-cycle` runs the whole macro through nine back-to-back accesses that pair every kind of access with every other (write then read of the same word, read then write, write then write, read then read), at code 7, the longest read, with the extracted column. The array starts as the inverse checkerboard, so every write flips its word, and each read is checked against the word written. The sweep ran at 3.5, 4.0 and 4.5 ns on commit 443822c of this tree. The bits read wrong over the five reads are listed below (80 bits in all).

| Cycle (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 3.5 | 0 | 40 | 0 | 0 | 16 |
| 4.0 | 0 | 32 | 0 | 0 | 0 |
| 4.5 | 0 | 0 | 0 | 0 | 0 |

The failures are accesses that the macro ignored, because the access flip-flop was still set by the access before (the design review's DR18). A write after a read is then lost, and the reads after it return the old word.

## 2 Result

The minimum cycle is 4.5 ns at ss, 4.0 ns at fs, and 3.5 ns or less at tt, ff and sf, which were not swept below 3.5 ns. It misses the plan's 4 ns at ss. The benches, the self-test's clock, the flow's constraint and the timed model's CYCLE_PS keep 5 ns, which leaves 0.5 ns above the worst corner's figure for the sweep's step.
