blk_biasdac: trim DAC currents
.param vo=0.3
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Voa oa 0 {vo}
Vo4 o4 0 {vo}
Vo3 o3 0 {vo}
Vo2 o2 0 {vo}
Vo1 o1 0 {vo}
Vo0 o0 0 {vo}
Voq oq 0 {vo}
Va4 a4 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u 0 6u 0 6.01u 0 8u 0 8.01u 0 10u 0 10.01u 0 12u 0 12.01u 0 14u 0 14.01u 0 16u 0 16.01u 0 18u 0 18.01u 0 20u 0 20.01u 0 22u 0 22.01u 0 24u 0 24.01u 0 26u 0 26.01u 0 28u 0 28.01u 0 30u 0 30.01u 0 32u 0 32.01u {vdd} 34u {vdd} 34.01u {vdd} 36u {vdd} 36.01u {vdd} 38u {vdd} 38.01u {vdd} 40u {vdd} 40.01u {vdd} 42u {vdd} 42.01u {vdd} 44u {vdd} 44.01u {vdd} 46u {vdd} 46.01u {vdd} 48u {vdd} 48.01u {vdd} 50u {vdd} 50.01u {vdd} 52u {vdd} 52.01u {vdd} 54u {vdd} 54.01u {vdd} 56u {vdd} 56.01u {vdd} 58u {vdd} 58.01u {vdd} 60u {vdd} 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Va3 a3 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u 0 6u 0 6.01u 0 8u 0 8.01u 0 10u 0 10.01u 0 12u 0 12.01u 0 14u 0 14.01u 0 16u 0 16.01u {vdd} 18u {vdd} 18.01u {vdd} 20u {vdd} 20.01u {vdd} 22u {vdd} 22.01u {vdd} 24u {vdd} 24.01u {vdd} 26u {vdd} 26.01u {vdd} 28u {vdd} 28.01u {vdd} 30u {vdd} 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u 0 36u 0 36.01u 0 38u 0 38.01u 0 40u 0 40.01u 0 42u 0 42.01u 0 44u 0 44.01u 0 46u 0 46.01u 0 48u 0 48.01u {vdd} 50u {vdd} 50.01u {vdd} 52u {vdd} 52.01u {vdd} 54u {vdd} 54.01u {vdd} 56u {vdd} 56.01u {vdd} 58u {vdd} 58.01u {vdd} 60u {vdd} 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Va2 a2 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u 0 6u 0 6.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u {vdd} 12u {vdd} 12.01u {vdd} 14u {vdd} 14.01u {vdd} 16u {vdd} 16.01u 0 18u 0 18.01u 0 20u 0 20.01u 0 22u 0 22.01u 0 24u 0 24.01u {vdd} 26u {vdd} 26.01u {vdd} 28u {vdd} 28.01u {vdd} 30u {vdd} 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u 0 36u 0 36.01u 0 38u 0 38.01u 0 40u 0 40.01u {vdd} 42u {vdd} 42.01u {vdd} 44u {vdd} 44.01u {vdd} 46u {vdd} 46.01u {vdd} 48u {vdd} 48.01u 0 50u 0 50.01u 0 52u 0 52.01u 0 54u 0 54.01u 0 56u 0 56.01u {vdd} 58u {vdd} 58.01u {vdd} 60u {vdd} 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Va1 a1 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u {vdd} 6u {vdd} 6.01u {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u 0 12u 0 12.01u {vdd} 14u {vdd} 14.01u {vdd} 16u {vdd} 16.01u 0 18u 0 18.01u 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u {vdd} 24u {vdd} 24.01u 0 26u 0 26.01u 0 28u 0 28.01u {vdd} 30u {vdd} 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u 0 36u 0 36.01u {vdd} 38u {vdd} 38.01u {vdd} 40u {vdd} 40.01u 0 42u 0 42.01u 0 44u 0 44.01u {vdd} 46u {vdd} 46.01u {vdd} 48u {vdd} 48.01u 0 50u 0 50.01u 0 52u 0 52.01u {vdd} 54u {vdd} 54.01u {vdd} 56u {vdd} 56.01u 0 58u 0 58.01u 0 60u 0 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Va0 a0 0 pwl(0u 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0 14u 0 14.01u {vdd} 16u {vdd} 16.01u 0 18u 0 18.01u {vdd} 20u {vdd} 20.01u 0 22u 0 22.01u {vdd} 24u {vdd} 24.01u 0 26u 0 26.01u {vdd} 28u {vdd} 28.01u 0 30u 0 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u {vdd} 36u {vdd} 36.01u 0 38u 0 38.01u {vdd} 40u {vdd} 40.01u 0 42u 0 42.01u {vdd} 44u {vdd} 44.01u 0 46u 0 46.01u {vdd} 48u {vdd} 48.01u 0 50u 0 50.01u {vdd} 52u {vdd} 52.01u 0 54u 0 54.01u {vdd} 56u {vdd} 56.01u 0 58u 0 58.01u {vdd} 60u {vdd} 60.01u 0 62u 0 62.01u {vdd} 64u {vdd})
Vc3 c3 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u 0 6u 0 6.01u 0 8u 0 8.01u 0 10u 0 10.01u 0 12u 0 12.01u 0 14u 0 14.01u 0 16u 0 16.01u {vdd} 18u {vdd} 18.01u {vdd} 20u {vdd} 20.01u {vdd} 22u {vdd} 22.01u {vdd} 24u {vdd} 24.01u {vdd} 26u {vdd} 26.01u {vdd} 28u {vdd} 28.01u {vdd} 30u {vdd} 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u 0 36u 0 36.01u 0 38u 0 38.01u 0 40u 0 40.01u 0 42u 0 42.01u 0 44u 0 44.01u 0 46u 0 46.01u 0 48u 0 48.01u {vdd} 50u {vdd} 50.01u {vdd} 52u {vdd} 52.01u {vdd} 54u {vdd} 54.01u {vdd} 56u {vdd} 56.01u {vdd} 58u {vdd} 58.01u {vdd} 60u {vdd} 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Vc2 c2 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u 0 6u 0 6.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u {vdd} 12u {vdd} 12.01u {vdd} 14u {vdd} 14.01u {vdd} 16u {vdd} 16.01u 0 18u 0 18.01u 0 20u 0 20.01u 0 22u 0 22.01u 0 24u 0 24.01u {vdd} 26u {vdd} 26.01u {vdd} 28u {vdd} 28.01u {vdd} 30u {vdd} 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u 0 36u 0 36.01u 0 38u 0 38.01u 0 40u 0 40.01u {vdd} 42u {vdd} 42.01u {vdd} 44u {vdd} 44.01u {vdd} 46u {vdd} 46.01u {vdd} 48u {vdd} 48.01u 0 50u 0 50.01u 0 52u 0 52.01u 0 54u 0 54.01u 0 56u 0 56.01u {vdd} 58u {vdd} 58.01u {vdd} 60u {vdd} 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Vc1 c1 0 pwl(0u 0 2u 0 2.01u 0 4u 0 4.01u {vdd} 6u {vdd} 6.01u {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u 0 12u 0 12.01u {vdd} 14u {vdd} 14.01u {vdd} 16u {vdd} 16.01u 0 18u 0 18.01u 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u {vdd} 24u {vdd} 24.01u 0 26u 0 26.01u 0 28u 0 28.01u {vdd} 30u {vdd} 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u 0 36u 0 36.01u {vdd} 38u {vdd} 38.01u {vdd} 40u {vdd} 40.01u 0 42u 0 42.01u 0 44u 0 44.01u {vdd} 46u {vdd} 46.01u {vdd} 48u {vdd} 48.01u 0 50u 0 50.01u 0 52u 0 52.01u {vdd} 54u {vdd} 54.01u {vdd} 56u {vdd} 56.01u 0 58u 0 58.01u 0 60u 0 60.01u {vdd} 62u {vdd} 62.01u {vdd} 64u {vdd})
Vc0 c0 0 pwl(0u 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0 14u 0 14.01u {vdd} 16u {vdd} 16.01u 0 18u 0 18.01u {vdd} 20u {vdd} 20.01u 0 22u 0 22.01u {vdd} 24u {vdd} 24.01u 0 26u 0 26.01u {vdd} 28u {vdd} 28.01u 0 30u 0 30.01u {vdd} 32u {vdd} 32.01u 0 34u 0 34.01u {vdd} 36u {vdd} 36.01u 0 38u 0 38.01u {vdd} 40u {vdd} 40.01u 0 42u 0 42.01u {vdd} 44u {vdd} 44.01u 0 46u 0 46.01u {vdd} 48u {vdd} 48.01u 0 50u 0 50.01u {vdd} 52u {vdd} 52.01u 0 54u 0 54.01u {vdd} 56u {vdd} 56.01u 0 58u 0 58.01u {vdd} 60u {vdd} 60.01u 0 62u 0 62.01u {vdd} 64u {vdd})
X1 iref a4 a3 a2 a1 a0 c3 c2 c1 c0 0 vdd 0 vdd oa o4 o3 o2 o1 o0 oq nb pb vdd 0 biasdac
* all-pass law instance
Iref3 vdd iref3 10u
Voq3 oq3 0 {vo}
X3 iref3 a4 a3 a2 a1 a0 c3 c2 c1 c0 vdd 0 0 vdd oa3 oa3 oa3 oa3 oa3 oa3 oq3 nb3 pb3 vdd 0 biasdac
Voa3 oa3 0 {vo}
* standby instance, own supply
Vdd4 vdd4 0 {vdd}
Iref4 vdd4 iref4 10u
Vo4s o4s 0 {vo}
X4 iref4 vdd4 vdd4 vdd4 vdd4 vdd4 vdd4 vdd4 vdd4 vdd4 0 vdd4 vdd4 0 o4s o4s o4s o4s o4s o4s o4s nb4 pb4 vdd4 0 biasdac
* compliance instance at top codes
Iref2 vdd iref2 10u
Vlo lo 0 0.3
Vl1 lo l1 0
Vl2 lo l2 0
X2 iref2 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd l1 l1 l1 l1 l1 l1 l2 nb2 pb2 vdd 0 biasdac
* use gear, as the trapezoidal rule rings point to point on the output currents after a code edge.
.options method=gear
.control
set num_threads=1
op
let nb_v = v(nb)
let pb_vsg_v = v(vdd) - v(pb)
let iref_v = v(iref)
* bias legs per instance
let idd_bias_ua = -i(vdd) * 1e6 / 3
echo "nb_v = $&nb_v"
echo "pb_vsg_v = $&pb_vsg_v"
echo "iref_v = $&iref_v"
echo "idd_bias_ua = $&idd_bias_ua"
tran 2n 64u 0 20n
let i1 = -(i(voa) + i(vo4) + i(vo3) + i(vo2) + i(vo1) + i(vo0)) * 1e6
let i2 = -i(voq) * 1e6
let is1 = vector(32) * 0 - 1
let is2 = vector(16) * 0 - 1
let c = 0
while c lt 32
  let ts = (c + 1) * 2u - 10n
  meas tran m1 find i1 at=ts
  meas tran m2 find i2 at=ts
  let is1[c] = m1
  if c lt 16
    let is2[c] = m2
  end
  let c = c + 1
end
let x = is1[0]
echo "is1_c00_ua = $&x"
let x = is1[1]
echo "is1_c01_ua = $&x"
let x = is1[2]
echo "is1_c02_ua = $&x"
let x = is1[3]
echo "is1_c03_ua = $&x"
let x = is1[4]
echo "is1_c04_ua = $&x"
let x = is1[5]
echo "is1_c05_ua = $&x"
let x = is1[6]
echo "is1_c06_ua = $&x"
let x = is1[7]
echo "is1_c07_ua = $&x"
let x = is1[8]
echo "is1_c08_ua = $&x"
let x = is1[9]
echo "is1_c09_ua = $&x"
let x = is1[10]
echo "is1_c10_ua = $&x"
let x = is1[11]
echo "is1_c11_ua = $&x"
let x = is1[12]
echo "is1_c12_ua = $&x"
let x = is1[13]
echo "is1_c13_ua = $&x"
let x = is1[14]
echo "is1_c14_ua = $&x"
let x = is1[15]
echo "is1_c15_ua = $&x"
let x = is1[16]
echo "is1_c16_ua = $&x"
let x = is1[17]
echo "is1_c17_ua = $&x"
let x = is1[18]
echo "is1_c18_ua = $&x"
let x = is1[19]
echo "is1_c19_ua = $&x"
let x = is1[20]
echo "is1_c20_ua = $&x"
let x = is1[21]
echo "is1_c21_ua = $&x"
let x = is1[22]
echo "is1_c22_ua = $&x"
let x = is1[23]
echo "is1_c23_ua = $&x"
let x = is1[24]
echo "is1_c24_ua = $&x"
let x = is1[25]
echo "is1_c25_ua = $&x"
let x = is1[26]
echo "is1_c26_ua = $&x"
let x = is1[27]
echo "is1_c27_ua = $&x"
let x = is1[28]
echo "is1_c28_ua = $&x"
let x = is1[29]
echo "is1_c29_ua = $&x"
let x = is1[30]
echo "is1_c30_ua = $&x"
let x = is1[31]
echo "is1_c31_ua = $&x"
let x = is2[0]
echo "is2_c00_ua = $&x"
let x = is2[1]
echo "is2_c01_ua = $&x"
let x = is2[2]
echo "is2_c02_ua = $&x"
let x = is2[3]
echo "is2_c03_ua = $&x"
let x = is2[4]
echo "is2_c04_ua = $&x"
let x = is2[5]
echo "is2_c05_ua = $&x"
let x = is2[6]
echo "is2_c06_ua = $&x"
let x = is2[7]
echo "is2_c07_ua = $&x"
let x = is2[8]
echo "is2_c08_ua = $&x"
let x = is2[9]
echo "is2_c09_ua = $&x"
let x = is2[10]
echo "is2_c10_ua = $&x"
let x = is2[11]
echo "is2_c11_ua = $&x"
let x = is2[12]
echo "is2_c12_ua = $&x"
let x = is2[13]
echo "is2_c13_ua = $&x"
let x = is2[14]
echo "is2_c14_ua = $&x"
let x = is2[15]
echo "is2_c15_ua = $&x"
let is1_lsb_ua = (is1[31] - is1[0]) / 31
let is2_lsb_ua = (is2[15] - is2[0]) / 15
let is1_offset_lsb = is1[0] / is1_lsb_ua
let is2_offset_lsb = is2[0] / is2_lsb_ua
let st1 = is1[1,31] - is1[0,30]
let st2 = is2[1,15] - is2[0,14]
let is1_dnl_lsb = vecmax(abs(st1 / is1_lsb_ua - 1))
let is2_dnl_lsb = vecmax(abs(st2 / is2_lsb_ua - 1))
let monotonic = (vecmin(st1) gt 0) & (vecmin(st2) gt 0)
echo "is1_lsb_ua = $&is1_lsb_ua"
echo "is2_lsb_ua = $&is2_lsb_ua"
echo "is1_offset_lsb = $&is1_offset_lsb"
echo "is2_offset_lsb = $&is2_offset_lsb"
echo "is1_dnl_lsb = $&is1_dnl_lsb"
echo "is2_dnl_lsb = $&is2_dnl_lsb"
echo "monotonic = $&monotonic"
* all-pass law
let i3 = -i(voq3) * 1e6
let is2ap = vector(16) * 0 - 1
let c = 0
while c lt 16
  let ts = (c + 1) * 2u - 10n
  meas tran m3 find i3 at=ts
  let is2ap[c] = m3
  let c = c + 1
end
let x = is2ap[0]
echo "is2ap_c00_ua = $&x"
let x = is2ap[1]
echo "is2ap_c01_ua = $&x"
let x = is2ap[2]
echo "is2ap_c02_ua = $&x"
let x = is2ap[3]
echo "is2ap_c03_ua = $&x"
let x = is2ap[4]
echo "is2ap_c04_ua = $&x"
let x = is2ap[5]
echo "is2ap_c05_ua = $&x"
let x = is2ap[6]
echo "is2ap_c06_ua = $&x"
let x = is2ap[7]
echo "is2ap_c07_ua = $&x"
let x = is2ap[8]
echo "is2ap_c08_ua = $&x"
let x = is2ap[9]
echo "is2ap_c09_ua = $&x"
let x = is2ap[10]
echo "is2ap_c10_ua = $&x"
let x = is2ap[11]
echo "is2ap_c11_ua = $&x"
let x = is2ap[12]
echo "is2ap_c12_ua = $&x"
let x = is2ap[13]
echo "is2ap_c13_ua = $&x"
let x = is2ap[14]
echo "is2ap_c14_ua = $&x"
let x = is2ap[15]
echo "is2ap_c15_ua = $&x"
let is2ap_lsb_ua = (is2ap[15] - is2ap[0]) / 15
let is2ap_offset_lsb = is2ap[0] / is2ap_lsb_ua
let st3 = is2ap[1,15] - is2ap[0,14]
let is2ap_dnl_lsb = vecmax(abs(st3 / is2ap_lsb_ua - 1))
let monotonic_ap = vecmin(st3) gt 0
echo "is2ap_lsb_ua = $&is2ap_lsb_ua"
echo "is2ap_offset_lsb = $&is2ap_offset_lsb"
echo "is2ap_dnl_lsb = $&is2ap_dnl_lsb"
echo "monotonic_ap = $&monotonic_ap"
* standby current, late
meas tran i4avg avg i(vdd4) from=60u to=64u
let standby_na = -i4avg * 1e9
echo "standby_na = $&standby_na"
* settling after the major carries
let ifin = is1[16]
meas tran is1_step_min_ua min i1 from=32u to=33.99u
let err = abs(i1 - ifin) - 0.01 * ifin
meas tran tset when err = 0 cross=last from=32u to=33.99u
let settle_ns = (tset - 32u) * 1e9
echo "settle_ns = $&settle_ns"
let ifin2 = is2[8]
meas tran is2_step_min_ua min i2 from=16u to=17.99u
let err2 = abs(i2 - ifin2) - 0.01 * ifin2
meas tran tset2 when err2 = 0 cross=last from=16u to=17.99u
let settle2_ns = (tset2 - 16u) * 1e9
echo "settle2_ns = $&settle2_ns"
* compliance at top codes
dc Vlo 0.1 0.3 0.2
let h1 = -i(vl1)
let h2 = -i(vl2)
let is1_at_100mv_pct = 100 * h1[0] / h1[1]
let is2_at_100mv_pct = 100 * h2[0] / h2[1]
echo "is1_at_100mv_pct = $&is1_at_100mv_pct"
echo "is2_at_100mv_pct = $&is2_at_100mv_pct"
.endc
.end
