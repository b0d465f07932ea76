# Timed model: block run at a corner

## 1 Design

The timed model takes its parameters from a block run made at the corner of the bench that uses it. The run is the column slice: the header, the control with its registers, timer, replica row and delay line, the whole decoder fed from the registered address, one bit column in full at the far end of the control lines and the other fifteen as one copy of the extracted column whose devices each stand for fifteen (Timed model: fast at every corner). Every access reaches word 0 through another (A, B) pair, so the predecode lines switch between accesses. benches/blocks.py writes the slice deck into the run folder with the corner's header and the run's own netlist in place of the cell netlists and the column, so the column is its extracted netlist whenever the configuration holds its layout. It runs ngspice in batch mode, reads the table with the slice readout, and writes `corner.svh`. The checkerboard, power and model benches import it and call `model_parameters()` before their self-test search. The slice bench (`signoff sim signoff/toksum.toml slice`) runs the same function alone, writes `corner.svh` in its folder and prints the slice's figures, split_code1 among them. It replaces the committed slice deck and the separate blocks bench, which simulated the same slice twice at every corner.

Each parameter is taken from the slice as listed below. A figure that has several reads is the worst of them.

| Parameter | Source in the slice |
|---|---|
| CLK_TO_WL_PS | clock edge to WL0 at 50% in the first read: control_start to ACT, the timer's decode replica to WLE, then row 0's gate and word-line driver, with its match settling from the predecode |
| SAE_TO_Q_PS | SAE to Q0 at 50%, the slower of the two reads in which Q changes, into the bench's Q load |
| WL_TO_SAE_PS, code k | WL0 to SAE at 50%, the longest of the reads at code k |
| SPLIT_MV, code k | bitline split at SAE, the smallest of the reads at code k |

The parameters are rounded to whole picoseconds and millivolts.

A code whose read shows no SAE, a split of the wrong sign or a wrong Q is written with a split of 0, which the model fails. A WL to SAE, SAE to Q or CLK to WL that never came is written as 65,535 ps, the largest value that a code's field holds. An ngspice error, a missing table or a line of the table that can't be read makes the script exit with 1, and no `corner.svh` is written.

## 2 Results

The parameters are listed below as the block run of the model bench (`signoff sim signoff/toksum.toml model --corner C`) wrote them at each corner, with the extracted column and every other block on its schematic, on the change recorded in Timed model: fast at every corner (uncommitted, on 3ee9b0c).

| Parameter | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| CLK_TO_WL_PS | 834 | 1,320 | 597 | 1,040 | 1,078 | ps |
| SAE_TO_Q_PS | 586 | 955 | 395 | 707 | 795 | ps |
| WL_TO_SAE_PS, code 0 | 116 | 189 | 90 | 146 | 142 | ps |
| WL_TO_SAE_PS, code 1 | 175 | 272 | 134 | 217 | 218 | ps |
| WL_TO_SAE_PS, code 7 | 383 | 597 | 285 | 506 | 479 | ps |
| SPLIT_MV, code 0 | 213 | 182 | 251 | 157 | 204 | mV |
| SPLIT_MV, code 1 | 280 | 233 | 321 | 200 | 278 | mV |
| SPLIT_MV, code 7 | 555 | 467 | 612 | 433 | 558 | mV |

At tt the table written by the block run is byte for byte the one that the slice bench (`signoff sim signoff/toksum.toml slice --corner tt`) wrote, so every slice figure agrees exactly.

WL to SAE at code 1 (175 ps at tt) is set by the read right after a write, which selects its stage late. The same code read after a read takes 155 ps at tt. The split at code 1 comes from the read after a read (280 mV, where the read after the write gives 307 to 315 mV). SAE to Q is the falling Q of the last read (586 ps at tt; the rising Q of the first read takes 487 ps).

model/toksum_tt.svh holds the tt parameters as the model's defaults. It is written from a finished tt run of the slice bench, without simulating again:

    python3 benches/blocks.py --defaults model/toksum_tt.svh RUN

where RUN is the bench's run folder (build/signoff/.../spec/slice/tt, or the folder given with `--out`). The row model_defaults compares the model with these defaults alone against the whole macro at tt, at most 10%.

## 3 Differences from the whole macro

The slice's stages agree with the model bench's short read within 6 ps at tt (Timed model: fast at every corner, section 4). The model adds the longest WL to SAE and the longest SAE to Q, which no single read of the macro combines, so it is 0.7 to 1.9% slow. The fifteen load columns hold the complement of bit 0's data, so half the outputs of the macro's reads fall where fifteen of sixteen do in the slice. Row 0 stays selected from access to access, and its match only dips while the predecode lines switch, where the macro's selected row rises afresh. The slice's word line rises a little faster for it (90 against 100 to 109 ps from 10 to 90% at tt), and the slice's split at code 1 reads about 20 mV above the macro's read after a read at tt and ss.

The split is read on the bitlines at SAE. At code 0 the isolation devices turn off before SAE, so the split on the bitlines overstates what the latch sees (Column slice under mismatch, section 3).

## 4 Run time

The slice bench took 106 s at tt with one other simulation beside it, against 86 to 104 s before the decoder and the drawn load column were added. Most of its time steps are set by the circuit, not by the 50 ps step of its transient. With a 100 ps step (plain ngspice on the earlier deck at tt) the run took 81 s in place of 89 s, and the splits moved by up to 8 mV, so the step is kept.
