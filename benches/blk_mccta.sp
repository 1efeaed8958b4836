PENMIX blk_mccta: the drawn core alone
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Inb vdd nb 10u
XDn nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
Ipb pb 0 10u
XDp pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Vy y 0 dc {vcm} ac 1
Vix x xr 0
R2 xr vcm 2k noisy=0
Vz1 z1 0 {vcm+0.22}
Vz2 z2 0 {vcm}
Vz3 z3 0 {vcm}
Vr1 ref1 0 {vcm+0.22}
Vr2 ref2 0 {vcm}
Vo1 o1 0 {vcm}
Vo2 o2 0 {vcm}
Isa is1a 0 72u
Is4 is1g4 0 144u
Is3 is1g3 0 0
Is2a is1g2 0 0
Is1g is1g1 0 0
Is0 is1g0 0 0
Is2 is2 0 144u
X1 y x x z1 z2 z3 o1 o2 ref1 ref2 is1a is1g4 is1g3 is1g2 is1g1 is1g0 is2 nb pb vdd 0 mccta
.control
ac lin 1 1e6 1e6
let beta = mag(v(x))
let alpha1 = mag(i(vz1)) / mag(i(vix))
let alpha2 = mag(i(vz2)) / mag(i(vix))
echo "beta = $&beta"
echo "alpha1 = $&alpha1"
echo "alpha2 = $&alpha2"
.endc
.end
