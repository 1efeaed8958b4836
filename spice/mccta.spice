* the z copies are CCII+ and drive the otas' inn, so each ota pulls current out of y as its z rises
.subckt mccta y x xf z1 z2 z3 o1 o2 ref1 ref2 is1a is1g4 is1g3 is1g2 is1g1 is1g0 is2 nb pb vdd vss
Xcc  y x xf z1 z2 z3 nb pb vdd vss ccii
Xgm1 ref1 z1 o1 is1a is1g4 is1g3 is1g2 is1g1 is1g0 vdd vss ota_gm1
Xgm2 ref2 z2 o2 is2 vdd vss ota_gm2
.ends mccta
