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
L 4 -80 220 80 220 {}
L 4 -80 -10 -80 220 {}
L 4 80 -10 80 220 {}
L 4 -100 10 -80 10 {}
T {m1} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=m1 dir=in}
L 4 -100 30 -80 30 {}
T {m0} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=m0 dir=in}
L 4 80 10 100 10 {}
T {s1} 75 5 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=s1 dir=out}
L 4 80 30 100 30 {}
T {s1b} 75 25 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=s1b dir=out}
L 4 80 50 100 50 {}
T {s2} 75 45 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=s2 dir=out}
L 4 80 70 100 70 {}
T {s2b} 75 65 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=s2b dir=out}
L 4 80 90 100 90 {}
T {s3} 75 85 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=s3 dir=out}
L 4 80 110 100 110 {}
T {s3b} 75 105 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=s3b dir=out}
L 4 80 130 100 130 {}
T {sz1} 75 125 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=sz1 dir=out}
L 4 80 150 100 150 {}
T {sz1b} 75 145 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=sz1b dir=out}
L 4 80 170 100 170 {}
T {vdd} 75 165 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=vdd dir=inout}
L 4 80 190 100 190 {}
T {vss} 75 185 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=vss dir=inout}
T {@symname} -40 225 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
