v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=y dir=in}
L 4 -100 0 -80 0 {}
T {y} -75 -6 0 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=x dir=inout}
L 4 -100 20 -80 20 {}
T {x} -75 14 0 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=xf dir=in}
L 4 -100 40 -80 40 {}
T {xf} -75 34 0 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=z1 dir=out}
L 4 -100 60 -80 60 {}
T {z1} -75 54 0 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=z2 dir=out}
L 4 -100 80 -80 80 {}
T {z2} -75 74 0 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=z3 dir=out}
L 4 -100 100 -80 100 {}
T {z3} -75 94 0 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=nb dir=in}
L 4 -100 120 -80 120 {}
T {nb} -75 114 0 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pb dir=in}
L 4 -100 140 -80 140 {}
T {pb} -75 134 0 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
L 4 -100 160 -80 160 {}
T {vdd} -75 154 0 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0 0.2 0.2 {}
T {@symname} -60 205 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
