v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control_start.sch  access flip-flop with asynchronous reset} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -310 0 0 {name=p2 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=RSTB}
C {opin.sym} -300 -250 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=VSS}
T {clock inverters} -40 -270 0 0 0.25 0.25 {}
T {small load on CLK} -40 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDDP}
T {small load on CLK} -40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=M2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=CKB}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {drives the pass gates} -40 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 210 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 20 180 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 20 240 0 1 {name=l11 lab=CKI}
C {lab_pin.sym} 20 210 0 1 {name=l12 lab=VDDP}
T {drives the pass gates} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 20 360 0 1 {name=l14 lab=CKI}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=VSS}
T {reset inverter} 380 -270 0 0 0.25 0.25 {}
T {one gate load} 380 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -150 0 0 {name=l17 lab=RSTB}
C {lab_pin.sym} 440 -180 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 440 -120 0 1 {name=l19 lab=RST}
C {lab_pin.sym} 440 -150 0 1 {name=l20 lab=VDDP}
T {one gate load} 380 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 30 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l21 lab=RSTB}
C {lab_pin.sym} 440 0 0 1 {name=l22 lab=RST}
C {lab_pin.sym} 440 60 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l24 lab=VSS}
T {master pass gate, open while CLK is low} 800 -270 0 0 0.25 0.25 {}
T {passes D low} 800 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -150 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l25 lab=CKB}
C {lab_pin.sym} 860 -180 0 1 {name=l26 lab=M}
C {lab_pin.sym} 860 -120 0 1 {name=l27 lab=D}
C {lab_pin.sym} 860 -150 0 1 {name=l28 lab=VSS}
T {passes D high} 800 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 30 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=CKI}
C {lab_pin.sym} 860 0 0 1 {name=l30 lab=D}
C {lab_pin.sym} 860 60 0 1 {name=l31 lab=M}
C {lab_pin.sym} 860 30 0 1 {name=l32 lab=VDDP}
T {master gate, reset forces MB high} 1220 -270 0 0 0.25 0.25 {}
T {drives the slave pass gate} 1220 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -150 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -150 0 0 {name=l33 lab=M}
C {lab_pin.sym} 1280 -180 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 1280 -120 0 1 {name=l35 lab=MB}
C {lab_pin.sym} 1280 -150 0 1 {name=l36 lab=VDDP}
T {drives the slave pass gate} 1220 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 30 0 0 {name=M10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 30 0 0 {name=l37 lab=RSTB}
C {lab_pin.sym} 1280 0 0 1 {name=l38 lab=VDDP}
C {lab_pin.sym} 1280 60 0 1 {name=l39 lab=MB}
C {lab_pin.sym} 1280 30 0 1 {name=l40 lab=VDDP}
T {series pair, doubled} 1220 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 210 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 210 0 0 {name=l41 lab=M}
C {lab_pin.sym} 1280 180 0 1 {name=l42 lab=MB}
C {lab_pin.sym} 1280 240 0 1 {name=l43 lab=mb_n1}
C {lab_pin.sym} 1280 210 0 1 {name=l44 lab=VSS}
T {series pair, doubled} 1220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 390 0 0 {name=M12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 390 0 0 {name=l45 lab=RSTB}
C {lab_pin.sym} 1280 360 0 1 {name=l46 lab=mb_n1}
C {lab_pin.sym} 1280 420 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 390 0 1 {name=l48 lab=VSS}
T {master keeper, on while CLK is high} 1640 -270 0 0 0.25 0.25 {}
T {minimum, holds only} 1640 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -150 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -150 0 0 {name=l49 lab=MB}
C {lab_pin.sym} 1700 -180 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 1700 -120 0 1 {name=l51 lab=km_p}
C {lab_pin.sym} 1700 -150 0 1 {name=l52 lab=VDDP}
T {minimum, holds only} 1640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 30 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 30 0 0 {name=l53 lab=CKB}
C {lab_pin.sym} 1700 0 0 1 {name=l54 lab=km_p}
C {lab_pin.sym} 1700 60 0 1 {name=l55 lab=M}
C {lab_pin.sym} 1700 30 0 1 {name=l56 lab=VDDP}
T {minimum, holds only} 1640 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 210 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 210 0 0 {name=l57 lab=CKI}
C {lab_pin.sym} 1700 180 0 1 {name=l58 lab=M}
C {lab_pin.sym} 1700 240 0 1 {name=l59 lab=km_n}
C {lab_pin.sym} 1700 210 0 1 {name=l60 lab=VSS}
T {minimum, holds only} 1640 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 390 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 390 0 0 {name=l61 lab=MB}
C {lab_pin.sym} 1700 360 0 1 {name=l62 lab=km_n}
C {lab_pin.sym} 1700 420 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 390 0 1 {name=l64 lab=VSS}
T {slave pass gate, open while CLK is high} 2060 -270 0 0 0.25 0.25 {}
T {sets the clock to Q, wide for the output driver} 2060 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l65 lab=CKI}
C {lab_pin.sym} 2120 -180 0 1 {name=l66 lab=S}
C {lab_pin.sym} 2120 -120 0 1 {name=l67 lab=MB}
C {lab_pin.sym} 2120 -150 0 1 {name=l68 lab=VSS}
T {sets the clock to Q, wide for the output driver} 2060 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 30 0 0 {name=M18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 30 0 0 {name=l69 lab=CKB}
C {lab_pin.sym} 2120 0 0 1 {name=l70 lab=MB}
C {lab_pin.sym} 2120 60 0 1 {name=l71 lab=S}
C {lab_pin.sym} 2120 30 0 1 {name=l72 lab=VDDP}
T {slave reset} -40 630 0 0 0.25 0.25 {}
T {clears Q at once while CLK is low} -40 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l73 lab=RSTB}
C {lab_pin.sym} 20 720 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=S}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=VDDP}
T {slave gate, reset forces SB low} 380 630 0 0 0.25 0.25 {}
T {series pair, doubled} 380 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 750 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l77 lab=S}
C {lab_pin.sym} 440 720 0 1 {name=l78 lab=VDDP}
C {lab_pin.sym} 440 780 0 1 {name=l79 lab=sb_p1}
C {lab_pin.sym} 440 750 0 1 {name=l80 lab=VDDP}
T {series pair, doubled} 380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 930 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l81 lab=RST}
C {lab_pin.sym} 440 900 0 1 {name=l82 lab=sb_p1}
C {lab_pin.sym} 440 960 0 1 {name=l83 lab=SB}
C {lab_pin.sym} 440 930 0 1 {name=l84 lab=VDDP}
T {feeds the keeper only} 380 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1110 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1110 0 0 {name=l85 lab=S}
C {lab_pin.sym} 440 1080 0 1 {name=l86 lab=SB}
C {lab_pin.sym} 440 1140 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 1110 0 1 {name=l88 lab=VSS}
T {feeds the keeper only} 380 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1290 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l89 lab=RST}
C {lab_pin.sym} 440 1260 0 1 {name=l90 lab=SB}
C {lab_pin.sym} 440 1320 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 440 1290 0 1 {name=l92 lab=VSS}
T {slave keeper, on while CLK is low} 800 630 0 0 0.25 0.25 {}
T {minimum, holds only} 800 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 750 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 860 720 0 1 {name=l94 lab=VDDP}
C {lab_pin.sym} 860 780 0 1 {name=l95 lab=ks_p}
C {lab_pin.sym} 860 750 0 1 {name=l96 lab=VDDP}
T {minimum, holds only} 800 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 930 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l97 lab=CKI}
C {lab_pin.sym} 860 900 0 1 {name=l98 lab=ks_p}
C {lab_pin.sym} 860 960 0 1 {name=l99 lab=S}
C {lab_pin.sym} 860 930 0 1 {name=l100 lab=VDDP}
T {minimum, holds only} 800 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1110 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1110 0 0 {name=l101 lab=CKB}
C {lab_pin.sym} 860 1080 0 1 {name=l102 lab=S}
C {lab_pin.sym} 860 1140 0 1 {name=l103 lab=ks_n}
C {lab_pin.sym} 860 1110 0 1 {name=l104 lab=VSS}
T {minimum, holds only} 800 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1290 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 0 {name=l105 lab=SB}
C {lab_pin.sym} 860 1260 0 1 {name=l106 lab=ks_n}
C {lab_pin.sym} 860 1320 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 860 1290 0 1 {name=l108 lab=VSS}
T {output driver} 1220 630 0 0 0.25 0.25 {}
T {about 10 um of replica gates on ACT} 1220 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 750 0 0 {name=M28 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 750 0 0 {name=l109 lab=S}
C {lab_pin.sym} 1280 720 0 1 {name=l110 lab=VDDP}
C {lab_pin.sym} 1280 780 0 1 {name=l111 lab=Q}
C {lab_pin.sym} 1280 750 0 1 {name=l112 lab=VDDP}
T {about 10 um of replica gates on ACT} 1220 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 930 0 0 {name=M29 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 930 0 0 {name=l113 lab=S}
C {lab_pin.sym} 1280 900 0 1 {name=l114 lab=Q}
C {lab_pin.sym} 1280 960 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1280 930 0 1 {name=l116 lab=VSS}
