# Control: WLE ahead of the decode at ss

## 1 What failed

In the first whole-macro run at ss, the delay bench read word 0 right after a
write of word 1 and got word 1's data. Word line 1 rose to 1.09 V for about
300 ps beside word line 0, so two complementary cells drove each bitline pair.

## 2 Cause

The replica of the decode path in control_timer held an inverter, two compare
gates and the five-input NAND, while a row of the decoder holds the predecode
gates, the compare, a NAND2 and a NOR3 with a three-high pull-up. The replica
was shorter by those last two gates, so at ss WLE rose before MATCH of the old
row had fallen (the decode takes 0.58 ns at ss from the address, against
CLK to WLE of 0.82 ns less a clock-to-Q of 0.3 ns).

## 3 Fix

The replica now passes through a NAND2 and a NOR3 sized exactly as in
row_match before it reaches the WLE gate, so WLE waits for the slowest match
edge of a row at every corner.
