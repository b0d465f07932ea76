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
xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B0 ISO_B0 SAE0 WDE0 DR0  QCLAMP Q0  VDD VDDP VSS column
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B1 ISO_B1 SAE1 WDE1 DR1  QCLAMP Q1  VDD VDDP VSS column
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B2 ISO_B2 SAE2 WDE2 DR2  QCLAMP Q2  VDD VDDP VSS column
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B3 ISO_B3 SAE3 WDE3 DR3  QCLAMP Q3  VDD VDDP VSS column
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B4 ISO_B4 SAE4 WDE4 DR4  QCLAMP Q4  VDD VDDP VSS column
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B5 ISO_B5 SAE5 WDE5 DR5  QCLAMP Q5  VDD VDDP VSS column
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B6 ISO_B6 SAE6 WDE6 DR6  QCLAMP Q6  VDD VDDP VSS column
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B7 ISO_B7 SAE7 WDE7 DR7  QCLAMP Q7  VDD VDDP VSS column
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B8 ISO_B8 SAE8 WDE8 DR8  QCLAMP Q8  VDD VDDP VSS column
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B9 ISO_B9 SAE9 WDE9 DR9  QCLAMP Q9  VDD VDDP VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B10 ISO_B10 SAE10 WDE10 DR10 QCLAMP Q10 VDD VDDP VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B11 ISO_B11 SAE11 WDE11 DR11 QCLAMP Q11 VDD VDDP VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B12 ISO_B12 SAE12 WDE12 DR12 QCLAMP Q12 VDD VDDP VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B13 ISO_B13 SAE13 WDE13 DR13 QCLAMP Q13 VDD VDDP VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B14 ISO_B14 SAE14 WDE14 DR14 QCLAMP Q14 VDD VDDP VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B15 ISO_B15 SAE15 WDE15 DR15 QCLAMP Q15 VDD VDDP VSS column

* control lines across 16 columns, from the control at column 0's side
xwpch PCH_B PCH_B0 PCH_B1 PCH_B2 PCH_B3 PCH_B4 PCH_B5 PCH_B6 PCH_B7 PCH_B8 PCH_B9 PCH_B10 PCH_B11 PCH_B12 PCH_B13 PCH_B14 PCH_B15 VSS control_wire
xwiso ISO_B ISO_B0 ISO_B1 ISO_B2 ISO_B3 ISO_B4 ISO_B5 ISO_B6 ISO_B7 ISO_B8 ISO_B9 ISO_B10 ISO_B11 ISO_B12 ISO_B13 ISO_B14 ISO_B15 VSS control_wire
xwsae SAE   SAE0 SAE1 SAE2 SAE3 SAE4 SAE5 SAE6 SAE7 SAE8 SAE9 SAE10 SAE11 SAE12 SAE13 SAE14 SAE15 VSS control_wire
xwde  WDE   WDE0 WDE1 WDE2 WDE3 WDE4 WDE5 WDE6 WDE7 WDE8 WDE9 WDE10 WDE11 WDE12 WDE13 WDE14 WDE15 VSS control_wire
.ends toksum

* ----------------------------------------------------------------------------
* control_wire  one control line across the 16 columns
* ----------------------------------------------------------------------------
* A 0.4 um Metal2 track, one 2.7 um column pitch a segment: 0.7 ohm at the
* kit's worst 103 mohm/sq, and 0.625 fF, so 10 fF over the 16 columns as
* estimated until the array is drawn.
.subckt control_wire IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 VSS
r0  IN  C0  0.7
c0  C0  VSS 0.625f
r1  C0  C1  0.7
c1  C1  VSS 0.625f
r2  C1  C2  0.7
c2  C2  VSS 0.625f
r3  C2  C3  0.7
c3  C3  VSS 0.625f
r4  C3  C4  0.7
c4  C4  VSS 0.625f
r5  C4  C5  0.7
c5  C5  VSS 0.625f
r6  C5  C6  0.7
c6  C6  VSS 0.625f
r7  C6  C7  0.7
c7  C7  VSS 0.625f
r8  C7  C8  0.7
c8  C8  VSS 0.625f
r9  C8  C9  0.7
c9  C9  VSS 0.625f
r10 C9  C10 0.7
c10 C10 VSS 0.625f
r11 C10 C11 0.7
c11 C11 VSS 0.625f
r12 C11 C12 0.7
c12 C12 VSS 0.625f
r13 C12 C13 0.7
c13 C13 VSS 0.625f
r14 C13 C14 0.7
c14 C14 VSS 0.625f
r15 C14 C15 0.7
c15 C15 VSS 0.625f
.ends control_wire
