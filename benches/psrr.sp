PENMIX psrr: supply to output in every mode
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
let r1 = vector(4)
let r12 = vector(4)
foreach m 0 1 2 3
  alterparam mode = $m
  reset
  * ac on the supply alone
  alter @vsrc[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 12 1e6 12e6
  let g = db(v(out))
  let r1[$m] = -g[0]
  let r12[$m] = -g[11]
end
let rej_lp_1m_db = r1[0]
let rej_bp_1m_db = r1[1]
let rej_hp_1m_db = r1[2]
let rej_notch_1m_db = r1[3]
let rej_1m_db = vecmin(r1)
let rej_lp_12m_db = r12[0]
let rej_bp_12m_db = r12[1]
let rej_hp_12m_db = r12[2]
let rej_notch_12m_db = r12[3]
let rej_12m_db = vecmin(r12)
echo "rej_lp_1m_db = $&rej_lp_1m_db"
echo "rej_bp_1m_db = $&rej_bp_1m_db"
echo "rej_hp_1m_db = $&rej_hp_1m_db"
echo "rej_notch_1m_db = $&rej_notch_1m_db"
echo "rej_1m_db = $&rej_1m_db"
echo "rej_lp_12m_db = $&rej_lp_12m_db"
echo "rej_bp_12m_db = $&rej_bp_12m_db"
echo "rej_hp_12m_db = $&rej_hp_12m_db"
echo "rej_notch_12m_db = $&rej_notch_12m_db"
echo "rej_12m_db = $&rej_12m_db"
.endc
.end
