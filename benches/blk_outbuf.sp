blk_outbuf: output buffer
Vdd vdd 0 {vdd}
Iref vdd nb 10u
XMref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=14.5 pd=49.16 ps=61.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
Vin inp 0 dc {vcm} ac 1 sin({vcm} 0.124 12e6)
X1 inp out nb 0 vdd 0 outbuf
Cl out 0 2p
* standby buffer, own supply
Vdd2 vdd2 0 {vdd}
Vpd pd 0 pwl(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0)
* input held low in standby
Vin2 inp2 0 pwl(0 {vcm} 2u {vcm} 2.001u 0 22u 0 22.001u {vcm})
* nb as biasdac gives it
Iref2 vdd2 nb2 pwl(0 10u 2u 10u 2.001u 0 22u 0 22.001u 10u)
XMref2 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=14.5 pd=49.16 ps=61.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
XMnbo nb2 pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
X2 inp2 out2 nb2 pd vdd2 0 outbuf
Cl2 out2 0 2p
.control
set num_threads=1
op
let vdsat_sk = @m.x1.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_s = "$&vdsat_sk"
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let out_dc = v(out)
echo "out_dc_v = $&out_dc"
let vdsat_mv = vdsat_sk * 1000
echo "sink_vdsat_mv = $&vdsat_mv"
ac dec 100 1e5 3e9
let g = mag(v(out))
meas ac g_lf find g at=1e5
meas ac gain_12m find g at=12e6
let glim = g_lf / sqrt(2)
meas ac f3 when g = glim fall=1
let f3db_mhz = f3 / 1e6
echo "gain_12m = $&gain_12m"
echo "f3db_mhz = $&f3db_mhz"
save out
tran 0.2n 1333.33n 0 0.2n
linearize v(out)
let n = length(time)
let p0 = floor(n / 2)
let vo = v(out)[p0, n - 2]
let tt = time[p0, n - 2]
let w = 2 * pi * 12e6
let a1 = mean(vo * sin(w * tt))
let b1 = mean(vo * cos(w * tt))
let a3 = mean(vo * sin(3 * w * tt))
let b3 = mean(vo * cos(3 * w * tt))
let hd3_pct = sqrt(a3 * a3 + b3 * b3) / sqrt(a1 * a1 + b1 * b1) * 100
echo "hd3_pct = $&hd3_pct"
let vmin = vecmin(vo)
let sink_margin_mv = (vmin - $vdsat_s) * 1000
echo "sink_margin_mv = $&sink_margin_mv"
alter vin dc = 1.1
op
let out_z1_v = v(out)
echo "out_z1_v = $&out_z1_v"
* standby from 2 us
option method=gear
save vdd2#branch out2
tran 2n 22u 0 20n
let idd2 = -i(vdd2)
meas tran sb_idd avg idd2 from=17u to=22u
meas tran sb_out avg v(out2) from=17u to=22u
let standby_ua = sb_idd * 1e6
let standby_out_mv = sb_out * 1000
echo "standby_ua = $&standby_ua"
echo "standby_out_mv = $&standby_out_mv"
.endc
.end
