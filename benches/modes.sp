PENMIX modes: the four responses to 2 GHz
.param c1=16 c2=8 mode=1 vin_pk=0 fin=0
.include spice/mccta.spice
.include spice/penmix.spice
.include benches/fixture.spice
.include benches/codes.spice
.control
set filetype=binary
let vomin = 100
let vomax = -100
foreach m 0 1 2 3
  alterparam mode = $m
  reset
  op
  let vo = v(out)
  echo "out_dc_v_{$m} = $&vo"
  if vo lt vomin
    let vomin = vo
  end
  if vo gt vomax
    let vomax = vo
  end
  ac dec 100 1e6 2e9
  set raw = modes_{$m}.raw
  write $raw v(out) v(in) v(xdut.vcm)
end
echo "out_dc_min_v = $&vomin"
echo "out_dc_max_v = $&vomax"
.endc
.end
