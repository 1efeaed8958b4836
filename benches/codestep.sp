PENMIX codestep: code steps at the carries
.param vin_pk=0 fin=0 mode=1
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.param tr=10n sp=1.2u
.csparam sp={sp}
Vc14 is1b4 0 pwl(0 0 {2*sp} 0 {2*sp+tr} {vdd} {4*sp} {vdd} {4*sp+tr} 0 {5*sp} 0 {5*sp+tr} {vdd})
Vc13 is1b3 0 pwl(0 0 {1*sp} 0 {1*sp+tr} {vdd} {2*sp} {vdd} {2*sp+tr} 0 {3*sp} 0 {3*sp+tr} {vdd} {4*sp} {vdd} {4*sp+tr} 0 {5*sp} 0 {5*sp+tr} {vdd} {6*sp} {vdd} {6*sp+tr} 0)
Vc12 is1b2 0 pwl(0 0 {1*sp} 0 {1*sp+tr} {vdd} {2*sp} {vdd} {2*sp+tr} 0 {3*sp} 0 {3*sp+tr} {vdd} {4*sp} {vdd} {4*sp+tr} 0 {5*sp} 0 {5*sp+tr} {vdd} {6*sp} {vdd} {6*sp+tr} 0)
Vc11 is1b1 0 pwl(0 0 {1*sp} 0 {1*sp+tr} {vdd} {2*sp} {vdd} {2*sp+tr} 0 {3*sp} 0 {3*sp+tr} {vdd} {4*sp} {vdd} {4*sp+tr} 0 {5*sp} 0 {5*sp+tr} {vdd} {6*sp} {vdd} {6*sp+tr} 0)
Vc10 is1b0 0 pwl(0 0 {1*sp} 0 {1*sp+tr} {vdd} {2*sp} {vdd} {2*sp+tr} 0 {3*sp} 0 {3*sp+tr} {vdd} {4*sp} {vdd} {4*sp+tr} 0 {5*sp} 0 {5*sp+tr} {vdd} {6*sp} {vdd} {6*sp+tr} 0)
Vc23 is2b3 0 pwl(0 0 {7*sp} 0 {7*sp+tr} {vdd} {9*sp} {vdd} {9*sp+tr} 0 {10*sp} 0 {10*sp+tr} {vdd})
Vc22 is2b2 0 pwl(0 {vdd} {7*sp} {vdd} {7*sp+tr} 0 {8*sp} 0 {8*sp+tr} {vdd} {9*sp} {vdd} {9*sp+tr} 0 {10*sp} 0 {10*sp+tr} {vdd})
Vc21 is2b1 0 pwl(0 {vdd} {7*sp} {vdd} {7*sp+tr} 0 {8*sp} 0 {8*sp+tr} {vdd} {9*sp} {vdd} {9*sp+tr} 0 {10*sp} 0 {10*sp+tr} {vdd})
Vc20 is2b0 0 pwl(0 {vdd} {7*sp} {vdd} {7*sp+tr} 0 {8*sp} 0 {8*sp+tr} {vdd} {9*sp} {vdd} {9*sp+tr} 0 {10*sp} 0 {10*sp+tr} {vdd})
.save v(out) v(xdut.nb) i(v.xdut.vsa) i(v.xdut.vs4) i(v.xdut.vs3) i(v.xdut.vs2) i(v.xdut.vs1) i(v.xdut.vs0) i(v.xdut.vsq)
.control
let tstop = 11 * sp
tran 1n $&tstop 0 2n
let ia = -i(v.xdut.vsa)
let i4 = -i(v.xdut.vs4)
let i3 = -i(v.xdut.vs3)
let i2 = -i(v.xdut.vs2)
let i1 = -i(v.xdut.vs1)
let i0 = -i(v.xdut.vs0)
let iq = -i(v.xdut.vsq)
let nbv = v(xdut.nb)
* a group is on above 1 uA
let gmin = 10
let qmin = 10
let dipmax = 0
let worst = 0
foreach n 1 2 3 4 5 6 7 8 9 10
  let ts = $n * sp
  let tb0 = ts - 0.3u
  let te = ts + 1u
  let ta1 = ts + sp
  let ta0 = ta1 - 0.3u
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
  meas tran vmax_$n max v(out) from=$&ta0 to=$&ta1
  meas tran vmin_$n min v(out) from=$&ta0 to=$&ta1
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
let tend0 = tstop - 0.3u
meas tran vend avg v(out) from=$&tend0 to=$&tstop
echo "end_out_v = $&vend"
.endc
.end
