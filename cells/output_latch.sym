v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=SAE dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SAT dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SAF dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=QCLAMP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VDDP dir=inout}
B 5 17.5 -112.5 22.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 -20 -110 -20 -90 {}
L 4 20 -110 20 -90 {}
L 4 0 90 0 110 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -85 0 0 0.2 0.2 {}
T {SAE} -55 -75 0 0 0.15 0.15 {}
T {SAT} -55 -35 0 0 0.15 0.15 {}
T {SAF} -55 5 0 0 0.15 0.15 {}
T {QCLAMP} -55 45 0 0 0.15 0.15 {}
T {Q} 46 -15 0 0 0.15 0.15 {}
T {VDDP} -17 -88 0 0 0.15 0.15 {}
T {VDD} 23 -88 0 0 0.15 0.15 {}
T {VSS} 3 73 0 0 0.15 0.15 {}
