PENMIX f0law: f0 at every IS1 code
.param c1=0 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
set filetype=binary
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam c1 = $code
  reset
  ac dec 200 1e6 200e6
  set raw = f0law_{$code}.raw
  write $raw v(out) v(in)
end
.endc
.end
