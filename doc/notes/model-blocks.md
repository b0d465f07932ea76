# Timed model: block run at a corner

## 1 Design

The timed model takes its parameters from a block run made at the corner of the bench that uses it. The run is the column slice: the control with its registers, timer, replica row and delay line, one row_match whose compare inputs select it statically, the fifteen unselected rows as a load on WLE, one bit column in full and the other fifteen as one load column (Column slice: cost of the load columns). benches/blocks.py writes the slice deck into the run folder with the corner's header and the run's own netlist in place of the cell netlists and the column, so the column is its extracted netlist whenever the configuration holds its layout. It runs ngspice in batch mode, reads the table with the slice readout, and writes `corner.svh`. The checkerboard, power and model benches import it and call `model_parameters()` before their self-test search. The `blocks` command bench runs the same function alone.

Each parameter is taken from the slice as listed below. A figure that has several reads is the worst of them.

| Parameter | Source in the slice |
|---|---|
| CLK_TO_WL_PS | clock edge to WL0 at 50% in the first read: control_start to ACT, the timer's decode replica to WLE, then the row gate and word-line driver of row_match |
| SAE_TO_Q_PS | SAE to Q0 at 50%, the slower of the two reads in which Q changes, into the bench's Q load |
| WL_TO_SAE_PS, code k | WL0 to SAE at 50%, the longest of the reads at code k |
| SPLIT_MV, code k | bitline split at SAE, the smallest of the reads at code k |

The sum predecode is not in the slice, because WLE waits for its replica in the timer. The parameters are rounded to whole picoseconds and millivolts.

A code whose read shows no SAE, a split of the wrong sign or a wrong Q is written with a split of 0, which the model fails. A WL to SAE, SAE to Q or CLK to WL that never came is written as 65,535 ps, the largest value that a code's field holds. An ngspice error, a missing table or a line of the table that can't be read makes the script exit with 1, and no `corner.svh` is written.

## 2 Results

The parameters from `signoff sim signoff/toksum.toml blocks` at each corner, with the extracted column and every other block on its schematic, are listed below. The tt run was made on commit 46489fa and the ss and ff runs on commit 4219307, both with the circuit of commit df8150c.

| Parameter | tt | ss | ff | Unit |
|---|---|---|---|---|
| CLK_TO_WL_PS | 781 | 1,236 | 560 | ps |
| SAE_TO_Q_PS | 465 | 756 | 319 | ps |
| WL_TO_SAE_PS, codes 0 to 7 | 81, 134, 156, 193, 240, 275, 311, 346 | 127, 212, 242, 301, 369, 416, 463, 516 | 65, 105, 122, 150, 183, 210, 236, 262 | ps |
| SPLIT_MV, codes 0 to 7 | 151, 208, 258, 306, 363, 409, 454, 497 | 128, 171, 213, 255, 300, 338, 373, 413 | 185, 249, 303, 355, 412, 461, 508, 554 | mV |
| CPU time of the run | 89 to 94 | 86 | 104 | s |

At tt the table written by the blocks bench is byte for byte the one that the slice bench (`signoff sim signoff/toksum.toml slice --corner tt`) wrote, so every slice figure agrees exactly. The ss and ff figures match the column slice figures of the README's CI run.

WL to SAE at code 1 (134 ps at tt) is set by the read right after a write, which selects its stage late. The same code read after a read takes 118 ps at tt. The split at code 1 comes from the read after a read (208 mV, where the read after the write gives 242 mV), so both parameters are the pessimistic ones.

model/toksum_tt.svh holds the tt parameters as the model's defaults. It is written from a finished tt run of the blocks bench, without simulating again:

    python3 benches/blocks.py --defaults model/toksum_tt.svh RUN

where RUN is the bench's run folder (build/signoff/.../spec/blocks/tt, or the folder given with `--out`).

## 3 Differences from the whole macro

CLK to WL in the slice is below the checkerboard figure of the README at every corner: 781 against 830 ps at tt, 1,236 against 1,320 ps at ss and 560 against 600 ps at ff. The slice feeds VDDP straight from the supply without the header, it has no predecode, and its address inputs stay at 0. The difference has not been broken down. The model's access time is therefore about 6% short in its CLK to WL part.

The split is read on the bitlines at SAE. At code 0 the isolation devices turn off before SAE, so the split on the bitlines overstates what the latch sees (Column slice under mismatch, section 3).

## 4 Run time

The slice at one corner took 86 to 104 CPU seconds, with one other simulation running beside it. Most of its time steps are set by the circuit, not by the 50 ps step of its transient. With a 100 ps step (plain ngspice on the same deck at tt) the run took 81 s in place of 89 s and wrote 1,469 rows in place of 1,640, and the splits moved by up to 8 mV (code 0 from 151 to 159 mV), so the step is kept. No shorter form of the slice that keeps every figure was found.
