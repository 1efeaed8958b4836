PENMIX dac_mm: trim DACs under mismatch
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
* one sweep for both dacs
Vcd cd 0 0
Ba4 a4 0 v = {vdd} * (floor((v(cd) + 0.5) / 16) - 2 * floor((v(cd) + 0.5) / 32))
Ba3 a3 0 v = {vdd} * (floor((v(cd) + 0.5) / 8) - 2 * floor((v(cd) + 0.5) / 16))
Ba2 a2 0 v = {vdd} * (floor((v(cd) + 0.5) / 4) - 2 * floor((v(cd) + 0.5) / 8))
Ba1 a1 0 v = {vdd} * (floor((v(cd) + 0.5) / 2) - 2 * floor((v(cd) + 0.5) / 4))
Ba0 a0 0 v = {vdd} * (floor(v(cd) + 0.5) - 2 * floor((v(cd) + 0.5) / 2))
X1 iref a4 a3 a2 a1 a0 a3 a2 a1 a0 0 vdd 0 vdd oa o4 o3 o2 o1 o0 oq nb pb vdd 0 biasdac
.control
set num_threads=1
dc Vcd 0 31 1
let i1 = -(i(voa) + i(vo4) + i(vo3) + i(vo2) + i(vo1) + i(vo0)) * 1e6
let i2 = -i(voq) * 1e6
let is1 = i1[0,31]
let is2 = i2[0,15]
let is1_lsb_ua = (is1[31] - is1[0]) / 31
let is2_lsb_ua = (is2[15] - is2[0]) / 15
let st1 = is1[1,31] - is1[0,30]
let st2 = is2[1,15] - is2[0,14]
let is1_dnl_lsb = vecmax(abs(st1 / is1_lsb_ua - 1))
let is2_dnl_lsb = vecmax(abs(st2 / is2_lsb_ua - 1))
let is1_step_min_lsb = vecmin(st1) / is1_lsb_ua
let is2_step_min_lsb = vecmin(st2) / is2_lsb_ua
let monotonic = (vecmin(st1) gt 0) & (vecmin(st2) gt 0)
echo "is1_lsb_ua = $&is1_lsb_ua"
echo "is2_lsb_ua = $&is2_lsb_ua"
echo "is1_dnl_lsb = $&is1_dnl_lsb"
echo "is2_dnl_lsb = $&is2_dnl_lsb"
echo "is1_step_min_lsb = $&is1_step_min_lsb"
echo "is2_step_min_lsb = $&is2_step_min_lsb"
echo "monotonic = $&monotonic"
.endc
.end
