PENMIX stability: loop gains by double injection
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
Ixf 0 xdut.xf dc 0 ac 0
Ipf 0 xdut.xvcm.g2 dc 0 ac 0
Ips 0 xdut.xvcm.g1 dc 0 ac 0
.control
set num_threads=1
let pm_cc = 1000
let gm_cc = 1000
let fc_cc = 0
let pm_vcm = 1000
foreach m 0 1 2 3
  alterparam mode = $m
  * follower loop at xf
  foreach code 16 0 31
    alterparam c1 = $code
    reset
    alter vsrc acmag = 0
    alter v.xdut.vxf acmag = 1
    ac dec 40 1e6 1e10
    let tv = -v(xdut.x) / v(xdut.xf)
    set pv = $curplot
    alter v.xdut.vxf acmag = 0
    alter ixf acmag = 1
    ac dec 40 1e6 1e10
    let ti = -i(v.xdut.vxf) / (1 + i(v.xdut.vxf))
    let tv = {$pv}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tm = mag(t)
    let tp = cph(t) * 180 / pi
    alter ixf acmag = 0
    meas ac fu when tm=1 cross=last
    meas ac phu find tp at=fu
    * the outer loop holds x at low frequencies, so the phase may start a turn away
    let pm = 180 + phu - 360 * floor((180 + phu + 180) / 360)
    let p180 = phu - pm
    meas ac f180 when tp=$&p180 cross=1 from=$&fu
    meas ac m180 find tm at=f180
    let gmar = -20 * log10(m180)
    let fu_mhz = fu / 1e6
    echo "ccii_pm_{$m}_$code = $&pm"
    echo "ccii_gm_db_{$m}_$code = $&gmar"
    echo "ccii_fc_mhz_{$m}_$code = $&fu_mhz"
    if pm lt pm_cc
      let pm_cc = pm
      let fc_cc = fu_mhz
    end
    if gmar lt gm_cc
      let gm_cc = gmar
    end
  end
  alterparam c1 = 16
  reset
  alter vsrc acmag = 0
  * vcmbuf fvf loop at vpf
  alter v.xdut.xvcm.vpf acmag = 1
  ac dec 40 1 1e10
  let tv = -v(xdut.xvcm.g2) / v(xdut.xvcm.g2m)
  set pv = $curplot
  alter v.xdut.xvcm.vpf acmag = 0
  alter ipf acmag = 1
  ac dec 40 1 1e10
  let ti = (1 + i(v.xdut.xvcm.vpf)) / (-i(v.xdut.xvcm.vpf))
  let tv = {$pv}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tm = mag(t)
  let tp = cph(t)
  alter ipf acmag = 0
  meas ac fu when tm=1 cross=last
  meas ac phu find tp at=fu
  let pm = 180 + phu * 180 / pi
  let fu_mhz = fu / 1e6
  echo "fvf_pm_$m = $&pm"
  echo "fvf_fu_mhz_$m = $&fu_mhz"
  if pm lt pm_vcm
    let pm_vcm = pm
  end
  * vcmbuf servo loop at vps
  alter v.xdut.xvcm.vps acmag = 1
  ac dec 40 1 1e10
  let tv = -v(xdut.xvcm.g1) / v(xdut.xvcm.g1m)
  set pv = $curplot
  alter v.xdut.xvcm.vps acmag = 0
  alter ips acmag = 1
  ac dec 40 1 1e10
  let ti = (1 + i(v.xdut.xvcm.vps)) / (-i(v.xdut.xvcm.vps))
  let tv = {$pv}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tm = mag(t)
  let tp = cph(t)
  alter ips acmag = 0
  meas ac fu when tm=1 cross=last
  meas ac phu find tp at=fu
  let pm = 180 + phu * 180 / pi
  let fu_mhz = fu / 1e6
  echo "servo_pm_$m = $&pm"
  echo "servo_fu_mhz_$m = $&fu_mhz"
  if pm lt pm_vcm
    let pm_vcm = pm
  end
end
echo "ccii_pm_deg = $&pm_cc"
echo "ccii_gm_db = $&gm_cc"
echo "ccii_fc_mhz = $&fc_cc"
echo "vcm_pm_deg = $&pm_vcm"
.endc
.end
