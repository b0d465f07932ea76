* ----------------------------------------------------------------------------
* toksum.spice  16-word by 16-bit sum-addressed SRAM macro
* ----------------------------------------------------------------------------
.include control.spice
.include decoder.spice
.include column.spice

.subckt toksum CLK CE WE A0 A1 A2 A3 B0 B1 B2 B3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TRIM0 TRIM1 TRIM2 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* power gate, always on
xhead SLEEP VDDP CLAMP QCLAMP VDD VSS header

* registers, timing, delay line
xctl  CLK CE WE A0 A1 A2 A3 B0 B1 B2 B3
+     D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+     TRIM0 TRIM1 TRIM2 CLAMP AR0 AR1 AR2 AR3 BR0 BR1 BR2 BR3
+     DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+     WLE PCH_B ISO_B SAE WDE VDDP VDD VSS control

* sum-addressed row decoder
xdec  AR0 AR1 AR2 AR3 BR0 BR1 BR2 BR3 WLE CLAMP
+     WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     VDDP VSS decoder

* bit columns, bit i at column i
xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR0  QCLAMP Q0  VDD VDDP VSS column
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR1  QCLAMP Q1  VDD VDDP VSS column
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR2  QCLAMP Q2  VDD VDDP VSS column
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR3  QCLAMP Q3  VDD VDDP VSS column
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR4  QCLAMP Q4  VDD VDDP VSS column
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR5  QCLAMP Q5  VDD VDDP VSS column
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR6  QCLAMP Q6  VDD VDDP VSS column
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR7  QCLAMP Q7  VDD VDDP VSS column
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR8  QCLAMP Q8  VDD VDDP VSS column
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR9  QCLAMP Q9  VDD VDDP VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR10 QCLAMP Q10 VDD VDDP VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR11 QCLAMP Q11 VDD VDDP VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR12 QCLAMP Q12 VDD VDDP VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR13 QCLAMP Q13 VDD VDDP VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR14 QCLAMP Q14 VDD VDDP VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B ISO_B SAE WDE DR15 QCLAMP Q15 VDD VDDP VSS column

* control lines across 16 columns
* About 40 um of Metal2 each at 0.2 fF/um, estimated until the array is drawn.
cpch  PCH_B VSS 10f
ciso  ISO_B VSS 10f
csae  SAE   VSS 10f
cwde  WDE   VSS 10f
.ends toksum
