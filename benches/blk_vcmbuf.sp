blk_vcmbuf: vcm buffer
.options sparse
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
* nb as biasdac gives it
Iref vdb nb pwl(0 10u 5u 10u 5.001u 0 35u 0 35.001u 10u)
XMref nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=14.5 pd=49.16 ps=61.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
XMnbo nb pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* standby 5 to 35 us
Vpd pd 0 pwl(0 0 5u 0 5.001u {vdd} 35u {vdd} 35.001u 0)
Vpdb pdb 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 35u 0 35.001u {vdd})
Vsrc vsys 0 {vcm} ac 1
R10k vsys vref 10k
X1 vref vcm ref1 nb pdb vdd 0 vcmbuf
Iload 0 vcm dc 0 ac 1 pulse(0 100u 100n 1n 1n 200n 1)
* inroute's vcm side, ~0.7 pF
Cload vcm 0 1p
.control
set num_threads=1
op
let vcm_v = v(vcm)
let ref1_v = v(ref1)
let idd_ua = -i(vdd) * 1e6
echo "vcm_v = $&vcm_v"
set vcm0 = "$&vcm_v"
echo "ref1_v = $&ref1_v"
echo "idd_ua = $&idd_ua"
let a_v = v(x1.a)
let g2_v = v(x1.g2)
echo "node_a_v = $&a_v"
echo "node_g2_v = $&g2_v"
let g1_v = v(x1.g1)
echo "node_g1_v = $&g1_v"
let drop1_mv = (v(x1.a1) - v(x1.a)) * 1000
let drop2_mv = (v(x1.v2s) - v(vcm)) * 1000
let dropr_mv = (v(x1.r1s) - v(ref1)) * 1000
echo "m1s_cut_drop_mv = $&drop1_mv"
echo "m2s_cut_drop_mv = $&drop2_mv"
echo "mr1_cut_drop_mv = $&dropr_mv"
dc iload -150u 150u 10u
let dv = abs(v(vcm) - $vcm0) * 1000
let vcm_dv_mv = vecmax(dv)
echo "vcm_dv_mv = $&vcm_dv_mv"
tran 0.1n 300n
meas tran vlo min v(vcm) from=100n to=300n
meas tran vhi max v(vcm) from=100n to=300n
meas tran v0 find v(vcm) at=99n
meas tran rlo min v(vcm) from=250n to=300n
meas tran rhi max v(vcm) from=250n to=300n
let step_peak_mv = (vhi - v0) * 1000
let step_ring_mv = (rhi - rlo) * 1000
echo "step_peak_mv = $&step_peak_mv"
echo "step_ring_mv = $&step_ring_mv"
alter vsrc ac = 0
ac dec 20 1e4 2e9
let zo = mag(v(vcm))
meas ac zo_12m_ohm find zo at=12e6
meas ac zo_36m_ohm find zo at=36e6
meas ac zo_40m_ohm find zo at=40e6
meas ac zo_max40_ohm max zo from=1e4 to=40e6
meas ac zo_peak_ohm max zo from=1e4 to=2e9
meas ac zo_peak_f max_at zo from=1e4 to=2e9
let zo_peak_mhz = zo_peak_f / 1e6
echo "zo_12m_ohm = $&zo_12m_ohm"
echo "zo_36m_ohm = $&zo_36m_ohm"
echo "zo_40m_ohm = $&zo_40m_ohm"
echo "zo_max40_ohm = $&zo_max40_ohm"
echo "zo_peak_ohm = $&zo_peak_ohm"
echo "zo_peak_mhz = $&zo_peak_mhz"
alter iload ac = 0
alter vsrc ac = 1
noise v(vcm) vsrc lin 3 11.9e6 12.1e6 1
setplot noise1
let vn = onoise_spectrum[1] * 1e9
echo "vn_vcm_nv = $&vn"
let vr = onoise_r10k[1] * 1e9
echo "vn_r10k_nv = $&vr"
* standby and wake-up
option method=gear
save vcm ref1 vref pd vdd#branch
tran 2n 80u 0 20n
let idd = -i(vdd)
meas tran sb_idd avg idd from=30u to=35u
meas tran sb_vcm avg v(vcm) from=30u to=35u
let standby_ua = sb_idd * 1e6
echo "standby_ua = $&standby_ua"
echo "standby_vcm_v = $&sb_vcm"
meas tran fin_vcm avg v(vcm) from=79u to=80u
meas tran fin_ref1 avg v(ref1) from=79u to=80u
meas tran fin_idd avg idd from=79u to=80u
let out = (abs(v(vcm) - fin_vcm) gt 0.01) + (abs(v(ref1) - fin_ref1) gt 0.01) + (abs(idd - fin_idd) gt 0.01 * fin_idd)
let late = (out gt 0) * (time gt 35u) * (time - 35u)
let wake_us = vecmax(late) * 1e6
echo "wake_us = $&wake_us"
.endc
.end
