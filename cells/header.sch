v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header.sch  power header, VDDP discharge and wake clamps} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=VDDP}
C {opin.sym} -300 -280 0 0 {name=p3 lab=CLAMP}
C {opin.sym} -300 -250 0 0 {name=p4 lab=QCLAMP}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=VSS}
T {sleep buffer} -40 -270 0 0 0.25 0.25 {}
T {fans out to four gates} -40 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=SLEEP}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=SB}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {fans out to four gates} -40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l5 lab=SLEEP}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=SB}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {small header gate, on once the discharge is off} 380 -270 0 0 0.25 0.25 {}
T {70 um of header gate} 380 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -150 0 0 {name=l9 lab=SB}
C {lab_pin.sym} 440 -180 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 440 -120 0 1 {name=l11 lab=G1}
C {lab_pin.sym} 440 -150 0 1 {name=l12 lab=VDD}
T {70 um of header gate} 380 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 30 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l13 lab=DISB}
C {lab_pin.sym} 440 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 440 60 0 1 {name=l15 lab=G1}
C {lab_pin.sym} 440 30 0 1 {name=l16 lab=VDD}
T {70 um of header gate} 380 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 210 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l17 lab=SB}
C {lab_pin.sym} 440 180 0 1 {name=l18 lab=G1}
C {lab_pin.sym} 440 240 0 1 {name=l19 lab=g1_n1}
C {lab_pin.sym} 440 210 0 1 {name=l20 lab=VSS}
T {70 um of header gate} 380 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 390 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l21 lab=DISB}
C {lab_pin.sym} 440 360 0 1 {name=l22 lab=g1_n1}
C {lab_pin.sym} 440 420 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 390 0 1 {name=l24 lab=VSS}
T {one gate load} 380 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 570 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l25 lab=G1}
C {lab_pin.sym} 440 540 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 440 600 0 1 {name=l27 lab=G1B}
C {lab_pin.sym} 440 570 0 1 {name=l28 lab=VDD}
T {one gate load} 380 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 750 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l29 lab=G1}
C {lab_pin.sym} 440 720 0 1 {name=l30 lab=G1B}
C {lab_pin.sym} 440 780 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 750 0 1 {name=l32 lab=VSS}
T {VDDP detector, on VDD} 800 -270 0 0 0.25 0.25 {}
T {weak, so it trips near half VDDP} 800 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -150 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 860 -180 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 860 -120 0 1 {name=l35 lab=GOODB}
C {lab_pin.sym} 860 -150 0 1 {name=l36 lab=VDD}
T {strong, so it trips near half VDDP} 800 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 30 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 860 0 0 1 {name=l38 lab=GOODB}
C {lab_pin.sym} 860 60 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 860 30 0 1 {name=l40 lab=VSS}
T {one gate load} 800 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 210 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l41 lab=GOODB}
C {lab_pin.sym} 860 180 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 860 240 0 1 {name=l43 lab=GOOD}
C {lab_pin.sym} 860 210 0 1 {name=l44 lab=VDD}
T {one gate load} 800 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 390 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l45 lab=GOODB}
C {lab_pin.sym} 860 360 0 1 {name=l46 lab=GOOD}
C {lab_pin.sym} 860 420 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 860 390 0 1 {name=l48 lab=VSS}
T {large header gate, on once VDDP is half up} 1220 -270 0 0 0.25 0.25 {}
T {turns the large header off} 1220 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -150 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -150 0 0 {name=l49 lab=G1B}
C {lab_pin.sym} 1280 -180 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1280 -120 0 1 {name=l51 lab=G2}
C {lab_pin.sym} 1280 -150 0 1 {name=l52 lab=VDD}
T {turns the large header off} 1220 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 30 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 30 0 0 {name=l53 lab=GOOD}
C {lab_pin.sym} 1280 0 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1280 60 0 1 {name=l55 lab=G2}
C {lab_pin.sym} 1280 30 0 1 {name=l56 lab=VDD}
T {100 um of header gate} 1220 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 210 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 210 0 0 {name=l57 lab=G1B}
C {lab_pin.sym} 1280 180 0 1 {name=l58 lab=G2}
C {lab_pin.sym} 1280 240 0 1 {name=l59 lab=g2_n1}
C {lab_pin.sym} 1280 210 0 1 {name=l60 lab=VSS}
T {100 um of header gate} 1220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 390 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 390 0 0 {name=l61 lab=GOOD}
C {lab_pin.sym} 1280 360 0 1 {name=l62 lab=g2_n1}
C {lab_pin.sym} 1280 420 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 390 0 1 {name=l64 lab=VSS}
T {one gate load} 1220 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 570 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l65 lab=G2}
C {lab_pin.sym} 1280 540 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1280 600 0 1 {name=l67 lab=G2B}
C {lab_pin.sym} 1280 570 0 1 {name=l68 lab=VDD}
T {one gate load} 1220 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 750 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 750 0 0 {name=l69 lab=G2}
C {lab_pin.sym} 1280 720 0 1 {name=l70 lab=G2B}
C {lab_pin.sym} 1280 780 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1280 750 0 1 {name=l72 lab=VSS}
T {discharge gate, on once both headers are off} 1640 -270 0 0 0.25 0.25 {}
T {three in series} 1640 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -150 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -150 0 0 {name=l73 lab=SB}
C {lab_pin.sym} 1700 -180 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1700 -120 0 1 {name=l75 lab=ds_p1}
C {lab_pin.sym} 1700 -150 0 1 {name=l76 lab=VDD}
T {three in series} 1640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 30 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 30 0 0 {name=l77 lab=G1B}
C {lab_pin.sym} 1700 0 0 1 {name=l78 lab=ds_p1}
C {lab_pin.sym} 1700 60 0 1 {name=l79 lab=ds_p2}
C {lab_pin.sym} 1700 30 0 1 {name=l80 lab=VDD}
T {three in series} 1640 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 210 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 210 0 0 {name=l81 lab=G2B}
C {lab_pin.sym} 1700 180 0 1 {name=l82 lab=ds_p2}
C {lab_pin.sym} 1700 240 0 1 {name=l83 lab=DIS}
C {lab_pin.sym} 1700 210 0 1 {name=l84 lab=VDD}
T {turns the discharge off at once} 1640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 390 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 390 0 0 {name=l85 lab=SB}
C {lab_pin.sym} 1700 360 0 1 {name=l86 lab=DIS}
C {lab_pin.sym} 1700 420 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1700 390 0 1 {name=l88 lab=VSS}
T {turns the discharge off at once} 1640 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 570 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 570 0 0 {name=l89 lab=G1B}
C {lab_pin.sym} 1700 540 0 1 {name=l90 lab=DIS}
C {lab_pin.sym} 1700 600 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 570 0 1 {name=l92 lab=VSS}
T {turns the discharge off at once} 1640 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 750 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l93 lab=G2B}
C {lab_pin.sym} 1700 720 0 1 {name=l94 lab=DIS}
C {lab_pin.sym} 1700 780 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 750 0 1 {name=l96 lab=VSS}
T {drives the small header gate} 1640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 930 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 930 0 0 {name=l97 lab=DIS}
C {lab_pin.sym} 1700 900 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1700 960 0 1 {name=l99 lab=DISB}
C {lab_pin.sym} 1700 930 0 1 {name=l100 lab=VDD}
T {drives the small header gate} 1640 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1110 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1110 0 0 {name=l101 lab=DIS}
C {lab_pin.sym} 1700 1080 0 1 {name=l102 lab=DISB}
C {lab_pin.sym} 1700 1140 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1700 1110 0 1 {name=l104 lab=VSS}
T {small header} 2060 -270 0 0 0.25 0.25 {}
T {first step, 7 mA at ff into 2 pF} 2060 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=M27 l=0.25u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l105 lab=G1}
C {lab_pin.sym} 2120 -180 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2120 -120 0 1 {name=l107 lab=VDDP}
C {lab_pin.sym} 2120 -150 0 1 {name=l108 lab=VDD}
T {large header} -40 1350 0 0 0.25 0.25 {}
T {with the small one, about 26 ohm at ss} -40 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1470 0 0 {name=M28 l=0.25u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1470 0 0 {name=l109 lab=G2}
C {lab_pin.sym} 20 1440 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l111 lab=VDDP}
C {lab_pin.sym} 20 1470 0 1 {name=l112 lab=VDD}
T {VDDP discharge} 380 1350 0 0 0.25 0.25 {}
T {empties 2 pF in a few ns} 380 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1470 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l113 lab=DIS}
C {lab_pin.sym} 440 1440 0 1 {name=l114 lab=VDDP}
C {lab_pin.sym} 440 1500 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 440 1470 0 1 {name=l116 lab=VSS}
T {release delays} 800 1350 0 0 0.25 0.25 {}
T {slow and small, delay only} 800 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1470 0 0 {name=M30 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l117 lab=G2B}
C {lab_pin.sym} 860 1440 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 860 1500 0 1 {name=l119 lab=R1}
C {lab_pin.sym} 860 1470 0 1 {name=l120 lab=VDD}
T {slow and small, delay only} 800 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1650 0 0 {name=M31 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l121 lab=G2B}
C {lab_pin.sym} 860 1620 0 1 {name=l122 lab=R1}
C {lab_pin.sym} 860 1680 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 860 1650 0 1 {name=l124 lab=VSS}
T {slow and small, delay only} 800 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1830 0 0 {name=M32 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l125 lab=R1}
C {lab_pin.sym} 860 1800 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 860 1860 0 1 {name=l127 lab=R2}
C {lab_pin.sym} 860 1830 0 1 {name=l128 lab=VDD}
T {slow and small, delay only} 800 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2010 0 0 {name=M33 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2010 0 0 {name=l129 lab=R1}
C {lab_pin.sym} 860 1980 0 1 {name=l130 lab=R2}
C {lab_pin.sym} 860 2040 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 860 2010 0 1 {name=l132 lab=VSS}
T {slow and small, delay only} 800 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2190 0 0 {name=M34 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2190 0 0 {name=l133 lab=R2}
C {lab_pin.sym} 860 2160 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 860 2220 0 1 {name=l135 lab=R3}
C {lab_pin.sym} 860 2190 0 1 {name=l136 lab=VDD}
T {slow and small, delay only} 800 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2370 0 0 {name=M35 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l137 lab=R2}
C {lab_pin.sym} 860 2340 0 1 {name=l138 lab=R3}
C {lab_pin.sym} 860 2400 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 860 2370 0 1 {name=l140 lab=VSS}
T {slow and small, delay only} 800 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2550 0 0 {name=M36 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2550 0 0 {name=l141 lab=R3}
C {lab_pin.sym} 860 2520 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 860 2580 0 1 {name=l143 lab=R4}
C {lab_pin.sym} 860 2550 0 1 {name=l144 lab=VDD}
T {slow and small, delay only} 800 2650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2730 0 0 {name=M37 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2730 0 0 {name=l145 lab=R3}
C {lab_pin.sym} 860 2700 0 1 {name=l146 lab=R4}
C {lab_pin.sym} 860 2760 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 860 2730 0 1 {name=l148 lab=VSS}
T {slow and small, delay only} 800 2830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2910 0 0 {name=M38 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2910 0 0 {name=l149 lab=R4}
C {lab_pin.sym} 860 2880 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 860 2940 0 1 {name=l151 lab=R5}
C {lab_pin.sym} 860 2910 0 1 {name=l152 lab=VDD}
T {slow and small, delay only} 800 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3090 0 0 {name=M39 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l153 lab=R4}
C {lab_pin.sym} 860 3060 0 1 {name=l154 lab=R5}
C {lab_pin.sym} 860 3120 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 860 3090 0 1 {name=l156 lab=VSS}
T {slow and small, delay only} 800 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3270 0 0 {name=M40 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 0 {name=l157 lab=R5}
C {lab_pin.sym} 860 3240 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 860 3300 0 1 {name=l159 lab=R6}
C {lab_pin.sym} 860 3270 0 1 {name=l160 lab=VDD}
T {slow and small, delay only} 800 3370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3450 0 0 {name=M41 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3450 0 0 {name=l161 lab=R5}
C {lab_pin.sym} 860 3420 0 1 {name=l162 lab=R6}
C {lab_pin.sym} 860 3480 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 860 3450 0 1 {name=l164 lab=VSS}
T {word line clamp} 1220 1350 0 0 0.25 0.25 {}
T {16 row clamps and the control} 1220 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1470 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1470 0 0 {name=l165 lab=SB}
C {lab_pin.sym} 1280 1440 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1280 1500 0 1 {name=l167 lab=CLAMP}
C {lab_pin.sym} 1280 1470 0 1 {name=l168 lab=VDD}
T {16 row clamps and the control} 1220 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1650 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1650 0 0 {name=l169 lab=R4}
C {lab_pin.sym} 1280 1620 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 1280 1680 0 1 {name=l171 lab=CLAMP}
C {lab_pin.sym} 1280 1650 0 1 {name=l172 lab=VDD}
T {16 row clamps and the control} 1220 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1830 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1830 0 0 {name=l173 lab=SB}
C {lab_pin.sym} 1280 1800 0 1 {name=l174 lab=CLAMP}
C {lab_pin.sym} 1280 1860 0 1 {name=l175 lab=cl_n1}
C {lab_pin.sym} 1280 1830 0 1 {name=l176 lab=VSS}
T {16 row clamps and the control} 1220 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2010 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2010 0 0 {name=l177 lab=R4}
C {lab_pin.sym} 1280 1980 0 1 {name=l178 lab=cl_n1}
C {lab_pin.sym} 1280 2040 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1280 2010 0 1 {name=l180 lab=VSS}
T {output clamp, released last} 1640 1350 0 0 0.25 0.25 {}
T {16 output latches} 1640 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1470 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1470 0 0 {name=l181 lab=SB}
C {lab_pin.sym} 1700 1440 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 1700 1500 0 1 {name=l183 lab=QCLAMP}
C {lab_pin.sym} 1700 1470 0 1 {name=l184 lab=VDD}
T {16 output latches} 1640 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1650 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1650 0 0 {name=l185 lab=R6}
C {lab_pin.sym} 1700 1620 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 1700 1680 0 1 {name=l187 lab=QCLAMP}
C {lab_pin.sym} 1700 1650 0 1 {name=l188 lab=VDD}
T {16 output latches} 1640 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1830 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1830 0 0 {name=l189 lab=SB}
C {lab_pin.sym} 1700 1800 0 1 {name=l190 lab=QCLAMP}
C {lab_pin.sym} 1700 1860 0 1 {name=l191 lab=qc_n1}
C {lab_pin.sym} 1700 1830 0 1 {name=l192 lab=VSS}
T {16 output latches} 1640 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2010 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2010 0 0 {name=l193 lab=R6}
C {lab_pin.sym} 1700 1980 0 1 {name=l194 lab=qc_n1}
C {lab_pin.sym} 1700 2040 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1700 2010 0 1 {name=l196 lab=VSS}
