PENMIX modes: AC response of all four modes to 2 GHz at the mid codes (IS1 16, IS2 8)
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
set filetype=binary
foreach m 0 1 2 3
  alterparam mode = $m
  reset
  ac dec 100 1e6 2e9
  set raw = modes_{$m}.raw
  write $raw v(out) v(in) v(xdut.vcm)
end
.endc
.end
