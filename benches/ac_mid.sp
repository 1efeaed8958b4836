PENMIX ac_mid: band-pass at the mid codes
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
set filetype=binary
op
write op.raw v(xdut.vcm) v(xdut.ref1) v(xdut.y) v(xdut.x) v(xdut.z1) v(xdut.z2) v(out)
ac dec 200 1e6 200e6
write ac_mid.raw v(out) v(in)
.endc
.end
