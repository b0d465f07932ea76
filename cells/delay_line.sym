v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=RWL dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=START dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=WRITE dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIM2 dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=EARLY dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=LATE dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=LAST dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDDP dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -100 -90 -80 -90 {}
T {RWL} -75 -95 0 0 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
T {START} -75 -115 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {WRITE} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {TRIM0} -75 -15 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {TRIM1} -75 25 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {TRIM2} -75 65 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {EARLY} 75 -95 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {LATE} 75 -55 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {LAST} 75 -15 0 1 0.15 0.15 {}
L 4 0 -140 0 -120 {}
T {VDDP} 3 -117 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
T {VSS} 3 105 0 0 0.15 0.15 {}
T {@symname} -50 90 0 0 0.2 0.2 {}
T {@name} -50 -155 0 0 0.2 0.2 {}
