blk_outsel: load on z1 and z2, on-resistance and thermal noise of the output select into the output buffer
.options sparse
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Iref vdb nb 10u
XMref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=14.5 pd=49.16 ps=61.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
Vz1 z1s 0 {vcm + 0.22}
Vz2 z2s 0 {vcm}
Va1 z1s z1 0 ac 0
Va2 z2s z2 0 ac 0
* X1: z2 selected
X1 z1 z2 y1 0 vdd vdd 0 outsel
XB1 y1 out1 nb vdd 0 outbuf
Cl1 out1 0 2p
* X2: z1 selected, on its own copies of z1 and z2
Vb1 z1s z1b 0 ac 0
Vb2 z2s z2b 0 ac 0
X2 z1b z2b y2 vdd 0 vdd 0 outsel
XB2 y2 out2 nb vdd 0 outbuf
Cl2 out2 0 2p
* 1 uA through each selected path for Ron (into the buffer gate side)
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
.endc
.end
