v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sum_predecode.sch  propagate, generate and transmit of one bit} -500 -560 0 0 0.4 0.4 {}
C {ipin.sym} -500 -480 0 0 {name=p1 lab=A}
C {ipin.sym} -500 -450 0 0 {name=p2 lab=B}
C {opin.sym} -500 -420 0 0 {name=p3 lab=P}
C {opin.sym} -500 -390 0 0 {name=p4 lab=PB}
C {opin.sym} -500 -360 0 0 {name=p5 lab=G}
C {opin.sym} -500 -330 0 0 {name=p6 lab=GB}
C {opin.sym} -500 -300 0 0 {name=p7 lab=T}
C {opin.sym} -500 -270 0 0 {name=p8 lab=TB}
C {iopin.sym} -500 -240 0 0 {name=p9 lab=VDDP}
C {iopin.sym} -500 -210 0 0 {name=p10 lab=VSS}
T {GB and TB are one gate level from A and B, the other outputs two.
P and PB come from an AOI21 and an OAI21 on TB and GB, so that no
inverted copy of A or B is needed.} -500 -170 0 0 0.15 0.15 {}

T {GB = nand(A, B)} -60 -400 0 0 0.25 0.25 {}
T {drives 8 compares, the wire and two gates of this cell} -60 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=GB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=VDDP}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=GB}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=GB}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=gb_stack}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=gb_stack}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {stacked pair, twice the unit width} 40 150 0 0 0.15 0.15 {}

T {TB = nor(A, B)} 240 -400 0 0 0.25 0.25 {}
T {stacked pMOS at 5 um, since TB rising is the slowest predecode edge;
2.5 um nMOS, since TB falling starts P and T} 240 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M5 l=0.13u w=5.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=B}
C {lab_pin.sym} 320 -330 0 1 {name=l18 lab=VDDP}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=tb_stack}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M6 l=0.13u w=5.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=A}
C {lab_pin.sym} 320 -230 0 1 {name=l22 lab=tb_stack}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=TB}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M7 l=0.13u w=2.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l25 lab=A}
C {lab_pin.sym} 320 70 0 1 {name=l26 lab=TB}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M8 l=0.13u w=2.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=B}
C {lab_pin.sym} 320 170 0 1 {name=l30 lab=TB}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}

T {G = not GB} 540 -400 0 0 0.25 0.25 {}
T {drives 8 compares and the wire} 540 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=GB}
C {lab_pin.sym} 620 -330 0 1 {name=l34 lab=VDDP}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=G}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M10 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l37 lab=GB}
C {lab_pin.sym} 620 70 0 1 {name=l38 lab=G}
C {lab_pin.sym} 620 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l40 lab=VSS}

T {T = not TB} 840 -400 0 0 0.25 0.25 {}
T {drives 8 compares and the wire} 840 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M11 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l41 lab=TB}
C {lab_pin.sym} 920 -330 0 1 {name=l42 lab=VDDP}
C {lab_pin.sym} 920 -270 0 1 {name=l43 lab=T}
C {lab_pin.sym} 920 -300 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M12 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l45 lab=TB}
C {lab_pin.sym} 920 70 0 1 {name=l46 lab=T}
C {lab_pin.sym} 920 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l48 lab=VSS}

T {P = not(A B + TB)} 1140 -400 0 0 0.25 0.25 {}
T {AOI21, drives 16 compare gates or 8 row NANDs} 1140 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M13 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l49 lab=A}
C {lab_pin.sym} 1220 -330 0 1 {name=l50 lab=VDDP}
C {lab_pin.sym} 1220 -270 0 1 {name=l51 lab=p_pullup}
C {lab_pin.sym} 1220 -300 0 1 {name=l52 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M14 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l53 lab=B}
C {lab_pin.sym} 1220 -230 0 1 {name=l54 lab=VDDP}
C {lab_pin.sym} 1220 -170 0 1 {name=l55 lab=p_pullup}
C {lab_pin.sym} 1220 -200 0 1 {name=l56 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M15 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 lab=TB}
C {lab_pin.sym} 1220 -130 0 1 {name=l58 lab=p_pullup}
C {lab_pin.sym} 1220 -70 0 1 {name=l59 lab=P}
C {lab_pin.sym} 1220 -100 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M16 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l61 lab=A}
C {lab_pin.sym} 1220 70 0 1 {name=l62 lab=P}
C {lab_pin.sym} 1220 130 0 1 {name=l63 lab=p_stack}
C {lab_pin.sym} 1220 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M17 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l65 lab=B}
C {lab_pin.sym} 1220 170 0 1 {name=l66 lab=p_stack}
C {lab_pin.sym} 1220 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M18 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l69 lab=TB}
C {lab_pin.sym} 1220 270 0 1 {name=l70 lab=P}
C {lab_pin.sym} 1220 330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l72 lab=VSS}

T {PB = not((A + B) GB)} 1440 -400 0 0 0.25 0.25 {}
T {OAI21, the mirror of P, same drive} 1440 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M19 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l73 lab=B}
C {lab_pin.sym} 1520 -330 0 1 {name=l74 lab=VDDP}
C {lab_pin.sym} 1520 -270 0 1 {name=l75 lab=pb_stack}
C {lab_pin.sym} 1520 -300 0 1 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M20 l=0.13u w=4.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l77 lab=A}
C {lab_pin.sym} 1520 -230 0 1 {name=l78 lab=pb_stack}
C {lab_pin.sym} 1520 -170 0 1 {name=l79 lab=PB}
C {lab_pin.sym} 1520 -200 0 1 {name=l80 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M21 l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l81 lab=GB}
C {lab_pin.sym} 1520 -130 0 1 {name=l82 lab=VDDP}
C {lab_pin.sym} 1520 -70 0 1 {name=l83 lab=PB}
C {lab_pin.sym} 1520 -100 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M22 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l85 lab=GB}
C {lab_pin.sym} 1520 70 0 1 {name=l86 lab=PB}
C {lab_pin.sym} 1520 130 0 1 {name=l87 lab=pb_pulldown}
C {lab_pin.sym} 1520 100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M23 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l89 lab=A}
C {lab_pin.sym} 1520 170 0 1 {name=l90 lab=pb_pulldown}
C {lab_pin.sym} 1520 230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M24 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l93 lab=B}
C {lab_pin.sym} 1520 270 0 1 {name=l94 lab=pb_pulldown}
C {lab_pin.sym} 1520 330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l96 lab=VSS}
