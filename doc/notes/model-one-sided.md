# Timed model: fast at every corner

## 1 What failed

The model's access was short of the transistors' at every corner, by 4.7 to 7.7% in the clean-clone CI run of 25b4a0a (README, model_agreement). On commit 3ee9b0c, with the control lines crossing the sixteen columns as an RC ladder, the model bench at tt (`signoff sim signoff/toksum.toml model --corner tt`, extracted column, fused code 1) gave a model access of 1.474 ns against 1.566 ns from the transistors, 5.90% fast. The error was one-sided, so it ate into the 10% of model_agreement at every corner instead of averaging out.

## 2 Cause

The slice and the model bench's short read were compared stage by stage at tt, on the tables of the two runs above. The table lists the stages, slice first, macro second (read after a write, then read after a read).

| Stage | Slice (3ee9b0c) | Macro | Unit |
|---|---|---|---|
| CLK to WL | 804, 797 | 838, 831 | ps |
| WL to SAE at code 1 | 147, 129 | 168, 152 | ps |
| SAE to Q, rising and falling Q | 441, 523 | 505 to 516, 583 | ps |
| SAE from 10 to 90% | 269 | 390 | ps |

Two parts of the slice were lighter than the macro.

1. The slice's row had static compare inputs and no sum predecode, so the 25 registers drove nothing beyond their own outputs, and row 0's match was high from the start. CLK to WL came out 34 ps short.
2. The fifteen load columns were copies of the cell schematics (m=15), without the drawn column's wiring. The extracted column holds 14.75 fF of wire on SAE, 9.25 fF on WDE and 4.44 fF on PCH_B, so SAE carried about 220 fF less than in the macro. Its edge was sharp, which made the sense amplifier and the output latch fast and SAE itself early. The sixteen bits of the macro are the same extracted column, and the worst bit was only 2 ps behind the best one of its edge, so the worst-of-sixteen effect itself is small.

## 3 Fix

The slice now holds the macro's decoder in full (macro/decoder.spice): the four sum_predecode cells take the control's registered AR and BR, row 0 takes its compare inputs from the predecode lines, and the other fifteen rows load those lines and WLE. Each access reaches word 0 through another (A, B) pair, with odd bases alternating with 0 and 8, so that every predecode line that row 0 compares switches between accesses. The fifteen load columns are one copy of the run's extracted column (column_load, written by benches/blocks.py from signoff's netlist) in which each MOS device carries m=15 and each capacitor fifteen times its value, so the load carries the extracted wiring. A subcircuit of the project's own is never given m, because ngspice can drop it on the cells inside, so the copy needs the flat, extracted column and the block run fails on a hierarchical one. The four control lines cross the columns through the macro's own control_wire (copied into the deck from macro/toksum.spice), with bit 0 at the far end and the load at the middle tap. sum_predecode was added to the slice bench's cells.

Because m on a subcircuit reaches its devices only when the subcircuit is flat, the slice needs the extracted column. A run with `--schematic` stops with an ngspice error.

## 4 Results

The model bench was run at every corner on the uncommitted change to 3ee9b0c (`signoff sim signoff/toksum.toml model --corner C`, extracted column). The fused code stayed 1 and selftest_fail 0 at every corner. The signed error is model minus transistors over transistors.

| Corner | Model access | Transistor access | Signed error before | Signed error after |
|---|---|---|---|---|
| tt | 1.595 | 1.566 | -5.90 | +1.83 |
| ss | 2.547 | 2.529 | -7.7 | +0.70 |
| ff | 1.126 | 1.105 | -4.7 | +1.90 |
| sf | 1.964 | 1.947 | -6.6 | +0.88 |
| fs | 2.091 | 2.073 | -7.3 | +0.85 |

Access times are in ns and errors in percent. The "before" figure at tt is from the run on 3ee9b0c above; the others are the README's CI run of 25b4a0a, before the control lines became a ladder, and carry its sign.

At tt the slice's stages now match the macro's within 6 ps: CLK to WL 834 ps against 838, WL to SAE 173 and 155 ps against 168 and 152, SAE to Q 487 ps rising and 586 ps falling against 505 and 583, and SAE from 10 to 90% 392 ps against 390. The model is still slightly slow because it adds the longest WL to SAE (read after a write) to the longest SAE to Q (falling Q), which the macro's worst read, a read after a read, does not combine.

The slice's split rose with SAE's later edge. split_code1 is now 280, 233, 321, 200 and 278 mV at tt, ss, ff, sf and fs (212, 173, 262, 154 and 213 mV in the README), and code 0 gives 182 to 251 mV, so no corner reads code 0 below 100 mV. The slice now reads 21 mV above the macro's read after a read at tt (280 against 259 mV) and 19 mV above it at ss (233 against 214 mV). Its word line rises in 90 ps (10 to 90%) against 100 to 109 ps in the macro, whose selected row's match rises afresh in every read. Before this change the slice read 47 mV below the macro at tt.

The slice bench took 106 s at tt against about 75 s before (`signoff sim signoff/toksum.toml slice --corner tt`, with one other simulation beside it).
