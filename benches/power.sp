PENMIX power: idle supply power
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
tran 1n 3u
meas tran iavg avg i(vdd) from=2u to=3u
meas tran vout_avg avg v(out) from=2u to=3u
let p_mw = -iavg * v(vdd)[0] * 1000
echo "p_mw = $&p_mw"
echo "idle_out_v = $&vout_avg"
.endc
.end
