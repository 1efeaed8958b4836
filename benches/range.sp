PENMIX range: f0 at the IS1 code ends
.param c1=0 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
set filetype=binary
ac dec 200 1e6 200e6
write range_0.raw v(out) v(in)
alterparam c1 = 31
reset
ac dec 200 1e6 200e6
write range_31.raw v(out) v(in)
.endc
.end
