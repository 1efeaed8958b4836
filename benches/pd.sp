PENMIX pd: standby and wake-up
.include spice/mccta.spice
.include spice/penmix.spice
Vdd vdd 0 {vdd}
Vrefsys vrefsys 0 {vcm}
Rrefsys vrefsys vref 10k
Iref vdd iref 10u
Vz3 iz3 0 {vcm}
Vsrc src 0 {vcm}
Rsrc src in 50
* two standby windows
* band-pass 16/8, then low-pass 11/5
Vpd pd 0 pwl(0 0 5u 0 5.001u {vdd} 35u {vdd} 35.001u 0 75u 0 75.001u {vdd} 105u {vdd} 105.001u 0)
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 pwl(0 {vdd} 85u {vdd} 85.001u 0)
Vc14 is1b4 0 pwl(0 {vdd} 85u {vdd} 85.001u 0)
Vc13 is1b3 0 pwl(0 0 85u 0 85.001u {vdd})
Vc12 is1b2 0 0
Vc11 is1b1 0 pwl(0 0 85u 0 85.001u {vdd})
Vc10 is1b0 0 pwl(0 0 85u 0 85.001u {vdd})
Vc23 is2b3 0 pwl(0 {vdd} 85u {vdd} 85.001u 0)
Vc22 is2b2 0 pwl(0 0 85u 0 85.001u {vdd})
Vc21 is2b1 0 0
Vc20 is2b0 0 pwl(0 0 85u 0 85.001u {vdd})
Xdut vdd 0 in out vref iref m2 m1 m0 pd is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 iz3 penmix
Cload out 0 2p
* use gear, as the trapezoidal rule rings point to point on the supply current.
.options method=gear
.save v(xdut.vcm) v(xdut.y) v(xdut.x) v(out) v(xdut.z1) v(xdut.z2) v(xdut.ref1) v(xdut.nb) i(vdd)
.control
set num_threads=1
tran 5n 150u 0 20n
let idd = -i(vdd)

* standby, late in each window
meas tran sb_a avg idd from=30u to=35u
meas tran sb_b avg idd from=100u to=105u
let standby_ua = 1e6 * max(sb_a, sb_b)
foreach n vcm y x z1 z2 ref1 nb
  meas tran sb_$n avg v(xdut.$n) from=30u to=35u
end
meas tran sb_out avg v(out) from=30u to=35u

* wake-up within 10 mV and 1 %
meas tran fv_a avg v(xdut.vcm) from=69u to=74u
meas tran fy_a avg v(xdut.y) from=69u to=74u
meas tran fx_a avg v(xdut.x) from=69u to=74u
meas tran fo_a avg v(out) from=69u to=74u
meas tran fi_a avg idd from=69u to=74u
let bad_a = (abs(v(xdut.vcm) - fv_a) gt 0.01) + (abs(v(xdut.y) - fy_a) gt 0.01) + (abs(v(xdut.x) - fx_a) gt 0.01) + (abs(v(out) - fo_a) gt 0.01) + (abs(idd - fi_a) gt 0.01 * fi_a)
meas tran tw_a when bad_a=0.5 cross=last from=35u to=74u
let wake_a = tw_a * 1e6 - 35
meas tran fv_b avg v(xdut.vcm) from=139u to=144u
meas tran fy_b avg v(xdut.y) from=139u to=144u
meas tran fx_b avg v(xdut.x) from=139u to=144u
meas tran fo_b avg v(out) from=139u to=144u
meas tran fi_b avg idd from=139u to=144u
let bad_b = (abs(v(xdut.vcm) - fv_b) gt 0.01) + (abs(v(xdut.y) - fy_b) gt 0.01) + (abs(v(xdut.x) - fx_b) gt 0.01) + (abs(v(out) - fo_b) gt 0.01) + (abs(idd - fi_b) gt 0.01 * fi_b)
meas tran tw_b when bad_b=0.5 cross=last from=105u to=144u
let wake_b = tw_b * 1e6 - 105

echo "standby_ua = $&standby_ua"
echo "standby_a_ua = $&sb_a"
echo "standby_vcm_v = $&sb_vcm"
echo "standby_out_v = $&sb_out"
echo "standby_y_v = $&sb_y"
echo "standby_x_v = $&sb_x"
echo "standby_z1_v = $&sb_z1"
echo "standby_z2_v = $&sb_z2"
echo "standby_ref1_v = $&sb_ref1"
echo "standby_nb_v = $&sb_nb"
echo "awake_idd_ma = $&fi_a"
echo "final_out_bp_v = $&fo_a"
echo "final_out_lp_v = $&fo_b"
echo "wake_us = $&wake_a"
echo "wake_change_us = $&wake_b"
.endc
.end
