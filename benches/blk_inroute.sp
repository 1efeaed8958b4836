blk_inroute: input router switches
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Vsw in mid 0 ac 1
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 12
X1 in vcm v1 v2 v3 vdd 0 vdd 0 0 vdd vdd 0 inroute
I1 v1 0 10u
I2 w2 0 10u
Vcp vcm0b 0 {vcm}
Vca vcm0b vcmb 0 ac 0
X2 in vcmb w1 w2 w3 vdd 0 0 vdd 0 vdd vdd 0 inroute
Vcq vcmc 0 {vcm}
I3 u1 0 10u
X3 in vcmc u1 u2 u3 0 vdd vdd 0 0 vdd vdd 0 inroute
.control
set num_threads=1
dc vsw -0.15 0.15 0.01
let ron = (v(in) - v(v1)) / 10u
meas dc ron_min_ohm min ron
meas dc ron_max_ohm max ron
meas dc ron_mid_ohm find ron at=0
let ron_var_pct = (ron_max_ohm - ron_min_ohm) / ron_min_ohm * 100
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_var_pct = $&ron_var_pct"
op
let ron_vcm_ohm = (v(vcmb) - v(w2)) / 10u
echo "ron_vcm_ohm = $&ron_vcm_ohm"
let r_foot1_vcm_ohm = (v(vcmc) - v(u1)) / 10u
echo "r_foot1_vcm_ohm = $&r_foot1_vcm_ohm"
ac lin 1 12e6 12e6
let iso_db = -db(v(v3) / v(in))
echo "iso_db = $&iso_db"
ac lin 1 380e6 380e6
let iso_380m_db = -db(v(v3) / v(in))
echo "iso_380m_db = $&iso_380m_db"
alter vsw ac = 0
alter vca ac = 1
ac lin 1 12e6 12e6
let c_vcm_pf = abs(imag(i(vca))) / (2 * pi * 12e6) * 1e12
echo "c_vcm_pf = $&c_vcm_pf"
.endc
.end
