blk_outbuf: output buffer gain, bandwidth, third harmonic and sink headroom into 2 pF
Vdd vdd 0 {vdd}
Iref vdd nb 10u
XMref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=14.5 pd=49.16 ps=61.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
Vin inp 0 dc {vcm} ac 1 sin({vcm} 0.124 12e6)
X1 inp out nb vdd 0 outbuf
Cl out 0 2p
.control
set num_threads=1
op
let vds_sk = v(out)
let vdsat_sk = @m.x1.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_s = "$&vdsat_sk"
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
echo "out_dc_v = $&vds_sk"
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
.endc
.end
