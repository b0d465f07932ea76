v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=CLK dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=RSTB dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDP dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {CLK} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {D} -75 -15 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {RSTB} -75 25 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {Q} 75 -55 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {VDDP} 3 -77 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
T {VSS} 3 65 0 0 0.15 0.15 {}
T {@symname} -50 50 0 0 0.2 0.2 {}
T {@name} -50 -115 0 0 0.2 0.2 {}
