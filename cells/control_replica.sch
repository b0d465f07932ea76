v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control_replica.sch  replica word line and its row driver} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=WLE}
C {ipin.sym} -300 -310 0 0 {name=p2 lab=CLAMP}
C {opin.sym} -300 -280 0 0 {name=p3 lab=RWL}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=VSS}
T {row gate, match input tied high} -40 -270 0 0 0.25 0.25 {}
T {as the row gate} -40 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=WLE}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=RWLB}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDDP}
T {as the row gate, held off} -40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 30 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=RWLB}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VDDP}
T {as the row gate, WLE at the output} -40 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 210 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 210 0 0 {name=l9 lab=WLE}
C {lab_pin.sym} 20 180 0 1 {name=l10 lab=RWLB}
C {lab_pin.sym} 20 240 0 1 {name=l11 lab=rg_n}
C {lab_pin.sym} 20 210 0 1 {name=l12 lab=VSS}
T {as the row gate, held on} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 20 360 0 1 {name=l14 lab=rg_n}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=VSS}
T {word line driver} 380 -270 0 0 0.25 0.25 {}
T {as the row driver} 380 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -150 0 0 {name=l17 lab=RWLB}
C {lab_pin.sym} 440 -180 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 440 -120 0 1 {name=l19 lab=RWL}
C {lab_pin.sym} 440 -150 0 1 {name=l20 lab=VDDP}
T {as the row driver} 380 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 30 0 0 {name=M6 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l21 lab=RWLB}
C {lab_pin.sym} 440 0 0 1 {name=l22 lab=RWL}
C {lab_pin.sym} 440 60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l24 lab=VSS}
T {word line clamp} 800 -270 0 0 0.25 0.25 {}
T {as the row clamp} 800 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -150 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l25 lab=CLAMP}
C {lab_pin.sym} 860 -180 0 1 {name=l26 lab=RWL}
C {lab_pin.sym} 860 -120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 -150 0 1 {name=l28 lab=VSS}
T {access gates, low side} 1220 -270 0 0 0.25 0.25 {}
T {access gate of a cell storing 0} 1220 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -150 0 0 {name=M8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -150 0 0 {name=l29 lab=RWL}
C {lab_pin.sym} 1280 -180 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1280 -120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 -150 0 1 {name=l32 lab=VSS}
T {access gate of a cell storing 0} 1220 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 30 0 0 {name=M9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 30 0 0 {name=l33 lab=RWL}
C {lab_pin.sym} 1280 0 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 30 0 1 {name=l36 lab=VSS}
T {access gate of a cell storing 0} 1220 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 210 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 210 0 0 {name=l37 lab=RWL}
C {lab_pin.sym} 1280 180 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 240 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 210 0 1 {name=l40 lab=VSS}
T {access gate of a cell storing 0} 1220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 390 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 390 0 0 {name=l41 lab=RWL}
C {lab_pin.sym} 1280 360 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1280 420 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 390 0 1 {name=l44 lab=VSS}
T {access gate of a cell storing 0} 1640 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -150 0 0 {name=M12 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -150 0 0 {name=l45 lab=RWL}
C {lab_pin.sym} 1700 -180 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1700 -120 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1700 -150 0 1 {name=l48 lab=VSS}
T {access gate of a cell storing 0} 1640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 30 0 0 {name=M13 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 30 0 0 {name=l49 lab=RWL}
C {lab_pin.sym} 1700 0 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1700 60 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1700 30 0 1 {name=l52 lab=VSS}
T {access gate of a cell storing 0} 1640 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 210 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 210 0 0 {name=l53 lab=RWL}
C {lab_pin.sym} 1700 180 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1700 240 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1700 210 0 1 {name=l56 lab=VSS}
T {access gate of a cell storing 0} 1640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 390 0 0 {name=M15 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 390 0 0 {name=l57 lab=RWL}
C {lab_pin.sym} 1700 360 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1700 420 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 390 0 1 {name=l60 lab=VSS}
T {access gate of a cell storing 0} 2060 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=M16 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l61 lab=RWL}
C {lab_pin.sym} 2120 -180 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2120 -120 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 -150 0 1 {name=l64 lab=VSS}
T {access gate of a cell storing 0} 2060 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 30 0 0 {name=M17 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 30 0 0 {name=l65 lab=RWL}
C {lab_pin.sym} 2120 0 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 2120 60 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2120 30 0 1 {name=l68 lab=VSS}
T {access gate of a cell storing 0} 2060 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 210 0 0 {name=M18 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 210 0 0 {name=l69 lab=RWL}
C {lab_pin.sym} 2120 180 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2120 240 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 210 0 1 {name=l72 lab=VSS}
T {access gate of a cell storing 0} 2060 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 390 0 0 {name=M19 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 390 0 0 {name=l73 lab=RWL}
C {lab_pin.sym} 2120 360 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2120 420 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 390 0 1 {name=l76 lab=VSS}
T {access gate of a cell storing 0} -40 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M20 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l77 lab=RWL}
C {lab_pin.sym} 20 720 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l80 lab=VSS}
T {access gate of a cell storing 0} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 930 0 0 {name=M21 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 930 0 0 {name=l81 lab=RWL}
C {lab_pin.sym} 20 900 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 930 0 1 {name=l84 lab=VSS}
T {access gate of a cell storing 0} -40 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1110 0 0 {name=M22 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1110 0 0 {name=l85 lab=RWL}
C {lab_pin.sym} 20 1080 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 1140 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1110 0 1 {name=l88 lab=VSS}
T {access gate of a cell storing 0} -40 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1290 0 0 {name=M23 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1290 0 0 {name=l89 lab=RWL}
C {lab_pin.sym} 20 1260 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1290 0 1 {name=l92 lab=VSS}
T {access gates, high side} 380 630 0 0 0.25 0.25 {}
T {access gate of a cell storing 1} 380 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 750 0 0 {name=M24 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l93 lab=RWL}
C {lab_pin.sym} 440 720 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 440 750 0 1 {name=l96 lab=VSS}
T {access gate of a cell storing 1} 380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 930 0 0 {name=M25 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l97 lab=RWL}
C {lab_pin.sym} 440 900 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 440 960 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 440 930 0 1 {name=l100 lab=VSS}
T {access gate of a cell storing 1} 380 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1110 0 0 {name=M26 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l101 lab=RWL}
C {lab_pin.sym} 440 1080 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 440 1140 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 440 1110 0 1 {name=l104 lab=VSS}
T {access gate of a cell storing 1} 380 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1290 0 0 {name=M27 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l105 lab=RWL}
C {lab_pin.sym} 440 1260 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 440 1320 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 440 1290 0 1 {name=l108 lab=VSS}
T {access gate of a cell storing 1} 800 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 750 0 0 {name=M28 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l109 lab=RWL}
C {lab_pin.sym} 860 720 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 860 780 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 860 750 0 1 {name=l112 lab=VSS}
T {access gate of a cell storing 1} 800 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 930 0 0 {name=M29 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l113 lab=RWL}
C {lab_pin.sym} 860 900 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 860 960 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 860 930 0 1 {name=l116 lab=VSS}
T {access gate of a cell storing 1} 800 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1110 0 0 {name=M30 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1110 0 0 {name=l117 lab=RWL}
C {lab_pin.sym} 860 1080 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 860 1140 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 860 1110 0 1 {name=l120 lab=VSS}
T {access gate of a cell storing 1} 800 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1290 0 0 {name=M31 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 0 {name=l121 lab=RWL}
C {lab_pin.sym} 860 1260 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 860 1320 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 860 1290 0 1 {name=l124 lab=VSS}
T {access gate of a cell storing 1} 1220 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 750 0 0 {name=M32 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 750 0 0 {name=l125 lab=RWL}
C {lab_pin.sym} 1280 720 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1280 750 0 1 {name=l128 lab=VSS}
T {access gate of a cell storing 1} 1220 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 930 0 0 {name=M33 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 930 0 0 {name=l129 lab=RWL}
C {lab_pin.sym} 1280 900 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1280 960 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1280 930 0 1 {name=l132 lab=VSS}
T {access gate of a cell storing 1} 1220 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1110 0 0 {name=M34 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1110 0 0 {name=l133 lab=RWL}
C {lab_pin.sym} 1280 1080 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1280 1140 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1280 1110 0 1 {name=l136 lab=VSS}
T {access gate of a cell storing 1} 1220 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1290 0 0 {name=M35 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1290 0 0 {name=l137 lab=RWL}
C {lab_pin.sym} 1280 1260 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1280 1320 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1280 1290 0 1 {name=l140 lab=VSS}
T {access gate of a cell storing 1} 1640 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 750 0 0 {name=M36 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l141 lab=RWL}
C {lab_pin.sym} 1700 720 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1700 780 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1700 750 0 1 {name=l144 lab=VSS}
T {access gate of a cell storing 1} 1640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 930 0 0 {name=M37 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 930 0 0 {name=l145 lab=RWL}
C {lab_pin.sym} 1700 900 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1700 960 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1700 930 0 1 {name=l148 lab=VSS}
T {access gate of a cell storing 1} 1640 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1110 0 0 {name=M38 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1110 0 0 {name=l149 lab=RWL}
C {lab_pin.sym} 1700 1080 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1700 1140 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1700 1110 0 1 {name=l152 lab=VSS}
T {access gate of a cell storing 1} 1640 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1290 0 0 {name=M39 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1290 0 0 {name=l153 lab=RWL}
C {lab_pin.sym} 1700 1260 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1700 1320 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1700 1290 0 1 {name=l156 lab=VSS}
