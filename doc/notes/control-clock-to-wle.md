# Control: clock to Q and clock to WLE

## 1 What failed

The input flip-flop gives 152 ps (Q rising) and 159 ps (Q falling) from a sharp 40 ps clock edge into 10 fF at tt, and 183 and 189 ps in the control bench, against about 100 ps. CLK to WLE is 512 ps at tt against about 450 ps, and the flip-flop accounts for most of the excess.

## 2 Cause

Each flip-flop makes its own two clock phases, so the slave pass gate opens two inverter delays after CLK. In the control bench the kit buffer on CLK drives 26 flip-flops and its edge takes about 160 ps from 10 to 90%, which adds about 30 ps. A variant with one local inverter, whose slave pass gate takes CLK itself, reached 100 to 160 ps from a 110 ps edge, but it loads CLK four times as much. In the control bench ACT then rose no earlier after the clock source, because the slower clock edge took back the gain. A clock buffer inside the control gave the same result, because its two stages cost what the sharper edge saves.

## 3 Fix

None yet. The address registers use the same flip-flop on the same clock as the access flip-flop, so WLE still follows the decode. A clock driver in front of the macro strong enough for the one-inverter variant would recover most of the difference.
