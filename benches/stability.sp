PENMIX stability: phase margin of the CCII follower loop and of vcmbuf's two loops, in the filter at the mid codes
* Every loop with its real load: the whole filter (IS1 16, IS2 8), each of the four modes, input quiet.
* ccii_pm_deg: the Y-to-X follower loop is inside the MCCTA core, which is drawn and then run as its
* extraction, so it is not cut. Its margin comes from the closed-loop response: an AC current into y, and
* H = v(x)/v(y) with x loaded as in the filter (R2 to its foot, the wire loads). H is normalised to its value
* at 10 kHz and read as a second-order loop: zeta from |H| where its phase has fallen 90 deg
* (|H(w_n)| = 1/(2 zeta)) and from its peak (Mp = 1/(2 zeta sqrt(1 - zeta^2))), the smaller kept; then
* PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).
* vcm_pm_deg: vcmbuf is a schematic leaf with a 0 V probe in each loop (VPF at M2's gate: the follower loop;
* VPS at M1's gate: the servo loop). Loop gain by Middlebrook's double injection at the probe: a voltage run
* (Tv = -v(driver side) / v(load side)) and a current run into the driver side (Ti = i(driver) / i(load)),
* T = (Tv Ti - 1) / (Tv + Ti + 2); PM = 180 deg + phase of T at its last unity crossing.
* Printed for each mode m: ccii_pm_m, fvf_pm_m, servo_pm_m (and unity frequencies); the rows take the least.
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
