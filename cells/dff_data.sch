v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff_data.sch  flip-flop of the write data, small output} -300 -420 0 0 0.4 0.4 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -310 0 0 {name=p2 lab=D}
C {opin.sym} -300 -280 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
T {clock inverters} -40 -300 0 0 0.25 0.25 {}
T {small load on CLK} -40 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -210 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=VDDP}
T {small load on CLK} -40 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=CKB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {drives the pass gates} -40 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 20 150 0 1 {name=l10 lab=VDDP}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=CKI}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=VDDP}
T {drives the pass gates} -40 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=CKI}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=VSS}
T {master pass gate, open while CLK is low} 380 -300 0 0 0.25 0.25 {}
T {passes D low} 380 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l17 lab=CKB}
C {lab_pin.sym} 440 -210 0 1 {name=l18 lab=M}
C {lab_pin.sym} 440 -150 0 1 {name=l19 lab=D}
C {lab_pin.sym} 440 -180 0 1 {name=l20 lab=VSS}
T {passes D high} 380 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l21 lab=CKI}
C {lab_pin.sym} 440 -30 0 1 {name=l22 lab=D}
C {lab_pin.sym} 440 30 0 1 {name=l23 lab=M}
C {lab_pin.sym} 440 0 0 1 {name=l24 lab=VDDP}
T {master inverter} 800 -300 0 0 0.25 0.25 {}
T {drives the slave pass gate} 800 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -180 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l25 lab=M}
C {lab_pin.sym} 860 -210 0 1 {name=l26 lab=VDDP}
C {lab_pin.sym} 860 -150 0 1 {name=l27 lab=MB}
C {lab_pin.sym} 860 -180 0 1 {name=l28 lab=VDDP}
T {drives the slave pass gate} 800 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l29 lab=M}
C {lab_pin.sym} 860 -30 0 1 {name=l30 lab=MB}
C {lab_pin.sym} 860 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l32 lab=VSS}
T {master keeper, on while CLK is high} 1220 -300 0 0 0.25 0.25 {}
T {minimum, holds only} 1220 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -180 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -180 0 0 {name=l33 lab=MB}
C {lab_pin.sym} 1280 -210 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 1280 -150 0 1 {name=l35 lab=km_p}
C {lab_pin.sym} 1280 -180 0 1 {name=l36 lab=VDDP}
T {minimum, holds only} 1220 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l37 lab=CKB}
C {lab_pin.sym} 1280 -30 0 1 {name=l38 lab=km_p}
C {lab_pin.sym} 1280 30 0 1 {name=l39 lab=M}
C {lab_pin.sym} 1280 0 0 1 {name=l40 lab=VDDP}
T {minimum, holds only} 1220 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 180 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 180 0 0 {name=l41 lab=CKI}
C {lab_pin.sym} 1280 150 0 1 {name=l42 lab=M}
C {lab_pin.sym} 1280 210 0 1 {name=l43 lab=km_n}
C {lab_pin.sym} 1280 180 0 1 {name=l44 lab=VSS}
T {minimum, holds only} 1220 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 360 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 360 0 0 {name=l45 lab=MB}
C {lab_pin.sym} 1280 330 0 1 {name=l46 lab=km_n}
C {lab_pin.sym} 1280 390 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 360 0 1 {name=l48 lab=VSS}
T {slave pass gate, open while CLK is high} 1640 -300 0 0 0.25 0.25 {}
T {sets the clock to Q} 1640 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -180 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -180 0 0 {name=l49 lab=CKI}
C {lab_pin.sym} 1700 -210 0 1 {name=l50 lab=S}
C {lab_pin.sym} 1700 -150 0 1 {name=l51 lab=MB}
C {lab_pin.sym} 1700 -180 0 1 {name=l52 lab=VSS}
T {sets the clock to Q} 1640 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l53 lab=CKB}
C {lab_pin.sym} 1700 -30 0 1 {name=l54 lab=MB}
C {lab_pin.sym} 1700 30 0 1 {name=l55 lab=S}
C {lab_pin.sym} 1700 0 0 1 {name=l56 lab=VDDP}
T {slave inverter} 2060 -300 0 0 0.25 0.25 {}
T {feeds the keeper only} 2060 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -180 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -180 0 0 {name=l57 lab=S}
C {lab_pin.sym} 2120 -210 0 1 {name=l58 lab=VDDP}
C {lab_pin.sym} 2120 -150 0 1 {name=l59 lab=SB}
C {lab_pin.sym} 2120 -180 0 1 {name=l60 lab=VDDP}
T {feeds the keeper only} 2060 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l61 lab=S}
C {lab_pin.sym} 2120 -30 0 1 {name=l62 lab=SB}
C {lab_pin.sym} 2120 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l64 lab=VSS}
T {slave keeper, on while CLK is low} -40 600 0 0 0.25 0.25 {}
T {minimum, holds only} -40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l65 lab=SB}
C {lab_pin.sym} 20 690 0 1 {name=l66 lab=VDDP}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=ks_p}
C {lab_pin.sym} 20 720 0 1 {name=l68 lab=VDDP}
T {minimum, holds only} -40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l69 lab=CKI}
C {lab_pin.sym} 20 870 0 1 {name=l70 lab=ks_p}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=S}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=VDDP}
T {minimum, holds only} -40 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=l73 lab=CKB}
C {lab_pin.sym} 20 1050 0 1 {name=l74 lab=S}
C {lab_pin.sym} 20 1110 0 1 {name=l75 lab=ks_n}
C {lab_pin.sym} 20 1080 0 1 {name=l76 lab=VSS}
T {minimum, holds only} -40 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l77 lab=SB}
C {lab_pin.sym} 20 1230 0 1 {name=l78 lab=ks_n}
C {lab_pin.sym} 20 1290 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1260 0 1 {name=l80 lab=VSS}
T {output driver} 380 600 0 0 0.25 0.25 {}
T {one write driver and its D wire, off the read path} 380 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 720 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l81 lab=S}
C {lab_pin.sym} 440 690 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 440 750 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 440 720 0 1 {name=l84 lab=VDDP}
T {one write driver and its D wire, off the read path} 380 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l85 lab=S}
C {lab_pin.sym} 440 870 0 1 {name=l86 lab=Q}
C {lab_pin.sym} 440 930 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 900 0 1 {name=l88 lab=VSS}
