# Self-test: trim search and fuse

## 1 Design

The self-test (rtl/selftest.sv) finds the sense-enable code. From code 0 upward it writes a checkerboard into all sixteen words and reads it back, then writes and reads the inverse. The first code whose reads all match is fused one step longer, so that the fused split lies about one step above the 100 mV that the model's read needs (toksum architecture, section 8). A first pass at code 7 leaves no step, and is a failure like no pass at all. In both cases FAIL is raised and the fuse stays at 7.

The ports are listed below. Every output is a register with an asynchronous reset.

| Port | Direction | Reset | Function |
|---|---|---|---|
| CLK | input | | rising edge clocks the search and the macro |
| RST_N | input | | asynchronous reset, active low |
| START | input | | high at a clock edge in IDLE starts a search |
| DONE | output | 0 | search ended, held until the next START |
| FAIL | output | 0 | first pass at code 7, or no pass |
| FUSE[2:0] | output | 7 | fuse register, first passing code plus one |
| CE, WE | output | 0 | access enable and write enable of the macro |
| A[3:0], B[3:0] | output | 0 | base and offset of the macro |
| D[15:0] | output | 0 | write data, and the expected word during a read |
| TRIM[2:0] | output | 7 | code under test during the search, FUSE once done |
| Q[15:0] | input | | read data of the macro |

Bit j of word w is (j + w) mod 2 in the first phase (0xAAAA in even words, 0x5555 in odd ones) and its inverse in the second. Writes address the word through the base (B = 0) and reads through the offset (A = 0). The second phase runs the words from 15 down to 0, so every read of a search, across phases and codes, changes Q.

The states are given below. The search holds a 4-bit word counter, a 3-bit code counter, the phase bit and an error flag, 39 flip-flops in all (Yosys 0.69 `synth`, before mapping).

| State | Cycles | Action |
|---|---|---|
| IDLE | until START | CE low; START clears DONE and FAIL, sets the fuse to 7 and TRIM to 0 |
| WRITE | 16 | one write a cycle, words 0 to 15 (15 to 0 in the second phase) |
| READ | 16 | one read a cycle, in the same order |
| DRAIN | 1 | CE low, last read in the macro |
| SETTLE | 1 | last compare |
| DECIDE | 1 | next phase, next code, or the result |
| HOLD | until START is low | DONE high, then IDLE |

## 2 Timing

The access that the self-test sets up at clock edge n is sampled by the macro at edge n + 1, and its Q is compared at edge n + 2, a whole clock period after the macro's edge. With the 5 ns clock of the benches this leaves the access 5 ns against its limit of 3.5 ns. A compare register takes CE, WE and D at the edge where the macro samples them, so the expected word travels with its read. An unknown Q counts as a miss, because the compare is written with the miss in its else branch.

Every cycle of WRITE and READ carries an access, so the macro's minimum cycle must not exceed the clock period. A code takes 70 cycles (35 a phase), and a search with its first pass at code c ends 70 (c + 1) + 1 cycles after START. A search without a pass takes 561 cycles, 2.8 us at 5 ns.

## 3 Timed model

The model (model/toksum.sv, module toksum) has the macro's ports and computes each access from the parameters below. Its defaults come from the tt run of the block simulations, except WAKE_PS and CYCLE_PS, which are typed in the model.

| Parameter | Default | Meaning |
|---|---|---|
| CLK_TO_WL_PS | tt run | clock edge to word line at 50% |
| WL_TO_SAE_PS | tt run | word line to SAE, code k in bits 16k + 15 to 16k |
| SAE_TO_Q_PS | tt run | SAE to Q at 50% into the bench's Q load |
| SPLIT_MV | tt run | split at SAE, code k in bits 16k + 15 to 16k |
| WAKE_PS | 5000 | least time from SLEEP falling to a read |
| CYCLE_PS | 4000 | minimum cycle |

A read returns the word K = A + B (mod 16) at CLK_TO_WL_PS + WL_TO_SAE_PS(TRIM) + SAE_TO_Q_PS after its edge, and Q holds until the next read. A write stores D at its edge and leaves Q alone. Q is 0 while SLEEP is high and stays 0 after SLEEP falls until the first read, and the words are kept through sleep.

The model makes a result unknown in the cases below. For a read the unknown Q appears at the access time, and for a write the addressed word becomes unknown (every word, if the address is unknown). The first three cases print a message with the instance and the time.

| Case | Rule |
|---|---|
| access too soon | edge less than CYCLE_PS after the previous access edge (exactly CYCLE_PS is allowed) |
| read too soon after wake | edge less than WAKE_PS after SLEEP falls |
| access in sleep | SLEEP not low at the edge |
| split too small | SPLIT_MV of the code below 100 mV (100 mV passes) |
| unknown inputs | CE, WE, A, B or TRIM unknown |

## 4 Benches

The logic bench (benches/logic_tb.sv) runs five searches side by side against the model with stub parameters, and then checks the model's own behaviour on a separate instance. benches/logic.py compiles and runs it and the reset test with Icarus 13 and prints `failures` and `reset_unknowns`, which the rows selftest_bench and selftest_reset hold at 0.

The search top (benches/search_tb.sv) includes `corner.svh` in its body, runs one search at 5 ns and prints `fused_code` and `selftest_fail`. It gives up after 2000 cycles, prints `selftest_fail = 1` and ends with a non-zero status. It is compiled from the project's root with the run folder and model/ on the include path:

    iverilog -g2012 -I $SIGNOFF_DIR -I model -o search.vvp benches/search_tb.sv model/toksum.sv rtl/selftest.sv

## 5 Results

The searches of the logic bench gave the results below (`signoff sim signoff/toksum.toml logic --corner tt`, model with stub parameters). The slow set reads in 3450 ps at code 4 (2000 + 700 + 750 ps).

| Set | Splits, codes 0 to 7 (mV) | FUSE | FAIL | Expected |
|---|---|---|---|---|
| first pass at 0 | 151, 208, 258, 308, 358, 408, 458, 497 | 1 | 0 | 1, 0 |
| first pass at 3 | 20, 60, 99, 100, 150, 200, 250, 300 | 4 | 0 | 4, 0 |
| first pass at 7 | 40, 50, 60, 70, 80, 90, 99, 100 | 7 | 1 | 7, 1 |
| no pass | 40, 50, 60, 0, 0, 90, 95, 99 | 7 | 1 | 7, 1 |
| first pass at 3, slow | as first pass at 3 | 4 | 0 | 4, 0 |

Every search raised DONE, and the bench made 36 checks with `failures = 0`. The reset test gave `reset_unknowns = 0`. It samples every output bit 100 ps after RST_N falls (before any clock edge), in reset, at release and at 20 edges after it with START low, while Q is held unknown.

With the planted fault that fuses the first passing code without the step, the same bench printed `failures = 3` (FUSE 0 for 1 and 3 for 4, twice), run on a patched copy of the tree.

The search top was run once against the `corner.svh` that the blocks bench wrote at tt, ss and ff (extracted column, code 0 at 151, 128 and 185 mV). Each search fused code 1 with FAIL low, 71 cycles after START.

The model's checks were tried against altered copies of the model and the self-test, outside the bench. Each of these was caught: Q not forced to 0 in sleep, no wake check, no cycle check, the cycle check at exactly CYCLE_PS, no split check, a split of exactly 100 mV failing, WL_TO_SAE left out of the access, the codes of SPLIT_MV taken in reverse order, Q changed at the clock edge, an early write kept, an OR in place of the sum, a compare that lets an unknown Q pass, and FAIL left low at code 7.

## 6 Failures met

### 6.1 Reads that did not change Q

In the first version both phases read words 0 to 15. The last read of a phase (word 15) and the first of the next (word 0 inverted) return the same word, so one read in 32 left Q where it was, and an output latch that failed to update there would have passed. The second phase now runs the words downward.

### 6.2 Reset without an edge

The first benches started with RST_N low from its declaration, which is no event, so the asynchronous reset acted only at the first clock edge. At that same edge the model saw CE unknown and made every word unknown. The benches now take RST_N low 100 ps into the run.

### 6.3 Unknown Q after synthesis

The netlist from Yosys `synth`, simulated with Yosys's own cell models against the timed model, passed the reset test and the search with its first pass at code 0, but hung in every search with a failing code. An unknown Q from a failing read spreads through the compare gates into the error flag and the state register, where the register-transfer code counts it as a miss. This holds only for simulation against the model, whose failing read is unknown where the macro gives some wrong word, and the register-transfer code is what the benches run.
