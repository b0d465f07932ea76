v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=P dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=PB dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=G dir=out}
B 5 77.5 7.5 82.5 12.5 {name=GB dir=out}
B 5 77.5 37.5 82.5 42.5 {name=T dir=out}
B 5 77.5 57.5 82.5 62.5 {name=TB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDP dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
T {A} -55 -25 0 0 0.15 0.15 {}
T {B} -55 15 0 0 0.15 0.15 {}
T {P} 45 -65 0 0 0.15 0.15 {}
T {PB} 40 -45 0 0 0.15 0.15 {}
T {G} 45 -15 0 0 0.15 0.15 {}
T {GB} 40 5 0 0 0.15 0.15 {}
T {T} 45 35 0 0 0.15 0.15 {}
T {TB} 40 55 0 0 0.15 0.15 {}
