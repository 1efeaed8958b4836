* blk_ccii: CCII block bench
.param vyo=0 vz1dc=1.1 vz2dc={vcm}
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vcm vcm 0 {vcm}
Inb vdd nb 10u
XDn nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
Ipb pb 0 10u
XDp pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
* y drive, x load
Vy y 0 dc {vcm+vyo} ac 1
Vix x xr 0
R2 xr vcm 2k noisy=0
Iinj 0 x dc 0 ac 0
* z ports held and sensed
Vz1 z1 0 dc {vz1dc} ac 0
Vz2 z2 0 dc {vz2dc} ac 0
Vz3 z3 0 dc {vcm} ac 0
Hn2 nz2 0 Vz2 1
X1 y x x z1 z2 z3 nb pb vddc 0 ccii
.options sparse
.control
set num_threads=1
set noaskquit
* idle operating point
op
let idd_ua = -i(vddc)*1e6
echo "idd_ua = $&idd_ua"
let vx_mv = (v(x)-v(y))*1000
echo "x_offset_mv = $&vx_mv"
* headroom at the swing ends
set wv = 10
set worstdev = none
foreach case 0 1 2
  if $case = 1
    alterparam vyo=0.13
    alterparam vz1dc=1.28
    alterparam vz2dc=1.03
  end
  if $case = 2
    alterparam vyo=-0.13
    alterparam vz1dc=0.92
    alterparam vz2dc=0.77
  end
  if $case > 0
    reset
    op
  end
  let tl = v(x1.tl)
  echo "tail_v_case$case = $&tl"
  let mgn = abs(@m.x1.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmt.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmt_case$case
  end
  let mgn = abs(@m.x1.xmnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnx.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmnx_case$case
  end
  let mgn = abs(@m.x1.xmncx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmncx.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmncx_case$case
  end
  let mgn = abs(@m.x1.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmn1_case$case
  end
  let mgn = abs(@m.x1.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnc1.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmnc1_case$case
  end
  let mgn = abs(@m.x1.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmn2_case$case
  end
  let mgn = abs(@m.x1.xmnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnc2.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmnc2_case$case
  end
  let mgn = abs(@m.x1.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmn3_case$case
  end
  let mgn = abs(@m.x1.xmnc3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmnc3.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmnc3_case$case
  end
  let mgn = abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xm1_case$case
  end
  let mgn = abs(@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xm2_case$case
  end
  let mgn = abs(@m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xm3_case$case
  end
  let mgn = abs(@m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xm4_case$case
  end
  let mgn = abs(@m.x1.xmpx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmpx.msky130_fd_pr__pfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmpx_case$case
  end
  let mgn = abs(@m.x1.xmpcx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpcx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmpcx_case$case
  end
  let mgn = abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmp1_case$case
  end
  let mgn = abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmp2_case$case
  end
  let mgn = abs(@m.x1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmpc2_case$case
  end
  let mgn = abs(@m.x1.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmp3_case$case
  end
  let mgn = abs(@m.x1.xmpc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmpc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmpc3_case$case
  end
  let mgn = abs(@m.x1.xmr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmr.msky130_fd_pr__pfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmr_case$case
  end
  let mgn = abs(@m.x1.xmrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xmrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmrc_case$case
  end
  let mgn = abs(@m.x1.xmrn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmrn.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmrn_case$case
  end
  let mgn = abs(@m.x1.xmbq2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xmbq2.msky130_fd_pr__nfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmbq2_case$case
  end
  let mgn = abs(@m.x1.xmbn2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xmbn2.msky130_fd_pr__pfet_01v8[vdsat])
  if mgn < $wv
    set wv = $&mgn
    set worstdev = xmbn2_case$case
  end
end
let worst_mv = $wv*1000
echo "sat_margin_min_mv = $&worst_mv"
echo "sat_margin_min_at: $worstdev"
alterparam vyo=0
alterparam vz1dc=1.1
alterparam vz2dc={vcm}
reset
* y to x and z
ac dec 40 100k 2G
let beta_v = v(x)/v(y)
let ab = (i(vz1)/i(vix))*beta_v
let mb = mag(beta_v)
let ma1 = mag(i(vz1)/i(vix))
let ma2 = mag(i(vz2)/i(vix))
let ma3 = mag(i(vz3)/i(vix))
let pab = 180/pi*cph(ab)
meas ac beta find mb at=1e6
meas ac alpha_z1 find ma1 at=1e6
meas ac alpha_z2 find ma2 at=1e6
meas ac alpha_z3 find ma3 at=1e6
* excess phase, negative is lag
meas ac excess_deg find pab at=12e6
* same on the z2 copy
let ab2 = (i(vz2)/i(vix))*beta_v
let pab2 = 180/pi*cph(ab2)
meas ac excess_z2_deg find pab2 at=12e6
meas ac beta_peak max mb from=10e6 to=2e9
* rx by injection into x
alter @vy[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100k 2G
let rxv = mag(1/(1/v(x) - 1/2000))
meas ac rx_ohm find rxv at=12e6
meas ac rx_1mhz_ohm find rxv at=1e6
* rz of z2
alter @iinj[acmag] = 0
alter @vz2[acmag] = 1
ac dec 40 100k 2G
let rzv = mag(1/i(vz2))/1000
* cz from the admittance
let czv = -imag(i(vz2))/(2*pi*frequency)*1e15
meas ac cz2_ff find czv at=12e6
meas ac rz_kohm find rzv at=1e6
meas ac rz_12mhz_kohm find rzv at=12e6
* z2 current noise
alter @vz2[acmag] = 0
* indices 20, 40 and 60 are 100 kHz, 1 MHz and 10 MHz at 20 points a decade from 10 kHz
noise v(nz2) vy dec 20 10k 100MEG
setplot previous
let inz = onoise_spectrum*1e12
let n100k = inz[20]
let n1m = inz[40]
let n10m = inz[60]
echo "inoise_z2_100khz_pa = $&n100k"
echo "inoise_z2_1mhz_pa = $&n1m"
echo "inoise_z2_10mhz_pa = $&n10m"
.endc
.end
