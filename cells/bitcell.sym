v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=BL dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=BLB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
L 4 -40 40 -40 60 {}
L 4 40 40 40 60 {}
L 4 0 -60 0 -40 {}
L 4 60 0 80 0 {}
T {@symname} -30 -15 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
T {WL} -55 -5 0 0 0.15 0.15 {}
T {BL} -45 25 0 0 0.15 0.15 {}
T {BLB} 30 25 0 0 0.15 0.15 {}
T {VSS} 35 -5 0 0 0.15 0.15 {}
