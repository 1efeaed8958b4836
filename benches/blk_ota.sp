* blk_ota: gm1 and gm2 transconductors with ideal tail sinks (gm tables, power-law exponents, ro, tail voltage, HD3 of
* gm2 and gm1 at their worst-case swings, tail minimum over the sine)
* Models, temperature, {vdd} and {vcm} come from signoff. Two copies of each ota, inputs split by +-0.5 mV, share one
* tail current (F copies the swept source), so gm = (i_a - i_b) / 1 mV from one DC sweep; outputs held at 0.9 V.
.param ref1=1.1 vd=1m
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vr1 r1 0 {ref1}
* gm1 at ref1, the DAC tail swept as It1
Va1p a1p 0 {ref1+vd/2}
Va1n a1n 0 {ref1-vd/2}
It1 t1s 0 150u
Vs1 t1a t1s 0
F1 t1b 0 Vs1 1
Vo1a o1a 0 {vcm}
Vo1b o1b 0 {vcm}
XG1A a1p r1 o1a t1a vdd 0 ota_gm1
XG1B a1n r1 o1b t1b vdd 0 ota_gm1
* gm2 at vcm
Va2p a2p 0 {vcm+vd/2}
Va2n a2n 0 {vcm-vd/2}
It2 t2s 0 80u
Vs2 t2a t2s 0
F2 t2b 0 Vs2 1
Vo2a o2a 0 {vcm}
Vo2b o2b 0 {vcm}
XG2A a2p vcm o2a t2a vdd 0 ota_gm2
XG2B a2n vcm o2b t2b vdd 0 ota_gm2
* gm2 for HD3: inn driven by a 12 MHz sine, inp at vcm, tail 80 uA, output held at 0.9 V
It3 t3 0 80u
Vin3 i3n 0 dc {vcm} sin({vcm} 0.124 12e6)
Vo3 o3 0 {vcm}
XG2H vcm i3n o3 t3 vdd 0 ota_gm2
* gm1 for HD3: inn driven by a 12 MHz sine of 145 mV pk at ref1 (z1's swing at ff), inp at ref1, tail 90 uA
* (the low IS1 code that ff trims to), output held at 0.9 V
It4 t4 0 90u
Vin4 i4n 0 dc {ref1} sin({ref1} 0.145 12e6)
Vo4 o4 0 {vcm}
XG1H r1 i4n o4 t4 vdd 0 ota_gm1
.control
set num_threads=1
set noaskquit
* --- operating point at the design currents ---
op
let g1 = (i(vo1a) - i(vo1b))/1e-3*1e6
let g2 = (i(vo2a) - i(vo2b))/1e-3*1e6
echo "gm1_us = $&g1"
echo "gm2_us = $&g2"
let vt1 = v(t1a)
let vt2 = v(t2a)
echo "tail1_v = $&vt1"
echo "tail2_v = $&vt2"
* --- gm1 table, IS1 = 10 ... 320 uA ---
dc It1 10u 320u 10u
let gm1 = (i(vo1a) - i(vo1b))/1e-3*1e6
let is1 = i(vs1)*1e6
let gtab = gm1[0]
echo "gm1_is010_us = $&gtab"
let gtab = gm1[1]
echo "gm1_is020_us = $&gtab"
let gtab = gm1[2]
echo "gm1_is030_us = $&gtab"
let gtab = gm1[3]
echo "gm1_is040_us = $&gtab"
let gtab = gm1[4]
echo "gm1_is050_us = $&gtab"
let gtab = gm1[5]
echo "gm1_is060_us = $&gtab"
let gtab = gm1[6]
echo "gm1_is070_us = $&gtab"
let gtab = gm1[7]
echo "gm1_is080_us = $&gtab"
let gtab = gm1[8]
echo "gm1_is090_us = $&gtab"
let gtab = gm1[9]
echo "gm1_is100_us = $&gtab"
let gtab = gm1[10]
echo "gm1_is110_us = $&gtab"
let gtab = gm1[11]
echo "gm1_is120_us = $&gtab"
let gtab = gm1[12]
echo "gm1_is130_us = $&gtab"
let gtab = gm1[13]
echo "gm1_is140_us = $&gtab"
let gtab = gm1[14]
echo "gm1_is150_us = $&gtab"
let gtab = gm1[15]
echo "gm1_is160_us = $&gtab"
let gtab = gm1[16]
echo "gm1_is170_us = $&gtab"
let gtab = gm1[17]
echo "gm1_is180_us = $&gtab"
let gtab = gm1[18]
echo "gm1_is190_us = $&gtab"
let gtab = gm1[19]
echo "gm1_is200_us = $&gtab"
let gtab = gm1[20]
echo "gm1_is210_us = $&gtab"
let gtab = gm1[21]
echo "gm1_is220_us = $&gtab"
let gtab = gm1[22]
echo "gm1_is230_us = $&gtab"
let gtab = gm1[23]
echo "gm1_is240_us = $&gtab"
let gtab = gm1[24]
echo "gm1_is250_us = $&gtab"
let gtab = gm1[25]
echo "gm1_is260_us = $&gtab"
let gtab = gm1[26]
echo "gm1_is270_us = $&gtab"
let gtab = gm1[27]
echo "gm1_is280_us = $&gtab"
let gtab = gm1[28]
echo "gm1_is290_us = $&gtab"
let gtab = gm1[29]
echo "gm1_is300_us = $&gtab"
let gtab = gm1[30]
echo "gm1_is310_us = $&gtab"
let gtab = gm1[31]
echo "gm1_is320_us = $&gtab"
* exponent of gm1 against IS1, least squares in log-log over 50 ... 320 uA (indices 4 ... 31)
let lx = ln(is1[4,31])
let ly = ln(gm1[4,31])
let k1 = (mean(lx*ly) - mean(lx)*mean(ly))/(mean(lx*lx) - mean(lx)*mean(lx))
echo "gm1_law_exp = $&k1"
* --- gm2 table, IS2 = 10 ... 160 uA ---
dc It2 10u 160u 10u
let gm2 = (i(vo2a) - i(vo2b))/1e-3*1e6
let is2 = i(vs2)*1e6
let gtab = gm2[0]
echo "gm2_is010_us = $&gtab"
let gtab = gm2[1]
echo "gm2_is020_us = $&gtab"
let gtab = gm2[2]
echo "gm2_is030_us = $&gtab"
let gtab = gm2[3]
echo "gm2_is040_us = $&gtab"
let gtab = gm2[4]
echo "gm2_is050_us = $&gtab"
let gtab = gm2[5]
echo "gm2_is060_us = $&gtab"
let gtab = gm2[6]
echo "gm2_is070_us = $&gtab"
let gtab = gm2[7]
echo "gm2_is080_us = $&gtab"
let gtab = gm2[8]
echo "gm2_is090_us = $&gtab"
let gtab = gm2[9]
echo "gm2_is100_us = $&gtab"
let gtab = gm2[10]
echo "gm2_is110_us = $&gtab"
let gtab = gm2[11]
echo "gm2_is120_us = $&gtab"
let gtab = gm2[12]
echo "gm2_is130_us = $&gtab"
let gtab = gm2[13]
echo "gm2_is140_us = $&gtab"
let gtab = gm2[14]
echo "gm2_is150_us = $&gtab"
let gtab = gm2[15]
echo "gm2_is160_us = $&gtab"
* exponent of gm2 against IS2 over 50 ... 160 uA (indices 4 ... 15)
let lx = ln(is2[4,15])
let ly = ln(gm2[4,15])
let k2 = (mean(lx*ly) - mean(lx)*mean(ly))/(mean(lx*lx) - mean(lx)*mean(lx))
echo "gm2_law_exp = $&k2"
* --- output resistance at the design currents: output swept 0.85 ... 0.95 V ---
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
* --- HD3 of gm2's output current, 124 mV pk at 12 MHz on inn, 80 uA tail; of gm1's, 145 mV pk, 90 uA ---
tran 0.05n 500n 0 0.05n
linearize i(vo3) i(vo4) v(t3) v(t4)
let t = time
let w = 2*pi*12e6
* window: the last four periods (166.67 ... 500 ns), a whole number of periods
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
* the tail's lowest voltage over the sine (DR1: the DAC's output stays saturated at the signal peaks)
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
