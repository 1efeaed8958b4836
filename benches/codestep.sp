PENMIX codestep: band-pass, no signal, code steps through the states that would oscillate or latch (DR3)
* IS1: 0 -> 15 at 2 us, 15 -> 16 at 4 us, 16 -> 31 at 6 us, 31 -> 0 at 8 us; IS2: 0 until 10 us, then 15 at
* 10 us with IS1 at 16. Without the always-on DAC units, IS2 code 0 would oscillate near 12 MHz and IS1 code 0
* would open the loop (design review DR3); here every code keeps one 10 uA unit. Figures: the peak-to-peak
* of out over the last 0.5 us before each next step (ring_mv_*, the largest as ring_max_mv) and the output
* level at the end (end_out_v).
.param vin_pk=0 fin=0 mode=1
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
* The code pins, stepped (10 ns edges).
.param tr=10n
Vc14 is1b4 0 pwl(0 0 4u 0 {4u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd})
Vc13 is1b3 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vc12 is1b2 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vc11 is1b1 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vc10 is1b0 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0)
Vc23 is2b3 0 pwl(0 0 10u 0 {10u+tr} {vdd})
Vc22 is2b2 0 pwl(0 0 10u 0 {10u+tr} {vdd})
Vc21 is2b1 0 pwl(0 0 10u 0 {10u+tr} {vdd})
Vc20 is2b0 0 pwl(0 0 10u 0 {10u+tr} {vdd})
.control
tran 0.5n 12u
let worst = 0
foreach seg 1 2 3 4 5 6
  let tend = $seg * 2u
  let tbeg = tend - 0.5u
  meas tran vmax_$seg max v(out) from=$&tbeg to=$&tend
  meas tran vmin_$seg min v(out) from=$&tbeg to=$&tend
  let ring = (vmax_$seg - vmin_$seg) * 1000
  echo "ring_mv_$seg = $&ring"
  if ring > worst
    let worst = ring
  end
end
echo "ring_max_mv = $&worst"
meas tran vend avg v(out) from=11.5u to=12u
echo "end_out_v = $&vend"
.endc
.end
