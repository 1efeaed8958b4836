* blk_ota: gm1 and gm2 transconductors
.param ref1=1.12 vd=1m
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vr1 r1 0 {ref1}
* gm1 at N = 24
Vi1 i1n 0 dc {ref1} ac 1
Ia1 t1a 0 72u
I41 t14 0 144u
Vo1a o1a 0 {vcm}
XG1 r1 i1n o1a t1a t14 t13 t12 t11 t10 vdd 0 ota_gm1
* gm2 at vcm
Va2p a2p 0 {vcm+vd/2}
Va2n a2n 0 {vcm-vd/2}
It2 t2s 0 144u
Vs2 t2a t2s 0
F2 t2b 0 Vs2 1
Vo2a o2a 0 {vcm}
Vo2b o2b 0 {vcm}
XG2A a2p vcm o2a t2a vdd 0 ota_gm2
XG2B a2n vcm o2b t2b vdd 0 ota_gm2
* gm2 hd3, 144 uA tail
It3 t3 0 144u
Vin3 i3n 0 dc {vcm} sin({vcm} 0.124 12e6)
Vo3 o3 0 {vcm}
XG2H vcm i3n o3 t3 vdd 0 ota_gm2
* gm1's HD3 is taken at ff's z1 swing (145 mV pk) and tuned code 6 (N = 14)
Ia4 t4 0 72u
I24 t42 0 36u
I14 t41 0 18u
Vin4 i4n 0 dc {ref1} sin({ref1} 0.145 12e6)
Vo4 o4 0 {vcm}
XG1H r1 i4n o4 t4 u44 u43 t42 t41 u40 vdd 0 ota_gm1
.control
set num_threads=1
set noaskquit
* operating point
op
let vt1 = v(t1a)
let vt2 = v(t2a)
let g2 = (i(vo2a) - i(vo2b))/1e-3*1e6
echo "tail1_v = $&vt1"
echo "tail2_v = $&vt2"
echo "gm2_us = $&g2"
ac lin 1 1e6 1e6
let g1 = mag(i(vo1a))*1e6
let gu = g1/24
echo "gm1_us = $&g1"
echo "gm1_unit_us = $&gu"
* gm2 table over IS2
dc It2 48u 228u 12u
let gm2 = (i(vo2a) - i(vo2b))/1e-3*1e6
let is2 = i(vs2)*1e6
let tl2 = v(t2a)
let gtab = gm2[0]
echo "gm2_is048_us = $&gtab"
let gtab = gm2[1]
echo "gm2_is060_us = $&gtab"
let gtab = gm2[2]
echo "gm2_is072_us = $&gtab"
let gtab = gm2[3]
echo "gm2_is084_us = $&gtab"
let gtab = gm2[4]
echo "gm2_is096_us = $&gtab"
let gtab = gm2[5]
echo "gm2_is108_us = $&gtab"
let gtab = gm2[6]
echo "gm2_is120_us = $&gtab"
let gtab = gm2[7]
echo "gm2_is132_us = $&gtab"
let gtab = gm2[8]
echo "gm2_is144_us = $&gtab"
let gtab = gm2[9]
echo "gm2_is156_us = $&gtab"
let gtab = gm2[10]
echo "gm2_is168_us = $&gtab"
let gtab = gm2[11]
echo "gm2_is180_us = $&gtab"
let gtab = gm2[12]
echo "gm2_is192_us = $&gtab"
let gtab = gm2[13]
echo "gm2_is204_us = $&gtab"
let gtab = gm2[14]
echo "gm2_is216_us = $&gtab"
let gtab = gm2[15]
echo "gm2_is228_us = $&gtab"
let t2top = tl2[15]
echo "tail2_top_v = $&t2top"
* gm2 law exponent
let lx = ln(is2)
let ly = ln(gm2)
let k2 = (mean(lx*ly) - mean(lx)*mean(ly))/(mean(lx*lx) - mean(lx)*mean(lx))
echo "gm2_law_exp = $&k2"
* output resistance
dc Vo1a 0.85 0.95 0.1
let ro1 = 0.1/(i(vo1a)[0] - i(vo1a)[1])/1000
echo "ro1_kohm = $&ro1"
set ro1v = $&ro1
dc Vo2a 0.85 0.95 0.1
let ro2 = 0.1/(i(vo2a)[0] - i(vo2a)[1])/1000
echo "ro2_kohm = $&ro2"
* the lower of the two
let rmin = ro2
if ro2 > $ro1v
  let rmin = $ro1v
end
echo "ro_kohm = $&rmin"
* hd3 of both outputs
tran 0.05n 500n 0 0.05n
linearize i(vo3) i(vo4) v(t3) v(t4)
let t = time
let w = 2*pi*12e6
* last four periods
let win = t ge 166.67e-9
let fwin = mean(win)
let io = i(vo3) - mean(i(vo3))
let c1 = mean(win*io*cos(w*t))
let s1 = mean(win*io*sin(w*t))
let c3 = mean(win*io*cos(3*w*t))
let s3 = mean(win*io*sin(3*w*t))
let c2 = mean(win*io*cos(2*w*t))
let s2 = mean(win*io*sin(2*w*t))
let hd3 = 100*sqrt(c3*c3 + s3*s3)/sqrt(c1*c1 + s1*s1)
let hd2 = 100*sqrt(c2*c2 + s2*s2)/sqrt(c1*c1 + s1*s1)
let i1pk = 2*sqrt(c1*c1 + s1*s1)/fwin*1e6
echo "gm2_i1_pk_ua = $&i1pk"
echo "gm2_hd3_pct = $&hd3"
echo "gm2_hd2_pct = $&hd2"
* lowest tail voltage
let t3w = v(t3) + (1 - win)*10
let t3min = vecmin(t3w)
echo "gm2_tail_min_v = $&t3min"
let io = i(vo4) - mean(i(vo4))
let c1 = mean(win*io*cos(w*t))
let s1 = mean(win*io*sin(w*t))
let c3 = mean(win*io*cos(3*w*t))
let s3 = mean(win*io*sin(3*w*t))
let c2 = mean(win*io*cos(2*w*t))
let s2 = mean(win*io*sin(2*w*t))
let hd3 = 100*sqrt(c3*c3 + s3*s3)/sqrt(c1*c1 + s1*s1)
let hd2 = 100*sqrt(c2*c2 + s2*s2)/sqrt(c1*c1 + s1*s1)
let i1pk = 2*sqrt(c1*c1 + s1*s1)/fwin*1e6
echo "gm1_i1_pk_ua = $&i1pk"
echo "gm1_hd3_pct = $&hd3"
echo "gm1_hd2_pct = $&hd2"
let t4w = v(t4) + (1 - win)*10
let t4min = vecmin(t4w)
echo "gm1_tail_min_v = $&t4min"
.endc
.end
