# Control: where the read time goes

## 1 Read path

The read path is listed below stage by stage, from the 50% point of each edge, at code 2, the code the benches should run at (column slice, schematic, `signoff sim`, first read after the write). SAE to Q is the longer of a rising and a falling Q into a kit flip-flop input and 10 fF.

| Stage | tt (ps) | ss (ps) | Gates |
|---|---|---|---|
| CLK to ACT | 224 | 352 | access flip-flop, clock to Q |
| ACT to WLE | 474 | 749 | inverter, two XOR copies, NAND2, NOR3, five-input NAND, driver |
| WLE to WL | 84 | 136 | row NAND2 and word-line driver |
| WL to SAE, code 2 | 123 | 198 | starved stage, tap gate, SAE gate, driver, less the part under the word line's rise |
| SAE to Q | 185 | 303 | sense amplifier and output latch |
| total | 1090 | 1738 | |

CLK to WL is 782 ps at tt and 1237 ps at ss, 72% of the access at tt, as in the first run. The first run read at code 3 in 1.42 ns at tt and 2.26 ns at ss (checkerboard), of which WL to SAE was 0.46 and 0.68 ns. The sum above at code 2 is 1.09 and 1.74 ns, and nearly all of the gain is in WL to SAE. The whole macro at tt, still at code 3 (checkerboard, schematic), now reads in 1.18 ns with a smallest split of 256 mV, no bit wrong and CLK to WL of 0.80 ns.

## 2 What would shorten it

ACT to WLE is the largest stage. It copies the decode, so it can only be shortened together with the decode. At tt the two XOR copies take about 150 ps of it and the NAND2 and the NOR3 with its three-high pull-up another 150 ps, and a decode built from gates with lower stacks would shorten both. The clock to Q of the access flip-flop is the next, and a clock driver in front of the macro would recover about 60 ps at tt (Control: clock to Q and clock to WLE, section 3). SAE to Q at ss lies at the 300 ps budget of the output latch, whose set and reset pass through two series devices.

The SAE driver was enlarged, because it was sized for a third of its load (Control: slow sense enable edge). No other stage was changed.

## 3 End of a read

SAE now ends the word line (Control: word line held after SAE), but SAE itself stays high until ACT has been cleared and START has fallen, 0.98 ns at tt (control bench) and about 1.6 ns at ss (column slice). The precharge returns 3.5 ns after the clock edge at ss, which leaves about 0.5 ns before the next edge of a 4 ns cycle. Reads every 4 ns ran correctly at every corner on the slice. Ending SAE from the replica word line once it has fallen, through a latch that cannot hold the rising edge back, would shorten the cycle by about 1 ns at ss.
