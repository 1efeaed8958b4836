* mccta: the modified current-conveyor transconductance amplifier of PENMIX (hand-written level above the
* leaf cells; the core that is drawn and extracted).
* CCII+ from y to x with copies z1..z3, and the two transconductors gm1 (z1 -> o1) and gm2 (z2 -> o2).
* Polarity (architecture, signal flow): the Z copies are CCII+, so current out of x gives current out of
* each z; z1 and z2 go to the transconductors' inn and the references to inp, so that each pulls current out
* of y when its z rises. Reversed, the DC loop latches.
*   y     CCII input (the filter ties o1 and o2 here, with C1)
*   x     CCII follower output (R2)
*   z1 z2 z3  current copies (C2; R1 and the output; the current-mode output iz3)
*   ref1  gm1's reference, ~vcm + 0.2 V (z1 settles there); ref2 gm2's reference (vcm)
*   is1a is1g4..is1g0  gm1's six slice-group tails (8 slices always on; 16, 8, 4, 2, 1 by the IS1 code)
*   is2       gm2's tail
*   nb pb     10 uA bias lines from biasdac
.subckt mccta y x z1 z2 z3 o1 o2 ref1 ref2 is1a is1g4 is1g3 is1g2 is1g1 is1g0 is2 nb pb vdd vss
Xcc  y x z1 z2 z3 nb pb vdd vss ccii
Xgm1 ref1 z1 o1 is1a is1g4 is1g3 is1g2 is1g1 is1g0 vdd vss ota_gm1
Xgm2 ref2 z2 o2 is2 vdd vss ota_gm2
.ends mccta
