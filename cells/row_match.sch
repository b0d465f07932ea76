v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_match.sch  compares, AND and word-line driver of one row} -500 -560 0 0 0.4 0.4 {}
C {ipin.sym} -500 -480 0 0 {name=p1 lab=M0}
C {ipin.sym} -500 -450 0 0 {name=p2 lab=X1}
C {ipin.sym} -500 -420 0 0 {name=p3 lab=X1B}
C {ipin.sym} -500 -390 0 0 {name=p4 lab=Y1}
C {ipin.sym} -500 -360 0 0 {name=p5 lab=Y1B}
C {ipin.sym} -500 -330 0 0 {name=p6 lab=X2}
C {ipin.sym} -500 -300 0 0 {name=p7 lab=X2B}
C {ipin.sym} -500 -270 0 0 {name=p8 lab=Y2}
C {ipin.sym} -500 -240 0 0 {name=p9 lab=Y2B}
C {ipin.sym} -500 -210 0 0 {name=p10 lab=X3}
C {ipin.sym} -500 -180 0 0 {name=p11 lab=X3B}
C {ipin.sym} -500 -150 0 0 {name=p12 lab=Y3}
C {ipin.sym} -500 -120 0 0 {name=p13 lab=Y3B}
C {ipin.sym} -500 -90 0 0 {name=p14 lab=WLE}
C {ipin.sym} -500 -60 0 0 {name=p15 lab=CLAMP}
C {opin.sym} -500 -30 0 0 {name=p16 lab=WL}
C {iopin.sym} -500 0 0 0 {name=p17 lab=VDDP}
C {iopin.sym} -500 30 0 0 {name=p18 lab=VSS}
T {CLAMP is on VDD and may be high while VDDP is low or rising.
It forces MATCH low, so the driver never fights the clamp
device, and the clamp alone holds WL while VDDP is collapsed.} -500 80 0 0 0.15 0.15 {}

T {EQ1 = X1 xnor Y1} -60 -400 0 0 0.25 0.25 {}
T {transmission gates, X1 passes Y1 and X1B passes Y1B} -60 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=X1B}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=Y1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=EQ1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=X1}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=Y1B}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=EQ1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=Y1}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=EQ1}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=X1B}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=Y1B}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=EQ1}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {small, so that the 16 rows load
each predecode line lightly} 40 140 0 0 0.15 0.15 {}

T {EQ2 = X2 xnor Y2} 240 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=X2B}
C {lab_pin.sym} 320 -330 0 1 {name=l18 lab=Y2}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=EQ2}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M6 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 320 -230 0 1 {name=l22 lab=Y2B}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=EQ2}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M7 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l25 lab=X2}
C {lab_pin.sym} 320 70 0 1 {name=l26 lab=Y2}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=EQ2}
C {lab_pin.sym} 320 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M8 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=X2B}
C {lab_pin.sym} 320 170 0 1 {name=l30 lab=Y2B}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=EQ2}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}

T {EQ3 = X3 xnor Y3} 540 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=X3B}
C {lab_pin.sym} 620 -330 0 1 {name=l34 lab=Y3}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=EQ3}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M10 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l37 lab=X3}
C {lab_pin.sym} 620 -230 0 1 {name=l38 lab=Y3B}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=EQ3}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M11 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l41 lab=X3}
C {lab_pin.sym} 620 70 0 1 {name=l42 lab=Y3}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=EQ3}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=X3B}
C {lab_pin.sym} 620 170 0 1 {name=l46 lab=Y3B}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=EQ3}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=VSS}

T {LOWER_B = nand(EQ1, M0)} 840 -400 0 0 0.25 0.25 {}
T {EQ1 is the later input, so it sits at the output;
0.8 um pMOS, since a late rise here ends a false match} 840 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M13 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l49 lab=EQ1}
C {lab_pin.sym} 920 -330 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 920 -270 0 1 {name=l51 lab=LOWER_B}
C {lab_pin.sym} 920 -300 0 1 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M14 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l53 lab=M0}
C {lab_pin.sym} 920 -230 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 920 -170 0 1 {name=l55 lab=LOWER_B}
C {lab_pin.sym} 920 -200 0 1 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M15 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l57 lab=EQ1}
C {lab_pin.sym} 920 70 0 1 {name=l58 lab=LOWER_B}
C {lab_pin.sym} 920 130 0 1 {name=l59 lab=lower_stack}
C {lab_pin.sym} 920 100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M16 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l61 lab=M0}
C {lab_pin.sym} 920 170 0 1 {name=l62 lab=lower_stack}
C {lab_pin.sym} 920 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l64 lab=VSS}

T {UPPER_B = nand(EQ3, EQ2)} 1140 -400 0 0 0.25 0.25 {}
T {as LOWER_B} 1140 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M17 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l65 lab=EQ3}
C {lab_pin.sym} 1220 -330 0 1 {name=l66 lab=VDDP}
C {lab_pin.sym} 1220 -270 0 1 {name=l67 lab=UPPER_B}
C {lab_pin.sym} 1220 -300 0 1 {name=l68 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M18 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l69 lab=EQ2}
C {lab_pin.sym} 1220 -230 0 1 {name=l70 lab=VDDP}
C {lab_pin.sym} 1220 -170 0 1 {name=l71 lab=UPPER_B}
C {lab_pin.sym} 1220 -200 0 1 {name=l72 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M19 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l73 lab=EQ3}
C {lab_pin.sym} 1220 70 0 1 {name=l74 lab=UPPER_B}
C {lab_pin.sym} 1220 130 0 1 {name=l75 lab=upper_stack}
C {lab_pin.sym} 1220 100 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M20 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l77 lab=EQ2}
C {lab_pin.sym} 1220 170 0 1 {name=l78 lab=upper_stack}
C {lab_pin.sym} 1220 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l80 lab=VSS}

T {MATCH = nor(LOWER_B, UPPER_B, CLAMP)} 1440 -400 0 0 0.25 0.25 {}
T {CLAMP pMOS at the rail, 3 um because it is static;
0.6 um nMOS end a false match quickly} 1440 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M21 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l81 lab=CLAMP}
C {lab_pin.sym} 1520 -330 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 1520 -270 0 1 {name=l83 lab=match_stack_1}
C {lab_pin.sym} 1520 -300 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M22 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l85 lab=UPPER_B}
C {lab_pin.sym} 1520 -230 0 1 {name=l86 lab=match_stack_1}
C {lab_pin.sym} 1520 -170 0 1 {name=l87 lab=match_stack_2}
C {lab_pin.sym} 1520 -200 0 1 {name=l88 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M23 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l89 lab=LOWER_B}
C {lab_pin.sym} 1520 -130 0 1 {name=l90 lab=match_stack_2}
C {lab_pin.sym} 1520 -70 0 1 {name=l91 lab=MATCH}
C {lab_pin.sym} 1520 -100 0 1 {name=l92 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M24 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l93 lab=LOWER_B}
C {lab_pin.sym} 1520 70 0 1 {name=l94 lab=MATCH}
C {lab_pin.sym} 1520 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M25 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l97 lab=UPPER_B}
C {lab_pin.sym} 1520 170 0 1 {name=l98 lab=MATCH}
C {lab_pin.sym} 1520 230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M26 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l101 lab=CLAMP}
C {lab_pin.sym} 1520 270 0 1 {name=l102 lab=MATCH}
C {lab_pin.sym} 1520 330 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l104 lab=VSS}

T {WLB = nand(WLE, MATCH)} 1740 -400 0 0 0.25 0.25 {}
T {wide nMOS for the WLE edge, WLE at the output; 2.4 um pMOS
so the word line ends within 0.1 ns of SAE at ss} 1740 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M27 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l105 lab=WLE}
C {lab_pin.sym} 1820 -330 0 1 {name=l106 lab=VDDP}
C {lab_pin.sym} 1820 -270 0 1 {name=l107 lab=WLB}
C {lab_pin.sym} 1820 -300 0 1 {name=l108 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M28 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l109 lab=MATCH}
C {lab_pin.sym} 1820 -230 0 1 {name=l110 lab=VDDP}
C {lab_pin.sym} 1820 -170 0 1 {name=l111 lab=WLB}
C {lab_pin.sym} 1820 -200 0 1 {name=l112 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M29 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l113 lab=WLE}
C {lab_pin.sym} 1820 70 0 1 {name=l114 lab=WLB}
C {lab_pin.sym} 1820 130 0 1 {name=l115 lab=wlb_stack}
C {lab_pin.sym} 1820 100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M30 l=0.13u w=1.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l117 lab=MATCH}
C {lab_pin.sym} 1820 170 0 1 {name=l118 lab=wlb_stack}
C {lab_pin.sym} 1820 230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l120 lab=VSS}

T {word-line driver} 2040 -400 0 0 0.25 0.25 {}
T {5 um pMOS raises 32 access gates and 6 fF
of wire in about 50 ps (10 to 90%) at tt;
3 um nMOS for a fast word-line end} 2040 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M31 l=0.13u w=5.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l121 lab=WLB}
C {lab_pin.sym} 2120 -330 0 1 {name=l122 lab=VDDP}
C {lab_pin.sym} 2120 -270 0 1 {name=l123 lab=WL}
C {lab_pin.sym} 2120 -300 0 1 {name=l124 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M32 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l125 lab=WLB}
C {lab_pin.sym} 2120 70 0 1 {name=l126 lab=WL}
C {lab_pin.sym} 2120 130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l128 lab=VSS}

T {word-line clamp} 2340 -400 0 0 0.25 0.25 {}
T {only holds WL against leakage, so small
and adding little drain to WL} 2340 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=M33 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l129 lab=CLAMP}
C {lab_pin.sym} 2420 70 0 1 {name=l130 lab=WL}
C {lab_pin.sym} 2420 130 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l132 lab=VSS}
