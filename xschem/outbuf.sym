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
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
L 4 -100 10 -80 10 {}
T {inp} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
L 4 80 10 100 10 {}
T {out} 75 5 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=out dir=out}
L 4 -100 30 -80 30 {}
T {nb} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=nb dir=in}
L 4 -100 50 -80 50 {}
T {pd} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd dir=in}
L 4 80 30 100 30 {}
T {vdd} 75 25 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
L 4 80 50 100 50 {}
T {vss} 75 45 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
T {@symname} -40 95 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
