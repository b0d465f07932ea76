v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control_timer.sch  self-timed access sequencer and control drivers} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=ACT}
C {ipin.sym} -300 -310 0 0 {name=p2 lab=WER}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=EARLY}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=LATE}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=LAST}
C {ipin.sym} -300 -190 0 0 {name=p6 lab=RWL}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=CLAMP}
C {opin.sym} -300 -130 0 0 {name=p8 lab=RSTB}
C {opin.sym} -300 -100 0 0 {name=p9 lab=WLE}
C {opin.sym} -300 -70 0 0 {name=p10 lab=PCH_B}
C {opin.sym} -300 -40 0 0 {name=p11 lab=ISO_B}
C {opin.sym} -300 -10 0 0 {name=p12 lab=SAE}
C {opin.sym} -300 20 0 0 {name=p13 lab=WDE}
C {iopin.sym} -300 50 0 0 {name=p14 lab=VDDP}
C {iopin.sym} -300 80 0 0 {name=p15 lab=VSS}
T {clamp inverter} -40 0 0 0 0.25 0.25 {}
T {static} -40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=CLAMP}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=CLAMPB}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VDDP}
T {static} -40 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=CLAMP}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=CLAMPB}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VSS}
T {input inverter, as the predecode} 380 0 0 0 0.25 0.25 {}
T {as the predecode} 380 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 120 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l9 lab=ACT}
C {lab_pin.sym} 440 90 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 440 150 0 1 {name=l11 lab=ACTB}
C {lab_pin.sym} 440 120 0 1 {name=l12 lab=VDDP}
T {as the predecode} 380 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 300 0 0 {name=l13 lab=ACT}
C {lab_pin.sym} 440 270 0 1 {name=l14 lab=ACTB}
C {lab_pin.sym} 440 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 300 0 1 {name=l16 lab=VSS}
T {sum gate, as the predecode xor} 800 0 0 0 0.25 0.25 {}
T {as the predecode xor} 800 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l17 lab=ACT}
C {lab_pin.sym} 860 90 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 860 150 0 1 {name=l19 lab=x1_p}
C {lab_pin.sym} 860 120 0 1 {name=l20 lab=VDDP}
T {as the predecode xor} 800 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 300 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 860 270 0 1 {name=l22 lab=VDDP}
C {lab_pin.sym} 860 330 0 1 {name=l23 lab=x1_p}
C {lab_pin.sym} 860 300 0 1 {name=l24 lab=VDDP}
T {as the predecode xor} 800 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 480 0 0 {name=l25 lab=ACTB}
C {lab_pin.sym} 860 450 0 1 {name=l26 lab=x1_p}
C {lab_pin.sym} 860 510 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 860 480 0 1 {name=l28 lab=VDDP}
T {as the predecode xor} 800 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 660 0 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 860 630 0 1 {name=l30 lab=x1_p}
C {lab_pin.sym} 860 690 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 860 660 0 1 {name=l32 lab=VDDP}
T {as the predecode xor} 800 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 840 0 0 {name=l33 lab=ACT}
C {lab_pin.sym} 860 810 0 1 {name=l34 lab=X1}
C {lab_pin.sym} 860 870 0 1 {name=l35 lab=x1_n1}
C {lab_pin.sym} 860 840 0 1 {name=l36 lab=VSS}
T {as the predecode xor} 800 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 860 990 0 1 {name=l38 lab=x1_n1}
C {lab_pin.sym} 860 1050 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 860 1020 0 1 {name=l40 lab=VSS}
T {as the predecode xor} 800 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l41 lab=ACTB}
C {lab_pin.sym} 860 1170 0 1 {name=l42 lab=X1}
C {lab_pin.sym} 860 1230 0 1 {name=l43 lab=x1_n2}
C {lab_pin.sym} 860 1200 0 1 {name=l44 lab=VSS}
T {as the predecode xor} 800 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1380 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1380 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 860 1350 0 1 {name=l46 lab=x1_n2}
C {lab_pin.sym} 860 1410 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 860 1380 0 1 {name=l48 lab=VSS}
T {sum gate complement, as the predecode xnor} 1220 0 0 0 0.25 0.25 {}
T {as the predecode xnor} 1220 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 120 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 120 0 0 {name=l49 lab=ACT}
C {lab_pin.sym} 1280 90 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 1280 150 0 1 {name=l51 lab=x1c_p}
C {lab_pin.sym} 1280 120 0 1 {name=l52 lab=VDDP}
T {as the predecode xnor} 1220 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 300 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 1280 270 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 1280 330 0 1 {name=l55 lab=x1c_p}
C {lab_pin.sym} 1280 300 0 1 {name=l56 lab=VDDP}
T {as the predecode xnor} 1220 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 480 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 480 0 0 {name=l57 lab=ACTB}
C {lab_pin.sym} 1280 450 0 1 {name=l58 lab=x1c_p}
C {lab_pin.sym} 1280 510 0 1 {name=l59 lab=X1B}
C {lab_pin.sym} 1280 480 0 1 {name=l60 lab=VDDP}
T {as the predecode xnor} 1220 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 660 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1280 630 0 1 {name=l62 lab=x1c_p}
C {lab_pin.sym} 1280 690 0 1 {name=l63 lab=X1B}
C {lab_pin.sym} 1280 660 0 1 {name=l64 lab=VDDP}
T {as the predecode xnor} 1220 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 840 0 0 {name=l65 lab=ACT}
C {lab_pin.sym} 1280 810 0 1 {name=l66 lab=X1B}
C {lab_pin.sym} 1280 870 0 1 {name=l67 lab=x1c_n1}
C {lab_pin.sym} 1280 840 0 1 {name=l68 lab=VSS}
T {as the predecode xnor} 1220 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1020 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1020 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} 1280 990 0 1 {name=l70 lab=x1c_n1}
C {lab_pin.sym} 1280 1050 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 1020 0 1 {name=l72 lab=VSS}
T {as the predecode xnor} 1220 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 0 {name=l73 lab=ACTB}
C {lab_pin.sym} 1280 1170 0 1 {name=l74 lab=X1B}
C {lab_pin.sym} 1280 1230 0 1 {name=l75 lab=x1c_n2}
C {lab_pin.sym} 1280 1200 0 1 {name=l76 lab=VSS}
T {as the predecode xnor} 1220 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1380 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1380 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1280 1350 0 1 {name=l78 lab=x1c_n2}
C {lab_pin.sym} 1280 1410 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 1380 0 1 {name=l80 lab=VSS}
T {predecode line load} 1640 0 0 0 0.25 0.25 {}
T {compare inputs on a predecode line} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 120 0 0 {name=l81 lab=X1}
C {lab_pin.sym} 1700 90 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 1700 150 0 1 {name=l83 lab=VDDP}
C {lab_pin.sym} 1700 120 0 1 {name=l84 lab=VDDP}
T {compare inputs on a predecode line} 1640 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 300 0 0 {name=l85 lab=X1}
C {lab_pin.sym} 1700 270 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1700 330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1700 300 0 1 {name=l88 lab=VSS}
T {compare inputs on a predecode line} 1640 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 480 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 480 0 0 {name=l89 lab=X1B}
C {lab_pin.sym} 1700 450 0 1 {name=l90 lab=VDDP}
C {lab_pin.sym} 1700 510 0 1 {name=l91 lab=VDDP}
C {lab_pin.sym} 1700 480 0 1 {name=l92 lab=VDDP}
T {compare inputs on a predecode line} 1640 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 660 0 0 {name=l93 lab=X1B}
C {lab_pin.sym} 1700 630 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1700 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 660 0 1 {name=l96 lab=VSS}
T {compare gate, as the row xnor} 2060 0 0 0 0.25 0.25 {}
T {as the row compare} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 120 0 0 {name=l97 lab=X1}
C {lab_pin.sym} 2120 90 0 1 {name=l98 lab=VDDP}
C {lab_pin.sym} 2120 150 0 1 {name=l99 lab=x2_p}
C {lab_pin.sym} 2120 120 0 1 {name=l100 lab=VDDP}
T {as the row compare} 2060 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2120 270 0 1 {name=l102 lab=VDDP}
C {lab_pin.sym} 2120 330 0 1 {name=l103 lab=x2_p}
C {lab_pin.sym} 2120 300 0 1 {name=l104 lab=VDDP}
T {as the row compare} 2060 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 480 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 480 0 0 {name=l105 lab=X1B}
C {lab_pin.sym} 2120 450 0 1 {name=l106 lab=x2_p}
C {lab_pin.sym} 2120 510 0 1 {name=l107 lab=X2}
C {lab_pin.sym} 2120 480 0 1 {name=l108 lab=VDDP}
T {as the row compare} 2060 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 660 0 0 {name=l109 lab=VDDP}
C {lab_pin.sym} 2120 630 0 1 {name=l110 lab=x2_p}
C {lab_pin.sym} 2120 690 0 1 {name=l111 lab=X2}
C {lab_pin.sym} 2120 660 0 1 {name=l112 lab=VDDP}
T {as the row compare} 2060 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 840 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 840 0 0 {name=l113 lab=X1}
C {lab_pin.sym} 2120 810 0 1 {name=l114 lab=X2}
C {lab_pin.sym} 2120 870 0 1 {name=l115 lab=x2_n1}
C {lab_pin.sym} 2120 840 0 1 {name=l116 lab=VSS}
T {as the row compare} 2060 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1020 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1020 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2120 990 0 1 {name=l118 lab=x2_n1}
C {lab_pin.sym} 2120 1050 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 1020 0 1 {name=l120 lab=VSS}
T {as the row compare} 2060 1120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l121 lab=X1B}
C {lab_pin.sym} 2120 1170 0 1 {name=l122 lab=X2}
C {lab_pin.sym} 2120 1230 0 1 {name=l123 lab=x2_n2}
C {lab_pin.sym} 2120 1200 0 1 {name=l124 lab=VSS}
T {as the row compare} 2060 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1380 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1380 0 0 {name=l125 lab=VDDP}
C {lab_pin.sym} 2120 1350 0 1 {name=l126 lab=x2_n2}
C {lab_pin.sym} 2120 1410 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1380 0 1 {name=l128 lab=VSS}
T {compare gate copy for the precharge release} -40 1620 0 0 0.25 0.25 {}
T {as the row compare} -40 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1740 0 0 {name=l129 lab=X1}
C {lab_pin.sym} 20 1710 0 1 {name=l130 lab=VDDP}
C {lab_pin.sym} 20 1770 0 1 {name=l131 lab=x2c_p}
C {lab_pin.sym} 20 1740 0 1 {name=l132 lab=VDDP}
T {as the row compare} -40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1920 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 20 1890 0 1 {name=l134 lab=VDDP}
C {lab_pin.sym} 20 1950 0 1 {name=l135 lab=x2c_p}
C {lab_pin.sym} 20 1920 0 1 {name=l136 lab=VDDP}
T {as the row compare} -40 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l137 lab=X1B}
C {lab_pin.sym} 20 2070 0 1 {name=l138 lab=x2c_p}
C {lab_pin.sym} 20 2130 0 1 {name=l139 lab=X2P}
C {lab_pin.sym} 20 2100 0 1 {name=l140 lab=VDDP}
T {as the row compare} -40 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2280 0 0 {name=l141 lab=VDDP}
C {lab_pin.sym} 20 2250 0 1 {name=l142 lab=x2c_p}
C {lab_pin.sym} 20 2310 0 1 {name=l143 lab=X2P}
C {lab_pin.sym} 20 2280 0 1 {name=l144 lab=VDDP}
T {as the row compare} -40 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2460 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2460 0 0 {name=l145 lab=X1}
C {lab_pin.sym} 20 2430 0 1 {name=l146 lab=X2P}
C {lab_pin.sym} 20 2490 0 1 {name=l147 lab=x2c_n1}
C {lab_pin.sym} 20 2460 0 1 {name=l148 lab=VSS}
T {as the row compare} -40 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 20 2610 0 1 {name=l150 lab=x2c_n1}
C {lab_pin.sym} 20 2670 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 2640 0 1 {name=l152 lab=VSS}
T {as the row compare} -40 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2820 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2820 0 0 {name=l153 lab=X1B}
C {lab_pin.sym} 20 2790 0 1 {name=l154 lab=X2P}
C {lab_pin.sym} 20 2850 0 1 {name=l155 lab=x2c_n2}
C {lab_pin.sym} 20 2820 0 1 {name=l156 lab=VSS}
T {as the row compare} -40 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l157 lab=VDDP}
C {lab_pin.sym} 20 2970 0 1 {name=l158 lab=x2c_n2}
C {lab_pin.sym} 20 3030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l160 lab=VSS}
T {decode replica settled, for the hold terms} 380 1620 0 0 0.25 0.25 {}
T {one gate load on X2} 380 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1740 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1740 0 0 {name=l161 lab=X2}
C {lab_pin.sym} 440 1710 0 1 {name=l162 lab=VDDP}
C {lab_pin.sym} 440 1770 0 1 {name=l163 lab=X2B}
C {lab_pin.sym} 440 1740 0 1 {name=l164 lab=VDDP}
T {one gate load on X2} 380 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1920 0 0 {name=l165 lab=X2}
C {lab_pin.sym} 440 1890 0 1 {name=l166 lab=X2B}
C {lab_pin.sym} 440 1950 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 440 1920 0 1 {name=l168 lab=VSS}
T {hold terms and precharge} 380 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 2100 0 0 {name=l169 lab=X2B}
C {lab_pin.sym} 440 2070 0 1 {name=l170 lab=VDDP}
C {lab_pin.sym} 440 2130 0 1 {name=l171 lab=READY}
C {lab_pin.sym} 440 2100 0 1 {name=l172 lab=VDDP}
T {hold terms and precharge} 380 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2280 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 2280 0 0 {name=l173 lab=X2B}
C {lab_pin.sym} 440 2250 0 1 {name=l174 lab=READY}
C {lab_pin.sym} 440 2310 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 440 2280 0 1 {name=l176 lab=VSS}
T {enable gate, as the row match} 800 1620 0 0 0.25 0.25 {}
T {as the row match gate} 800 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1740 0 0 {name=M45 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1740 0 0 {name=l177 lab=RM}
C {lab_pin.sym} 860 1710 0 1 {name=l178 lab=VDDP}
C {lab_pin.sym} 860 1770 0 1 {name=l179 lab=WLEB}
C {lab_pin.sym} 860 1740 0 1 {name=l180 lab=VDDP}
T {as the row match gate} 800 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1920 0 0 {name=M46 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 0 {name=l181 lab=STOPB}
C {lab_pin.sym} 860 1890 0 1 {name=l182 lab=VDDP}
C {lab_pin.sym} 860 1950 0 1 {name=l183 lab=WLEB}
C {lab_pin.sym} 860 1920 0 1 {name=l184 lab=VDDP}
T {as the row match gate} 800 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2100 0 0 {name=M47 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2100 0 0 {name=l185 lab=CLAMPB}
C {lab_pin.sym} 860 2070 0 1 {name=l186 lab=VDDP}
C {lab_pin.sym} 860 2130 0 1 {name=l187 lab=WLEB}
C {lab_pin.sym} 860 2100 0 1 {name=l188 lab=VDDP}
T {as the row match gate} 800 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2280 0 0 {name=M48 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2280 0 0 {name=l189 lab=VDDP}
C {lab_pin.sym} 860 2250 0 1 {name=l190 lab=VDDP}
C {lab_pin.sym} 860 2310 0 1 {name=l191 lab=WLEB}
C {lab_pin.sym} 860 2280 0 1 {name=l192 lab=VDDP}
T {as the row match gate} 800 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2460 0 0 {name=M49 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2460 0 0 {name=l193 lab=VDDP}
C {lab_pin.sym} 860 2430 0 1 {name=l194 lab=VDDP}
C {lab_pin.sym} 860 2490 0 1 {name=l195 lab=WLEB}
C {lab_pin.sym} 860 2460 0 1 {name=l196 lab=VDDP}
T {five in series} 800 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2640 0 0 {name=M50 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2640 0 0 {name=l197 lab=RM}
C {lab_pin.sym} 860 2610 0 1 {name=l198 lab=WLEB}
C {lab_pin.sym} 860 2670 0 1 {name=l199 lab=we_n1}
C {lab_pin.sym} 860 2640 0 1 {name=l200 lab=VSS}
T {five in series} 800 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2820 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2820 0 0 {name=l201 lab=STOPB}
C {lab_pin.sym} 860 2790 0 1 {name=l202 lab=we_n1}
C {lab_pin.sym} 860 2850 0 1 {name=l203 lab=we_n2}
C {lab_pin.sym} 860 2820 0 1 {name=l204 lab=VSS}
T {five in series} 800 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3000 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3000 0 0 {name=l205 lab=CLAMPB}
C {lab_pin.sym} 860 2970 0 1 {name=l206 lab=we_n2}
C {lab_pin.sym} 860 3030 0 1 {name=l207 lab=we_n3}
C {lab_pin.sym} 860 3000 0 1 {name=l208 lab=VSS}
T {five in series} 800 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3180 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3180 0 0 {name=l209 lab=VDDP}
C {lab_pin.sym} 860 3150 0 1 {name=l210 lab=we_n3}
C {lab_pin.sym} 860 3210 0 1 {name=l211 lab=we_n4}
C {lab_pin.sym} 860 3180 0 1 {name=l212 lab=VSS}
T {five in series} 800 3280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3360 0 0 {name=M54 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3360 0 0 {name=l213 lab=VDDP}
C {lab_pin.sym} 860 3330 0 1 {name=l214 lab=we_n4}
C {lab_pin.sym} 860 3390 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 860 3360 0 1 {name=l216 lab=VSS}
T {enable driver} 1220 1620 0 0 0.25 0.25 {}
T {40 fF of row gates and replica} 1220 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1740 0 0 {name=M55 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1740 0 0 {name=l217 lab=WLEB}
C {lab_pin.sym} 1280 1710 0 1 {name=l218 lab=VDDP}
C {lab_pin.sym} 1280 1770 0 1 {name=l219 lab=WLE}
C {lab_pin.sym} 1280 1740 0 1 {name=l220 lab=VDDP}
T {40 fF of row gates and replica} 1220 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1920 0 0 {name=M56 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1920 0 0 {name=l221 lab=WLEB}
C {lab_pin.sym} 1280 1890 0 1 {name=l222 lab=WLE}
C {lab_pin.sym} 1280 1950 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1280 1920 0 1 {name=l224 lab=VSS}
T {write pulse extension} 1640 1620 0 0 0.25 0.25 {}
T {delay only} 1640 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1740 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1740 0 0 {name=l225 lab=LAST}
C {lab_pin.sym} 1700 1710 0 1 {name=l226 lab=VDDP}
C {lab_pin.sym} 1700 1770 0 1 {name=l227 lab=LD1}
C {lab_pin.sym} 1700 1740 0 1 {name=l228 lab=VDDP}
T {delay only} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1920 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1920 0 0 {name=l229 lab=LAST}
C {lab_pin.sym} 1700 1890 0 1 {name=l230 lab=LD1}
C {lab_pin.sym} 1700 1950 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1700 1920 0 1 {name=l232 lab=VSS}
T {delay only} 2060 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1740 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1740 0 0 {name=l233 lab=LD1}
C {lab_pin.sym} 2120 1710 0 1 {name=l234 lab=VDDP}
C {lab_pin.sym} 2120 1770 0 1 {name=l235 lab=LASTD}
C {lab_pin.sym} 2120 1740 0 1 {name=l236 lab=VDDP}
T {delay only} 2060 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1920 0 0 {name=l237 lab=LD1}
C {lab_pin.sym} 2120 1890 0 1 {name=l238 lab=LASTD}
C {lab_pin.sym} 2120 1950 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2120 1920 0 1 {name=l240 lab=VSS}
T {stop latch, held while the decode replica is high} -40 3600 0 0 0.25 0.25 {}
T {three in series} -40 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3720 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3720 0 0 {name=l241 lab=STOP}
C {lab_pin.sym} 20 3690 0 1 {name=l242 lab=VDDP}
C {lab_pin.sym} 20 3750 0 1 {name=l243 lab=sp_p1}
C {lab_pin.sym} 20 3720 0 1 {name=l244 lab=VDDP}
T {three in series} -40 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3900 0 0 {name=l245 lab=READY}
C {lab_pin.sym} 20 3870 0 1 {name=l246 lab=VDDP}
C {lab_pin.sym} 20 3930 0 1 {name=l247 lab=sp_p1}
C {lab_pin.sym} 20 3900 0 1 {name=l248 lab=VDDP}
T {three in series} -40 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4080 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4080 0 0 {name=l249 lab=LASTD}
C {lab_pin.sym} 20 4050 0 1 {name=l250 lab=sp_p1}
C {lab_pin.sym} 20 4110 0 1 {name=l251 lab=sp_p2}
C {lab_pin.sym} 20 4080 0 1 {name=l252 lab=VDDP}
T {three in series} -40 4180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4260 0 0 {name=M64 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4260 0 0 {name=l253 lab=WER}
C {lab_pin.sym} 20 4230 0 1 {name=l254 lab=sp_p1}
C {lab_pin.sym} 20 4290 0 1 {name=l255 lab=sp_p2}
C {lab_pin.sym} 20 4260 0 1 {name=l256 lab=VDDP}
T {three in series} -40 4360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4440 0 0 {name=M65 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4440 0 0 {name=l257 lab=SAE}
C {lab_pin.sym} 20 4410 0 1 {name=l258 lab=sp_p2}
C {lab_pin.sym} 20 4470 0 1 {name=l259 lab=STOPB}
C {lab_pin.sym} 20 4440 0 1 {name=l260 lab=VDDP}
T {ends the word line} -40 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4620 0 0 {name=M66 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4620 0 0 {name=l261 lab=STOP}
C {lab_pin.sym} 20 4590 0 1 {name=l262 lab=STOPB}
C {lab_pin.sym} 20 4650 0 1 {name=l263 lab=sp_n1}
C {lab_pin.sym} 20 4620 0 1 {name=l264 lab=VSS}
T {ends the word line} -40 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4800 0 0 {name=l265 lab=READY}
C {lab_pin.sym} 20 4770 0 1 {name=l266 lab=sp_n1}
C {lab_pin.sym} 20 4830 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 20 4800 0 1 {name=l268 lab=VSS}
T {ends the word line} -40 4900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4980 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4980 0 0 {name=l269 lab=LASTD}
C {lab_pin.sym} 20 4950 0 1 {name=l270 lab=STOPB}
C {lab_pin.sym} 20 5010 0 1 {name=l271 lab=sp_n2}
C {lab_pin.sym} 20 4980 0 1 {name=l272 lab=VSS}
T {ends the word line} -40 5080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5160 0 0 {name=M69 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5160 0 0 {name=l273 lab=WER}
C {lab_pin.sym} 20 5130 0 1 {name=l274 lab=sp_n2}
C {lab_pin.sym} 20 5190 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 20 5160 0 1 {name=l276 lab=VSS}
T {ends the word line} -40 5260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5340 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5340 0 0 {name=l277 lab=SAE}
C {lab_pin.sym} 20 5310 0 1 {name=l278 lab=STOPB}
C {lab_pin.sym} 20 5370 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 20 5340 0 1 {name=l280 lab=VSS}
T {latch feedback and reset} -40 5440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5520 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5520 0 0 {name=l281 lab=STOPB}
C {lab_pin.sym} 20 5490 0 1 {name=l282 lab=VDDP}
C {lab_pin.sym} 20 5550 0 1 {name=l283 lab=STOP}
C {lab_pin.sym} 20 5520 0 1 {name=l284 lab=VDDP}
T {latch feedback and reset} -40 5620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5700 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5700 0 0 {name=l285 lab=STOPB}
C {lab_pin.sym} 20 5670 0 1 {name=l286 lab=STOP}
C {lab_pin.sym} 20 5730 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 20 5700 0 1 {name=l288 lab=VSS}
T {access flip-flop reset} 380 3600 0 0 0.25 0.25 {}
T {series pair} 380 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3720 0 0 {name=M73 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3720 0 0 {name=l289 lab=STOP}
C {lab_pin.sym} 440 3690 0 1 {name=l290 lab=VDDP}
C {lab_pin.sym} 440 3750 0 1 {name=l291 lab=rstb_p1}
C {lab_pin.sym} 440 3720 0 1 {name=l292 lab=VDDP}
T {series pair} 380 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3900 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 3900 0 0 {name=l293 lab=CLAMP}
C {lab_pin.sym} 440 3870 0 1 {name=l294 lab=rstb_p1}
C {lab_pin.sym} 440 3930 0 1 {name=l295 lab=RSTB}
C {lab_pin.sym} 440 3900 0 1 {name=l296 lab=VDDP}
T {one gate load} 380 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4080 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 4080 0 0 {name=l297 lab=STOP}
C {lab_pin.sym} 440 4050 0 1 {name=l298 lab=RSTB}
C {lab_pin.sym} 440 4110 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 440 4080 0 1 {name=l300 lab=VSS}
T {one gate load} 380 4180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4260 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 4260 0 0 {name=l301 lab=CLAMP}
C {lab_pin.sym} 440 4230 0 1 {name=l302 lab=RSTB}
C {lab_pin.sym} 440 4290 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 440 4260 0 1 {name=l304 lab=VSS}
T {replica word line copy} 800 3600 0 0 0.25 0.25 {}
T {one small gate on RWL} 800 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3720 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3720 0 0 {name=l305 lab=RWL}
C {lab_pin.sym} 860 3690 0 1 {name=l306 lab=VDDP}
C {lab_pin.sym} 860 3750 0 1 {name=l307 lab=RWLN}
C {lab_pin.sym} 860 3720 0 1 {name=l308 lab=VDDP}
T {one small gate on RWL} 800 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3900 0 0 {name=M78 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3900 0 0 {name=l309 lab=RWL}
C {lab_pin.sym} 860 3870 0 1 {name=l310 lab=RWLN}
C {lab_pin.sym} 860 3930 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 860 3900 0 1 {name=l312 lab=VSS}
T {ends SAE and the isolation} 800 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4080 0 0 {name=M79 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4080 0 0 {name=l313 lab=RWLN}
C {lab_pin.sym} 860 4050 0 1 {name=l314 lab=VDDP}
C {lab_pin.sym} 860 4110 0 1 {name=l315 lab=RWLD}
C {lab_pin.sym} 860 4080 0 1 {name=l316 lab=VDDP}
T {ends SAE and the isolation} 800 4180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4260 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4260 0 0 {name=l317 lab=RWLN}
C {lab_pin.sym} 860 4230 0 1 {name=l318 lab=RWLD}
C {lab_pin.sym} 860 4290 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 860 4260 0 1 {name=l320 lab=VSS}
T {sense enable gate, ends when RWL falls} 1220 3600 0 0 0.25 0.25 {}
T {ends SAE} 1220 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3720 0 0 {name=M81 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3720 0 0 {name=l321 lab=RWLD}
C {lab_pin.sym} 1280 3690 0 1 {name=l322 lab=VDDP}
C {lab_pin.sym} 1280 3750 0 1 {name=l323 lab=SAEB}
C {lab_pin.sym} 1280 3720 0 1 {name=l324 lab=VDDP}
T {series, return only} 1220 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3900 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 3900 0 0 {name=l325 lab=EARLY}
C {lab_pin.sym} 1280 3870 0 1 {name=l326 lab=VDDP}
C {lab_pin.sym} 1280 3930 0 1 {name=l327 lab=se_p}
C {lab_pin.sym} 1280 3900 0 1 {name=l328 lab=VDDP}
T {series, return only} 1220 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4080 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 4080 0 0 {name=l329 lab=LATE}
C {lab_pin.sym} 1280 4050 0 1 {name=l330 lab=se_p}
C {lab_pin.sym} 1280 4110 0 1 {name=l331 lab=SAEB}
C {lab_pin.sym} 1280 4080 0 1 {name=l332 lab=VDDP}
T {fast path, series pair} 1220 4180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4260 0 0 {name=M84 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4260 0 0 {name=l333 lab=RWLD}
C {lab_pin.sym} 1280 4230 0 1 {name=l334 lab=SAEB}
C {lab_pin.sym} 1280 4290 0 1 {name=l335 lab=se_n}
C {lab_pin.sym} 1280 4260 0 1 {name=l336 lab=VSS}
T {fast path, series pair} 1220 4360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4440 0 0 {name=M85 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4440 0 0 {name=l337 lab=EARLY}
C {lab_pin.sym} 1280 4410 0 1 {name=l338 lab=se_n}
C {lab_pin.sym} 1280 4470 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1280 4440 0 1 {name=l340 lab=VSS}
T {fast path, series pair} 1220 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4620 0 0 {name=M86 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 4620 0 0 {name=l341 lab=LATE}
C {lab_pin.sym} 1280 4590 0 1 {name=l342 lab=se_n}
C {lab_pin.sym} 1280 4650 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 1280 4620 0 1 {name=l344 lab=VSS}
T {sense enable driver} 1640 3600 0 0 0.25 0.25 {}
T {80 fF of sense amplifiers} 1640 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3720 0 0 {name=M87 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3720 0 0 {name=l345 lab=SAEB}
C {lab_pin.sym} 1700 3690 0 1 {name=l346 lab=VDDP}
C {lab_pin.sym} 1700 3750 0 1 {name=l347 lab=SAE}
C {lab_pin.sym} 1700 3720 0 1 {name=l348 lab=VDDP}
T {80 fF of sense amplifiers} 1640 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3900 0 0 {name=M88 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3900 0 0 {name=l349 lab=SAEB}
C {lab_pin.sym} 1700 3870 0 1 {name=l350 lab=SAE}
C {lab_pin.sym} 1700 3930 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 1700 3900 0 1 {name=l352 lab=VSS}
T {write enable gate} 2060 3600 0 0 0.25 0.25 {}
T {drives the WDE driver} 2060 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3720 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3720 0 0 {name=l353 lab=WLE}
C {lab_pin.sym} 2120 3690 0 1 {name=l354 lab=VDDP}
C {lab_pin.sym} 2120 3750 0 1 {name=l355 lab=WDEB}
C {lab_pin.sym} 2120 3720 0 1 {name=l356 lab=VDDP}
T {drives the WDE driver} 2060 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3900 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3900 0 0 {name=l357 lab=WER}
C {lab_pin.sym} 2120 3870 0 1 {name=l358 lab=VDDP}
C {lab_pin.sym} 2120 3930 0 1 {name=l359 lab=WDEB}
C {lab_pin.sym} 2120 3900 0 1 {name=l360 lab=VDDP}
T {series pair} 2060 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4080 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 4080 0 0 {name=l361 lab=WLE}
C {lab_pin.sym} 2120 4050 0 1 {name=l362 lab=WDEB}
C {lab_pin.sym} 2120 4110 0 1 {name=l363 lab=wdeb_n1}
C {lab_pin.sym} 2120 4080 0 1 {name=l364 lab=VSS}
T {series pair} 2060 4180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4260 0 0 {name=M92 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 4260 0 0 {name=l365 lab=WER}
C {lab_pin.sym} 2120 4230 0 1 {name=l366 lab=wdeb_n1}
C {lab_pin.sym} 2120 4290 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2120 4260 0 1 {name=l368 lab=VSS}
T {write enable driver} -40 5940 0 0 0.25 0.25 {}
T {48 fF of write drivers} -40 5980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6060 0 0 {name=M93 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 6060 0 0 {name=l369 lab=WDEB}
C {lab_pin.sym} 20 6030 0 1 {name=l370 lab=VDDP}
C {lab_pin.sym} 20 6090 0 1 {name=l371 lab=WDE}
C {lab_pin.sym} 20 6060 0 1 {name=l372 lab=VDDP}
T {48 fF of write drivers} -40 6160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6240 0 0 {name=M94 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 6240 0 0 {name=l373 lab=WDEB}
C {lab_pin.sym} 20 6210 0 1 {name=l374 lab=WDE}
C {lab_pin.sym} 20 6270 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 20 6240 0 1 {name=l376 lab=VSS}
T {precharge off from the decode replica until it and SAE have fallen} 380 5940 0 0 0.25 0.25 {}
T {series, return only} 380 5980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 6060 0 0 {name=M95 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 6060 0 0 {name=l377 lab=X2P}
C {lab_pin.sym} 440 6030 0 1 {name=l378 lab=VDDP}
C {lab_pin.sym} 440 6090 0 1 {name=l379 lab=pchn_p1}
C {lab_pin.sym} 440 6060 0 1 {name=l380 lab=VDDP}
T {series, return only} 380 6160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 6240 0 0 {name=M96 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 6240 0 0 {name=l381 lab=READY}
C {lab_pin.sym} 440 6210 0 1 {name=l382 lab=pchn_p1}
C {lab_pin.sym} 440 6270 0 1 {name=l383 lab=pchn_p2}
C {lab_pin.sym} 440 6240 0 1 {name=l384 lab=VDDP}
T {series, return only} 380 6340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 6420 0 0 {name=M97 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 6420 0 0 {name=l385 lab=SAE}
C {lab_pin.sym} 440 6390 0 1 {name=l386 lab=pchn_p2}
C {lab_pin.sym} 440 6450 0 1 {name=l387 lab=PCHN}
C {lab_pin.sym} 440 6420 0 1 {name=l388 lab=VDDP}
T {one device on the fast path} 380 6520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 6600 0 0 {name=M98 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 6600 0 0 {name=l389 lab=X2P}
C {lab_pin.sym} 440 6570 0 1 {name=l390 lab=PCHN}
C {lab_pin.sym} 440 6630 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 440 6600 0 1 {name=l392 lab=VSS}
T {one device on the fast path} 380 6700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 6780 0 0 {name=M99 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 6780 0 0 {name=l393 lab=READY}
C {lab_pin.sym} 440 6750 0 1 {name=l394 lab=PCHN}
C {lab_pin.sym} 440 6810 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 440 6780 0 1 {name=l396 lab=VSS}
T {one device on the fast path} 380 6880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 6960 0 0 {name=M100 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 6960 0 0 {name=l397 lab=SAE}
C {lab_pin.sym} 440 6930 0 1 {name=l398 lab=PCHN}
C {lab_pin.sym} 440 6990 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 440 6960 0 1 {name=l400 lab=VSS}
T {precharge driver} 800 5940 0 0 0.25 0.25 {}
T {128 fF of precharge gates} 800 5980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 6060 0 0 {name=M101 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 6060 0 0 {name=l401 lab=PCHN}
C {lab_pin.sym} 860 6030 0 1 {name=l402 lab=VDDP}
C {lab_pin.sym} 860 6090 0 1 {name=l403 lab=PCH_B}
C {lab_pin.sym} 860 6060 0 1 {name=l404 lab=VDDP}
T {128 fF of precharge gates} 800 6160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 6240 0 0 {name=M102 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 6240 0 0 {name=l405 lab=PCHN}
C {lab_pin.sym} 860 6210 0 1 {name=l406 lab=PCH_B}
C {lab_pin.sym} 860 6270 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 860 6240 0 1 {name=l408 lab=VSS}
T {write busy, low from ACT until the decode replica falls} 1220 5940 0 0 0.25 0.25 {}
T {static during an access} 1220 5980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 6060 0 0 {name=M103 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6060 0 0 {name=l409 lab=WER}
C {lab_pin.sym} 1280 6030 0 1 {name=l410 lab=VDDP}
C {lab_pin.sym} 1280 6090 0 1 {name=l411 lab=WBN}
C {lab_pin.sym} 1280 6060 0 1 {name=l412 lab=VDDP}
T {series pair} 1220 6160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 6240 0 0 {name=M104 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6240 0 0 {name=l413 lab=ACT}
C {lab_pin.sym} 1280 6210 0 1 {name=l414 lab=VDDP}
C {lab_pin.sym} 1280 6270 0 1 {name=l415 lab=wb_p}
C {lab_pin.sym} 1280 6240 0 1 {name=l416 lab=VDDP}
T {series pair} 1220 6340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 6420 0 0 {name=M105 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 6420 0 0 {name=l417 lab=READY}
C {lab_pin.sym} 1280 6390 0 1 {name=l418 lab=wb_p}
C {lab_pin.sym} 1280 6450 0 1 {name=l419 lab=WBN}
C {lab_pin.sym} 1280 6420 0 1 {name=l420 lab=VDDP}
T {series pair} 1220 6520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 6600 0 0 {name=M106 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 6600 0 0 {name=l421 lab=WER}
C {lab_pin.sym} 1280 6570 0 1 {name=l422 lab=WBN}
C {lab_pin.sym} 1280 6630 0 1 {name=l423 lab=wb_n}
C {lab_pin.sym} 1280 6600 0 1 {name=l424 lab=VSS}
T {series pair} 1220 6700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 6780 0 0 {name=M107 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 6780 0 0 {name=l425 lab=ACT}
C {lab_pin.sym} 1280 6750 0 1 {name=l426 lab=wb_n}
C {lab_pin.sym} 1280 6810 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 1280 6780 0 1 {name=l428 lab=VSS}
T {series pair} 1220 6880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 6960 0 0 {name=M108 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 6960 0 0 {name=l429 lab=READY}
C {lab_pin.sym} 1280 6930 0 1 {name=l430 lab=wb_n}
C {lab_pin.sym} 1280 6990 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 1280 6960 0 1 {name=l432 lab=VSS}
T {not timing critical} 1220 7060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 7140 0 0 {name=M109 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 7140 0 0 {name=l433 lab=WBN}
C {lab_pin.sym} 1280 7110 0 1 {name=l434 lab=VDDP}
C {lab_pin.sym} 1280 7170 0 1 {name=l435 lab=WB}
C {lab_pin.sym} 1280 7140 0 1 {name=l436 lab=VDDP}
T {not timing critical} 1220 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 7320 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 7320 0 0 {name=l437 lab=WBN}
C {lab_pin.sym} 1280 7290 0 1 {name=l438 lab=WB}
C {lab_pin.sym} 1280 7350 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 1280 7320 0 1 {name=l440 lab=VSS}
T {isolation off from a firing tap until SAE falls, and in a write} 1640 5940 0 0 0.25 0.25 {}
T {series, return only} 1640 5980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6060 0 0 {name=M111 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 6060 0 0 {name=l441 lab=RWLD}
C {lab_pin.sym} 1700 6030 0 1 {name=l442 lab=VDDP}
C {lab_pin.sym} 1700 6090 0 1 {name=l443 lab=io_p1}
C {lab_pin.sym} 1700 6060 0 1 {name=l444 lab=VDDP}
T {series, return only} 1640 6160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6240 0 0 {name=M112 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 6240 0 0 {name=l445 lab=EARLY}
C {lab_pin.sym} 1700 6210 0 1 {name=l446 lab=VDDP}
C {lab_pin.sym} 1700 6270 0 1 {name=l447 lab=io_p0}
C {lab_pin.sym} 1700 6240 0 1 {name=l448 lab=VDDP}
T {series, return only} 1640 6340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6420 0 0 {name=M113 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 6420 0 0 {name=l449 lab=LATE}
C {lab_pin.sym} 1700 6390 0 1 {name=l450 lab=io_p0}
C {lab_pin.sym} 1700 6450 0 1 {name=l451 lab=io_p1}
C {lab_pin.sym} 1700 6420 0 1 {name=l452 lab=VDDP}
T {series, return only} 1640 6520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6600 0 0 {name=M114 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 6600 0 0 {name=l453 lab=SAE}
C {lab_pin.sym} 1700 6570 0 1 {name=l454 lab=io_p1}
C {lab_pin.sym} 1700 6630 0 1 {name=l455 lab=io_p2}
C {lab_pin.sym} 1700 6600 0 1 {name=l456 lab=VDDP}
T {series, return only} 1640 6700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6780 0 0 {name=M115 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 6780 0 0 {name=l457 lab=WB}
C {lab_pin.sym} 1700 6750 0 1 {name=l458 lab=io_p2}
C {lab_pin.sym} 1700 6810 0 1 {name=l459 lab=ISON}
C {lab_pin.sym} 1700 6780 0 1 {name=l460 lab=VDDP}
T {fast path, series pair} 1640 6880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 6960 0 0 {name=M116 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 6960 0 0 {name=l461 lab=RWLD}
C {lab_pin.sym} 1700 6930 0 1 {name=l462 lab=ISON}
C {lab_pin.sym} 1700 6990 0 1 {name=l463 lab=io_n}
C {lab_pin.sym} 1700 6960 0 1 {name=l464 lab=VSS}
T {fast path, series pair} 1640 7060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 7140 0 0 {name=M117 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 7140 0 0 {name=l465 lab=EARLY}
C {lab_pin.sym} 1700 7110 0 1 {name=l466 lab=io_n}
C {lab_pin.sym} 1700 7170 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 1700 7140 0 1 {name=l468 lab=VSS}
T {fast path, series pair} 1640 7240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 7320 0 0 {name=M118 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 7320 0 0 {name=l469 lab=LATE}
C {lab_pin.sym} 1700 7290 0 1 {name=l470 lab=io_n}
C {lab_pin.sym} 1700 7350 0 1 {name=l471 lab=VSS}
C {lab_pin.sym} 1700 7320 0 1 {name=l472 lab=VSS}
T {holds until SAE falls} 1640 7420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 7500 0 0 {name=M119 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 7500 0 0 {name=l473 lab=SAE}
C {lab_pin.sym} 1700 7470 0 1 {name=l474 lab=ISON}
C {lab_pin.sym} 1700 7530 0 1 {name=l475 lab=VSS}
C {lab_pin.sym} 1700 7500 0 1 {name=l476 lab=VSS}
T {not timing critical} 1640 7600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 7680 0 0 {name=M120 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 7680 0 0 {name=l477 lab=WB}
C {lab_pin.sym} 1700 7650 0 1 {name=l478 lab=ISON}
C {lab_pin.sym} 1700 7710 0 1 {name=l479 lab=VSS}
C {lab_pin.sym} 1700 7680 0 1 {name=l480 lab=VSS}
T {isolation driver} 2060 5940 0 0 0.25 0.25 {}
T {80 fF of isolation gates} 2060 5980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 6060 0 0 {name=M121 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 6060 0 0 {name=l481 lab=ISON}
C {lab_pin.sym} 2120 6030 0 1 {name=l482 lab=VDDP}
C {lab_pin.sym} 2120 6090 0 1 {name=l483 lab=ISO_B}
C {lab_pin.sym} 2120 6060 0 1 {name=l484 lab=VDDP}
T {80 fF of isolation gates} 2060 6160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 6240 0 0 {name=M122 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 6240 0 0 {name=l485 lab=ISON}
C {lab_pin.sym} 2120 6210 0 1 {name=l486 lab=ISO_B}
C {lab_pin.sym} 2120 6270 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 2120 6240 0 1 {name=l488 lab=VSS}
T {row AND replica} 3000 0 0 0 0.25 0.25 {}
T {a NAND2 and NOR3 sized as in row_match, so that WLE waits for the slowest} 3000 20 0 0 0.15 0.15 {}
T {match of the rows, the three-high pull-up of MATCH} 3000 40 0 0 0.15 0.15 {}
T {as the row NAND2} 3000 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 180 0 0 {name=M201 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 180 0 0 {name=lM201g lab=X2}
C {lab_pin.sym} 3060 150 0 1 {name=lM201s lab=VDDP}
C {lab_pin.sym} 3060 210 0 1 {name=lM201d lab=RB}
C {lab_pin.sym} 3060 180 0 1 {name=lM201b lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 180 0 0 {name=M202 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 180 0 0 {name=lM202g lab=VDDP}
C {lab_pin.sym} 3260 150 0 1 {name=lM202s lab=VDDP}
C {lab_pin.sym} 3260 210 0 1 {name=lM202d lab=RB}
C {lab_pin.sym} 3260 180 0 1 {name=lM202b lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 360 0 0 {name=M203 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 360 0 0 {name=lM203g lab=X2}
C {lab_pin.sym} 3060 330 0 1 {name=lM203d lab=RB}
C {lab_pin.sym} 3060 390 0 1 {name=lM203s lab=rb_stack}
C {lab_pin.sym} 3060 360 0 1 {name=lM203b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 360 0 0 {name=M204 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 360 0 0 {name=lM204g lab=VDDP}
C {lab_pin.sym} 3260 330 0 1 {name=lM204d lab=rb_stack}
C {lab_pin.sym} 3260 390 0 1 {name=lM204s lab=VSS}
C {lab_pin.sym} 3260 360 0 1 {name=lM204b lab=VSS}
T {as the row NOR3, CLAMP input tied off} 3000 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 560 0 0 {name=M205 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 560 0 0 {name=lM205g lab=VSS}
C {lab_pin.sym} 3060 530 0 1 {name=lM205s lab=VDDP}
C {lab_pin.sym} 3060 590 0 1 {name=lM205d lab=rm_stack_1}
C {lab_pin.sym} 3060 560 0 1 {name=lM205b lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 560 0 0 {name=M206 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 560 0 0 {name=lM206g lab=RB}
C {lab_pin.sym} 3260 530 0 1 {name=lM206s lab=rm_stack_1}
C {lab_pin.sym} 3260 590 0 1 {name=lM206d lab=rm_stack_2}
C {lab_pin.sym} 3260 560 0 1 {name=lM206b lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 560 0 0 {name=M207 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 560 0 0 {name=lM207g lab=RB}
C {lab_pin.sym} 3460 530 0 1 {name=lM207s lab=rm_stack_2}
C {lab_pin.sym} 3460 590 0 1 {name=lM207d lab=RM}
C {lab_pin.sym} 3460 560 0 1 {name=lM207b lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 740 0 0 {name=M208 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 740 0 0 {name=lM208g lab=RB}
C {lab_pin.sym} 3060 710 0 1 {name=lM208d lab=RM}
C {lab_pin.sym} 3060 770 0 1 {name=lM208s lab=VSS}
C {lab_pin.sym} 3060 740 0 1 {name=lM208b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 740 0 0 {name=M209 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 740 0 0 {name=lM209g lab=RB}
C {lab_pin.sym} 3260 710 0 1 {name=lM209d lab=RM}
C {lab_pin.sym} 3260 770 0 1 {name=lM209s lab=VSS}
C {lab_pin.sym} 3260 740 0 1 {name=lM209b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 740 0 0 {name=M210 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 740 0 0 {name=lM210g lab=VSS}
C {lab_pin.sym} 3460 710 0 1 {name=lM210d lab=RM}
C {lab_pin.sym} 3460 770 0 1 {name=lM210s lab=VSS}
C {lab_pin.sym} 3460 740 0 1 {name=lM210b lab=VSS}
