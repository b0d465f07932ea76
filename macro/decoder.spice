* ----------------------------------------------------------------------------
* decoder.spice  sum-addressed row decoder, 16 rows
* ----------------------------------------------------------------------------

.subckt decoder A0 A1 A2 A3 B0 B1 B2 B3 WLE CLAMP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VSS

* ----------------------------------------------------------------------------
* Predecode, one cell a bit
* ----------------------------------------------------------------------------
* G3, GB3, T3 and TB3 are left open because the carry out of bit 3 is dropped.
xpre0 A0 B0 P0 PB0 G0 GB0 T0 TB0 VDDP VSS sum_predecode
xpre1 A1 B1 P1 PB1 G1 GB1 T1 TB1 VDDP VSS sum_predecode
xpre2 A2 B2 P2 PB2 G2 GB2 T2 TB2 VDDP VSS sum_predecode
xpre3 A3 B3 P3 PB3 G3 GB3 T3 TB3 VDDP VSS sum_predecode

* ----------------------------------------------------------------------------
* Rows
* ----------------------------------------------------------------------------
* Row K takes M0 = P0 where K0 = 1 and PB0 where K0 = 0. Compare i takes
* Xi = P(i) where K(i) = 0 and PB(i) where K(i) = 1, and Yi = T(i-1) where
* K(i-1) = 0 and G(i-1) where K(i-1) = 1, each with its complement beside it.
*      M0  X1  X1B Y1 Y1B X2  X2B Y2 Y2B X3  X3B Y3 Y3B
xrow0  PB0 P1  PB1 T0 TB0 P2  PB2 T1 TB1 P3  PB3 T2 TB2 WLE CLAMP WL0  VDDP VSS row_match
xrow1  P0  P1  PB1 G0 GB0 P2  PB2 T1 TB1 P3  PB3 T2 TB2 WLE CLAMP WL1  VDDP VSS row_match
xrow2  PB0 PB1 P1  T0 TB0 P2  PB2 G1 GB1 P3  PB3 T2 TB2 WLE CLAMP WL2  VDDP VSS row_match
xrow3  P0  PB1 P1  G0 GB0 P2  PB2 G1 GB1 P3  PB3 T2 TB2 WLE CLAMP WL3  VDDP VSS row_match
xrow4  PB0 P1  PB1 T0 TB0 PB2 P2  T1 TB1 P3  PB3 G2 GB2 WLE CLAMP WL4  VDDP VSS row_match
xrow5  P0  P1  PB1 G0 GB0 PB2 P2  T1 TB1 P3  PB3 G2 GB2 WLE CLAMP WL5  VDDP VSS row_match
xrow6  PB0 PB1 P1  T0 TB0 PB2 P2  G1 GB1 P3  PB3 G2 GB2 WLE CLAMP WL6  VDDP VSS row_match
xrow7  P0  PB1 P1  G0 GB0 PB2 P2  G1 GB1 P3  PB3 G2 GB2 WLE CLAMP WL7  VDDP VSS row_match
xrow8  PB0 P1  PB1 T0 TB0 P2  PB2 T1 TB1 PB3 P3  T2 TB2 WLE CLAMP WL8  VDDP VSS row_match
xrow9  P0  P1  PB1 G0 GB0 P2  PB2 T1 TB1 PB3 P3  T2 TB2 WLE CLAMP WL9  VDDP VSS row_match
xrow10 PB0 PB1 P1  T0 TB0 P2  PB2 G1 GB1 PB3 P3  T2 TB2 WLE CLAMP WL10 VDDP VSS row_match
xrow11 P0  PB1 P1  G0 GB0 P2  PB2 G1 GB1 PB3 P3  T2 TB2 WLE CLAMP WL11 VDDP VSS row_match
xrow12 PB0 P1  PB1 T0 TB0 PB2 P2  T1 TB1 PB3 P3  G2 GB2 WLE CLAMP WL12 VDDP VSS row_match
xrow13 P0  P1  PB1 G0 GB0 PB2 P2  T1 TB1 PB3 P3  G2 GB2 WLE CLAMP WL13 VDDP VSS row_match
xrow14 PB0 PB1 P1  T0 TB0 PB2 P2  G1 GB1 PB3 P3  G2 GB2 WLE CLAMP WL14 VDDP VSS row_match
xrow15 P0  PB1 P1  G0 GB0 PB2 P2  G1 GB1 PB3 P3  G2 GB2 WLE CLAMP WL15 VDDP VSS row_match

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
* word lines
cwl0  WL0  VSS 6f
cwl1  WL1  VSS 6f
cwl2  WL2  VSS 6f
cwl3  WL3  VSS 6f
cwl4  WL4  VSS 6f
cwl5  WL5  VSS 6f
cwl6  WL6  VSS 6f
cwl7  WL7  VSS 6f
cwl8  WL8  VSS 6f
cwl9  WL9  VSS 6f
cwl10 WL10 VSS 6f
cwl11 WL11 VSS 6f
cwl12 WL12 VSS 6f
cwl13 WL13 VSS 6f
cwl14 WL14 VSS 6f
cwl15 WL15 VSS 6f

* A predecode line runs past the 16 rows, about as far as a word line runs
* past its 16 cells, since a 6T cell is usually no taller than it is wide.
* Each line therefore takes the word line's 6 fF, row taps included.
cp0   P0   VSS 6f
cp1   P1   VSS 6f
cp2   P2   VSS 6f
cp3   P3   VSS 6f
cpb0  PB0  VSS 6f
cpb1  PB1  VSS 6f
cpb2  PB2  VSS 6f
cpb3  PB3  VSS 6f
cg0   G0   VSS 6f
cg1   G1   VSS 6f
cg2   G2   VSS 6f
cgb0  GB0  VSS 6f
cgb1  GB1  VSS 6f
cgb2  GB2  VSS 6f
ct0   T0   VSS 6f
ct1   T1   VSS 6f
ct2   T2   VSS 6f
ctb0  TB0  VSS 6f
ctb1  TB1  VSS 6f
ctb2  TB2  VSS 6f

.ends decoder
