PENMIX stability: phase margin of the CCII follower loop and of vcmbuf's two loops, in the filter at the mid codes
* the follower loop is inside the drawn core and is not cut: its margin is read from the closed-loop x/y
* response as that of a second-order loop; vcmbuf's two loops by double injection at its probes
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
Iy 0 xdut.y dc 0 ac 0
Ipf 0 xdut.xvcm.g2 dc 0 ac 0
Ips 0 xdut.xvcm.g1 dc 0 ac 0
.control
set num_threads=1
let pm_cc = 1000
let pm_vcm = 1000
foreach m 0 1 2 3
  alterparam mode = $m
  reset
  alter vsrc acmag = 0
  * follower: closed-loop response x over y
  alter iy acmag = 1
  ac dec 40 1e4 1e10
  let hn = (v(xdut.x) / v(xdut.y)) / (v(xdut.x)[0] / v(xdut.y)[0])
  let hm = mag(hn)
  let hp = cph(hn)
  meas ac f90 when hp=-1.5707963 cross=1
  meas ac m90 find hm at=f90
  let mp = vecmax(hm)
  let z1 = 1 / (2 * m90)
  let z2 = 1
  if mp gt 1.0001
    let z2 = sqrt((1 - sqrt(1 - 1 / (mp * mp))) / 2)
  end
  let z = z1
  if z2 lt z1
    let z = z2
  end
  let pm = 180 / pi * atan(2 * z / sqrt(sqrt(1 + 4 * z^4) - 2 * z^2))
  echo "ccii_pm_$m = $&pm"
  echo "ccii_peak_$m = $&mp"
  echo "ccii_fn_mhz_$m = $&f90"
  if pm lt pm_cc
    let pm_cc = pm
  end
  alter iy acmag = 0
  * vcmbuf's fvf loop: probe VPF, current into g2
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
  * vcmbuf's servo loop: probe VPS, current into g1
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
echo "vcm_pm_deg = $&pm_vcm"
.endc
.end
