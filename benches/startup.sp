PENMIX startup: settling after a supply ramp
.param c1=16 c2=8 mode=1
.include spice/mccta.spice
.include spice/penmix.spice
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrefsys vrefsys 0 pwl(0 0 1u {vcm})
Rrefsys vrefsys vref 10k
Iref vdd iref pwl(0 0 1u 10u)
Vz3 iz3 0 {vcm}
Vsrc in 0 pwl(0 0 1u {vcm})
Em2 m2 0 vdd 0 0
Epd pd 0 vdd 0 0
Em1 m1 0 vdd 0 0
Em0 m0 0 vdd 0 1
Ec14 is1b4 0 vdd 0 1
Ec13 is1b3 0 vdd 0 0
Ec12 is1b2 0 vdd 0 0
Ec11 is1b1 0 vdd 0 0
Ec10 is1b0 0 vdd 0 0
Ec23 is2b3 0 vdd 0 1
Ec22 is2b2 0 vdd 0 0
Ec21 is2b1 0 vdd 0 0
Ec20 is2b0 0 vdd 0 0
Xdut vdd 0 in out vref iref m2 m1 m0 pd is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 iz3 penmix
Cload out 0 2p
.save v(xdut.vcm) v(xdut.y) v(xdut.x) v(out) v(xdut.z1) v(xdut.z2) v(xdut.ref1)
.control
set num_threads=1
tran 10n 200u 0 20n uic
let latched = 0
foreach n vcm y x z1 z2 ref1
  meas tran f_$n avg v(xdut.$n) from=190u to=200u
end
meas tran f_out avg v(out) from=190u to=200u
if f_vcm lt 0.88 or f_vcm gt 0.92
  let latched = 1
end
if f_ref1 lt 1.0 or f_ref1 gt 1.3
  let latched = 1
end
if f_y lt 0.7 or f_y gt 1.1
  let latched = 1
end
if f_x lt 0.7 or f_x gt 1.1
  let latched = 1
end
if f_z1 lt 0.8 or f_z1 gt 1.4
  let latched = 1
end
if f_z2 lt 0.7 or f_z2 gt 1.1
  let latched = 1
end
if f_out lt 0.2 or f_out gt 0.4
  let latched = 1
end
let bad = (abs(v(xdut.vcm) - f_vcm) gt 0.01) + (abs(v(xdut.y) - f_y) gt 0.01) + (abs(v(xdut.x) - f_x) gt 0.01) + (abs(v(out) - f_out) gt 0.01)
meas tran tset when bad=0.5 cross=last
let settle_us = tset * 1e6
* latched start reads 1000
if latched gt 0
  let settle_us = 1000
end
echo "final_vcm_v = $&f_vcm"
echo "final_y_v = $&f_y"
echo "final_x_v = $&f_x"
echo "final_z1_v = $&f_z1"
echo "final_z2_v = $&f_z2"
echo "final_ref1_v = $&f_ref1"
echo "final_out_v = $&f_out"
echo "latched = $&latched"
echo "settle_us = $&settle_us"
.endc
.end
