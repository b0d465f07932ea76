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

## 3 After the read end was shortened

With the self-timed SAE end, the precharge restart at SAE falling and the write's word line ended by LAST (Control: sense enable edge, word-line end and read end), the sweep now runs at 3.0, 3.5 and 4.0 ns. The runs below were made one corner at a time with `python3 benches/sweeps.py write cycle` and `signoff sim` on commit 0028e04 (extracted column, code 7), and give the bits read wrong out of 80.

| Cycle (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 3.0 | 0 | not run | 0 | not run | not run |
| 3.5 | 0 | 80 | 0 | 0 | 0 |
| 4.0 | not run | 0 | not run | not run | not run |

The minimum cycle is 4.0 ns at ss (4.5 ns before), 3.5 ns or less at sf and fs, and 3.0 ns or less at tt and ff. At ss the 3.5 ns run lost every read, because the delay line's stages and taps take about 1 ns to return after START falls and the decode replica about 0.6 ns to clear, so the next access was ignored. The 3.5 ns aimed at stays in the pending list. The timed model's CYCLE_PS is now 4000 ps, the minimum cycle at ss. The benches keep their 5 ns cycle and the self-test's flow its own 5 ns clock.
