v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CLK dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=D dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDP dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -100 -30 -80 -30 {}
T {CLK} -75 -35 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {D} -75 5 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {Q} 75 -35 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {VDDP} 3 -57 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {VSS} 3 45 0 0 0.15 0.15 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -95 0 0 0.2 0.2 {}
