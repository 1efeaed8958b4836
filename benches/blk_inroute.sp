blk_inroute: switch resistance over the input swing and off isolation of the input router
* Foot v1 on (s1 = 1) carries 10 uA out of the foot while `in` sweeps vcm +- 0.15 V: Ron = (v(in) - v(v1)) / 10 uA.
* Foot v2 on, v3 off (s3 = 0, foot to vcm): iso_db = -20 log |v(v3) / v(in)| at 12 MHz, with vcm behind 12 ohm
* (the vcmbuf's Zo limit) so the on switch to vcm is not shorted by an ideal source.
Vdd vdd 0 {vdd}
Vmid mid 0 {vcm}
Vsw in mid 0 ac 1
Vcm vcm0 0 {vcm}
Rcm vcm0 vcm 12
X1 in vcm v1 v2 v3 vdd 0 vdd 0 0 vdd vdd 0 inroute
I1 v1 0 10u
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
ac lin 1 12e6 12e6
let iso_db = -db(v(v3) / v(in))
echo "iso_db = $&iso_db"
.endc
.end
