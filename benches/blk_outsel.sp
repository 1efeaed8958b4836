blk_outsel: output select
.options sparse
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vbb vbb 0 {vdd}
Vdb vdb 0 {vdd}
* nb as biasdac gives it
Iref vdb nb pwl(0 10u 2u 10u 2.001u 0 22u 0 22.001u 10u)
XMref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=14.5 pd=49.16 ps=61.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
XMnbo nb pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* standby 2 to 22 us
Vpd pd 0 pwl(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0)
Vpdb pdb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 22u 0 22.001u {vdd})
Vz1 z1s 0 {vcm + 0.22}
Vz2 z2s 0 {vcm}
Va1 z1s z1 0 ac 0
Va2 z2s z2 0 ac 0
* z2 selected, own supply
X1 z1 z2 y1 0 vdd pd pdb vdd 0 outsel
XB1 y1 out1 nb pd vbb 0 outbuf
Cl1 out1 0 2p
* z1 selected, own copies
Vb1 z1s z1b 0 ac 0
Vb2 z2s z2b 0 ac 0
X2 z1b z2b y2 vdd2 0 pd pdb vdd2 0 outsel
XB2 y2 out2 nb pd vbb 0 outbuf
Cl2 out2 0 2p
* ron test currents
Ir1 y1 0 1u
Ir2 y2 0 1u
.control
set num_threads=1
op
let ron_z2_ohm = (v(z2) - v(y1)) / 1u
let ron_z1_ohm = (v(z1b) - v(y2)) / 1u
echo "ron_z2_ohm = $&ron_z2_ohm"
echo "ron_z1_ohm = $&ron_z1_ohm"
alter va2 ac = 1
ac lin 1 12e6 12e6
let c_z2_on_ff = abs(imag(i(va2))) / (2 * pi * 12e6) * 1e15
echo "c_z2_on_ff = $&c_z2_on_ff"
alter va2 ac = 0
alter va1 ac = 1
ac lin 1 12e6 12e6
let c_z1_off_ff = abs(imag(i(va1))) / (2 * pi * 12e6) * 1e15
echo "c_z1_off_ff = $&c_z1_off_ff"
alter va1 ac = 0
alter vb1 ac = 1
ac lin 1 12e6 12e6
let c_z1_on_ff = abs(imag(i(vb1))) / (2 * pi * 12e6) * 1e15
echo "c_z1_on_ff = $&c_z1_on_ff"
alter vb1 ac = 0
alter vb2 ac = 1
ac lin 1 12e6 12e6
let c_z2_off_ff = abs(imag(i(vb2))) / (2 * pi * 12e6) * 1e15
echo "c_z2_off_ff = $&c_z2_off_ff"
alter vb2 ac = 0
alter va2 ac = 1
noise v(y1) va2 lin 3 11.9e6 12.1e6 1
setplot previous
let vn = onoise_spectrum[1] * 1e9
echo "vn_y_nv = $&vn"
alter va2 ac = 0
* standby without test currents
alter ir1 dc = 0
alter ir2 dc = 0
option method=gear
save vdd#branch vdd2#branch y1 y2 va1#branch va2#branch vb1#branch vb2#branch
tran 2n 22u 0 20n
let idd1 = -i(vdd)
let idd2 = -i(vdd2)
meas tran sb_idd1 avg idd1 from=17u to=22u
meas tran sb_idd2 avg idd2 from=17u to=22u
meas tran sb_y1 avg v(y1) from=17u to=22u
meas tran sb_y2 avg v(y2) from=17u to=22u
let iz = abs(i(va1)) + abs(i(va2))
let izb = abs(i(vb1)) + abs(i(vb2))
meas tran sb_iz avg iz from=17u to=22u
meas tran sb_izb avg izb from=17u to=22u
let standby_ua = max(sb_idd1, sb_idd2) * 1e6
let standby_y_mv = max(sb_y1, sb_y2) * 1000
let standby_z_na = max(sb_iz, sb_izb) * 1e9
echo "standby_ua = $&standby_ua"
echo "standby_y_mv = $&standby_y_mv"
echo "standby_z_na = $&standby_z_na"
.endc
.end
