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
L 4 -80 270 80 270 {}
L 4 -80 -10 -80 270 {}
L 4 80 -10 80 270 {}
L 4 80 10 100 10 {}
T {iref} 75 5 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=iref dir=inout}
L 4 -100 10 -80 10 {}
T {is1b4} -75 5 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=is1b4 dir=in}
L 4 -100 30 -80 30 {}
T {is1b3} -75 25 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=is1b3 dir=in}
L 4 -100 50 -80 50 {}
T {is1b2} -75 45 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=is1b2 dir=in}
L 4 -100 70 -80 70 {}
T {is1b1} -75 65 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=is1b1 dir=in}
L 4 -100 90 -80 90 {}
T {is1b0} -75 85 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=is1b0 dir=in}
L 4 -100 110 -80 110 {}
T {is2b3} -75 105 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=is2b3 dir=in}
L 4 -100 130 -80 130 {}
T {is2b2} -75 125 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=is2b2 dir=in}
L 4 -100 150 -80 150 {}
T {is2b1} -75 145 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=is2b1 dir=in}
L 4 -100 170 -80 170 {}
T {is2b0} -75 165 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=is2b0 dir=in}
L 4 -100 190 -80 190 {}
T {ap} -75 185 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=ap dir=in}
L 4 -100 210 -80 210 {}
T {apb} -75 205 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=apb dir=in}
L 4 -100 230 -80 230 {}
T {pd} -75 225 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=pd dir=in}
L 4 -100 250 -80 250 {}
T {pdb} -75 245 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=pdb dir=in}
L 4 80 30 100 30 {}
T {is1a} 75 25 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=is1a dir=inout}
L 4 80 50 100 50 {}
T {is1g4} 75 45 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=is1g4 dir=inout}
L 4 80 70 100 70 {}
T {is1g3} 75 65 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=is1g3 dir=inout}
L 4 80 90 100 90 {}
T {is1g2} 75 85 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=is1g2 dir=inout}
L 4 80 110 100 110 {}
T {is1g1} 75 105 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=is1g1 dir=inout}
L 4 80 130 100 130 {}
T {is1g0} 75 125 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=is1g0 dir=inout}
L 4 80 150 100 150 {}
T {is2} 75 145 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=is2 dir=inout}
L 4 80 170 100 170 {}
T {nb} 75 165 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=nb dir=out}
L 4 80 190 100 190 {}
T {pb} 75 185 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=pb dir=out}
L 4 80 210 100 210 {}
T {vdd} 75 205 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=vdd dir=inout}
L 4 80 230 100 230 {}
T {vss} 75 225 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=vss dir=inout}
T {@symname} -40 275 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
