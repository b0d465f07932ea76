# Timed model: access 11.6% short of the transistors at tt

## 1 What failed

The first model bench at tt (`signoff sim signoff/toksum.toml model --corner tt`, extracted column, fused code 1) gave a model access of 1.380 ns against 1.561 ns from the whole-macro read, an error of 11.6% against the 10% that model_agreement allows. The model's parts came from the column slice: CLK to WL 781 ps, WL to SAE at code 1 134 ps, SAE to Q 465 ps. In the whole macro CLK to WL was 832 ps, so WL to Q was 729 ps against the slice's 599 ps.

## 2 Cause

The slice fed its periphery straight from the supply, while the macro's periphery sits on VDDP behind the header. Every read draws its bitline, word-line and SAE current through the header, and the drop across it slows CLK to WL, the delay line and above all the output latch's drive of Q.

## 3 Fix

The slice now has the header in front of its periphery, as in the macro, and CLAMP and QCLAMP come from the header instead of the bench. At tt the slice then gave CLK to WL 804 ps, WL to SAE 147 ps at code 1 and SAE to Q 521 ps, so the model's access is 1.472 ns, 5.7% short. The model bench at ss gave 2.350 ns against 2.508 ns, 6.3% short (both runs with `signoff sim`, extracted column). The split at each code rose by 2 to 9 mV at tt, and split_code1 went from 208 to 217 mV.

The remaining gap is the sum predecode and the real row compare, which the slice replaces with static inputs (about 30 ps of CLK to WL), and the worst of 16 bits in the macro against bit 0 in the slice. Both make the model slightly fast.
