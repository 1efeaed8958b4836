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
L 4 -80 160 80 160 {}
L 4 -80 -10 -80 160 {}
L 4 80 -10 80 160 {}
L 4 80 10 100 10 {}
T {in} 75 5 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=in dir=inout}
L 4 80 30 100 30 {}
T {vcm} 75 25 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vcm dir=inout}
L 4 80 50 100 50 {}
T {v1} 75 45 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=v1 dir=inout}
L 4 80 70 100 70 {}
T {v2} 75 65 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=v2 dir=inout}
L 4 80 90 100 90 {}
T {v3} 75 85 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=v3 dir=inout}
L 4 -100 10 -80 10 {}
T {s1} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=s1 dir=in}
L 4 -100 30 -80 30 {}
T {s1b} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=s1b dir=in}
L 4 -100 50 -80 50 {}
T {s2} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=s2 dir=in}
L 4 -100 70 -80 70 {}
T {s2b} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=s2b dir=in}
L 4 -100 90 -80 90 {}
T {s3} -75 85 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=s3 dir=in}
L 4 -100 110 -80 110 {}
T {s3b} -75 105 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=s3b dir=in}
L 4 80 110 100 110 {}
T {vdd} 75 105 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=vdd dir=inout}
L 4 80 130 100 130 {}
T {vss} 75 125 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=vss dir=inout}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
