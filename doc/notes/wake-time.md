# Wake-up: shortest time from SLEEP falling to the first clock edge

## 1 Sweep

`make t-wake` runs the wake bench with SLEEP falling 1.0, 2.0, 2.5, 3.0 and 4.0 ns ahead of the next clock edge, at every corner, with the extracted column and code 7. SLEEP falls that far ahead of both the first write after power-up and the first read after power-down. A point passes when all 256 stored bits are kept and both woken words are read right, which is what the wake bench's rows ask. The runs below were made on commit 0460943 of this tree, whose circuit is that of the CI runs in the README.

| SLEEP to edge (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 1.0 | fails | fails | fails | fails | fails |
| 2.0 | 3.70 | fails | 3.21 | fails | fails |
| 2.5 | 4.20 | fails | 3.71 | 4.64 | 4.68 |
| 3.0 | 4.69 | 5.70 | 4.21 | 5.14 | 5.18 |
| 4.0 | 5.70 | 6.70 | 5.21 | 6.14 | 6.18 |

A passing point gives the wake-up time in ns, from SLEEP falling to the first read's last output edge. Every failure kept its data. In each the first read came while the wake reset still held the control idle, so no word line rose and Q stayed at 0 (8 bits wrong, 0 retained bits lost at ss and 2.0 ns).

## 2 Result

The shortest passing time is 3.0 ns at ss and 2.5 ns at sf and fs. t_WAKE is therefore set at 5 ns: the 3.0 ns of ss plus 2 ns of margin. The margin covers the 0.5 ns step of the sweep, the header's spread under mismatch, which was not run, and the crossings of the ranges, where the wake bench passed at 5 ns (Crossings of the specification's ranges). The wake bench already ran at 5 ns, so it is unchanged, and the datasheet and the timed model (WAKE_PS) state 5 ns.

## 3 After the read-end change

The control's reset became a pulse that ends with ACT and the precharge now returns on its own done term (Control: sense enable edge, word-line end and read end), so the sweep was run again at ss, the corner that set t_WAKE, on commit e2226b6 (`python3 benches/sweeps.py write t_wake` and `signoff sim` on each deck at ss, extracted column, code 7). The other corners were not run again.

| SLEEP to edge (ns) | ss |
|---|---|
| 1.0 | fails |
| 2.0 | fails |
| 2.5 | fails |
| 3.0 | 5.59 |
| 4.0 | 6.57 |

In each failure no SAE rose in the first read after waking, so the readout stopped there. The shortest passing time is still 3.0 ns at ss, every stored bit was kept at 3.0 and 4.0 ns, and t_WAKE stays 5 ns.
