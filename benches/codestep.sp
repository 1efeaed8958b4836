PENMIX codestep: band-pass, no signal, code steps at the carries and through the states that would oscillate or latch
.param vin_pk=0 fin=0 mode=1
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.param tr=10n
Vc14 is1b4 0 pwl(0 0 4u 0 {4u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd})
Vc13 is1b3 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd} 12u {vdd} {12u+tr} 0)
Vc12 is1b2 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd} 12u {vdd} {12u+tr} 0)
Vc11 is1b1 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd} 12u {vdd} {12u+tr} 0)
Vc10 is1b0 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd} 12u {vdd} {12u+tr} 0)
Vc23 is2b3 0 pwl(0 0 14u 0 {14u+tr} {vdd} 18u {vdd} {18u+tr} 0 20u 0 {20u+tr} {vdd})
Vc22 is2b2 0 pwl(0 {vdd} 14u {vdd} {14u+tr} 0 16u 0 {16u+tr} {vdd} 18u {vdd} {18u+tr} 0 20u 0 {20u+tr} {vdd})
Vc21 is2b1 0 pwl(0 {vdd} 14u {vdd} {14u+tr} 0 16u 0 {16u+tr} {vdd} 18u {vdd} {18u+tr} 0 20u 0 {20u+tr} {vdd})
Vc20 is2b0 0 pwl(0 {vdd} 14u {vdd} {14u+tr} 0 16u 0 {16u+tr} {vdd} 18u {vdd} {18u+tr} 0 20u 0 {20u+tr} {vdd})
.save v(out) v(xdut.nb) i(v.xdut.vsa) i(v.xdut.vs4) i(v.xdut.vs3) i(v.xdut.vs2) i(v.xdut.vs1) i(v.xdut.vs0) i(v.xdut.vsq)
.control
tran 0.5n 22u
let ia = -i(v.xdut.vsa)
let i4 = -i(v.xdut.vs4)
let i3 = -i(v.xdut.vs3)
let i2 = -i(v.xdut.vs2)
let i1 = -i(v.xdut.vs1)
let i0 = -i(v.xdut.vs0)
let iq = -i(v.xdut.vsq)
let nbv = v(xdut.nb)
* on: a settled group current above 1 uA (a unit is 9 uA)
let gmin = 10
let qmin = 10
let dipmax = 0
let worst = 0
foreach n 1 2 3 4 5 6 7 8 9 10
  let ts = $n * 2u
  let tb0 = ts - 0.3u
  let te = ts + 1u
  let ta0 = ts + 1.5u
  let ta1 = ts + 2u
  foreach g a 4 3 2 1 0 q
    meas tran b_{$g}_$n avg i$g from=$&tb0 to=$&ts
    meas tran f_{$g}_$n avg i$g from=$&ta0 to=$&ta1
    meas tran m_{$g}_$n min i$g from=$&ts to=$&te
    let lo = b_{$g}_$n
    let hi = f_{$g}_$n
    let mn = m_{$g}_$n
    if hi lt lo
      let lo = hi
    end
    if lo gt 1u
      let r = mn / lo
      echo "i{$g}_$n = $&r"
      strcmp isq $g q
      if $isq eq 0
        if r lt qmin
          let qmin = r
        end
      else
        if r lt gmin
          let gmin = r
        end
      end
    end
  end
  meas tran nbb_$n avg nbv from=$&tb0 to=$&ts
  meas tran nbm_$n min nbv from=$&ts to=$&te
  let dip = (nbb_$n - nbm_$n) * 1000
  echo "nb_dip_mv_$n = $&dip"
  if dip gt dipmax
    let dipmax = dip
  end
  let tbeg = ta1 - 0.5u
  meas tran vmax_$n max v(out) from=$&tbeg to=$&ta1
  meas tran vmin_$n min v(out) from=$&tbeg to=$&ta1
  let ring = (vmax_$n - vmin_$n) * 1000
  echo "ring_mv_$n = $&ring"
  if ring gt worst
    let worst = ring
  end
end
echo "igroup_min = $&gmin"
echo "igm2_min = $&qmin"
echo "nb_dip_max_mv = $&dipmax"
echo "ring_max_mv = $&worst"
meas tran vend avg v(out) from=21.5u to=22u
echo "end_out_v = $&vend"
.endc
.end
