PENMIX qsweep: band-pass over the IS2 codes
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
set filetype=binary
op
write op.raw v(xdut.vcm) v(xdut.ref1) v(xdut.y) v(xdut.x) v(xdut.z1) v(xdut.z2) v(out)
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam c2 = $code
  reset
  ac dec 200 1e6 200e6
  set raw = qsweep_{$code}.raw
  write $raw v(out) v(in)
end
.endc
.end
