PENMIX blk_otadac: gm of each transconductor at every DAC code, tail from the real biasdac
.param c1=0 c2=0
.include benches/codes.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xdac iref is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 0 vdd 0 vdd ta t4 t3 t2 t1 t0 is2 nb pb vdd 0 biasdac
Vr1 ref1 0 {vcm + 0.22}
Vi1 in1 0 dc {vcm + 0.22} ac 1
Xg1 ref1 in1 o1 ta t4 t3 t2 t1 t0 vdd 0 ota_gm1
Vo1 o1 0 {vcm}
Vr2 ref2 0 {vcm}
Vi2 in2 0 dc {vcm} ac 1
Xg2 ref2 in2 o2 is2 vdd 0 ota_gm2
Vo2 o2 0 {vcm}
.control
set filetype=binary
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam c1 = $code
  alterparam c2 = $code
  reset
  ac lin 1 1e6 1e6
  let g1 = mag(i(vo1)) * 1e6
  let g2 = mag(i(vo2)) * 1e6
  let cc = $code
  echo "gm1_c$code = $&g1"
  if cc lt 16
    echo "gm2_c$code = $&g2"
  end
end
.endc
.end
