v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 180 80 180 {}
L 4 -80 -10 -80 180 {}
L 4 80 -10 80 180 {}
L 4 -100 10 -80 10 {}
T {inp} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
L 4 -100 30 -80 30 {}
T {inn} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
L 4 -100 50 -80 50 {}
T {out} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=out dir=out}
L 4 80 10 100 10 {}
T {tla} 75 5 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=tla dir=inout}
L 4 80 30 100 30 {}
T {tl4} 75 25 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=tl4 dir=inout}
L 4 80 50 100 50 {}
T {tl3} 75 45 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=tl3 dir=inout}
L 4 80 70 100 70 {}
T {tl2} 75 65 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=tl2 dir=inout}
L 4 80 90 100 90 {}
T {tl1} 75 85 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=tl1 dir=inout}
L 4 80 110 100 110 {}
T {tl0} 75 105 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=tl0 dir=inout}
L 4 80 130 100 130 {}
T {vdd} 75 125 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=vdd dir=inout}
L 4 80 150 100 150 {}
T {vss} 75 145 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=vss dir=inout}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
