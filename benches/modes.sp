PENMIX modes: AC response of all four modes to 2 GHz at the mid codes (IS1 16, IS2 8)
* Second review, case 1: low-pass must keep attenuating above the pole (it is read at z1, not at z2, where
* the input's straight path through R1 has to be cancelled by the Z2 copy). Design review DR13: vcm must stay
* an AC ground as far as the filter has gain, so the sweep runs to 2 GHz and vcm is kept beside out and in.
* Figures (post benches/post.tcl modes), each against the ideal biquad of the band-pass f0 and Q measured
* here: lp_att_48m_db, lp_att_120m_db (attenuation below the low-pass gain at 1 MHz), lp_stop_min_db and
* lp_stop_margin_db (the stop band from 48 MHz to 2 GHz), vcm_below_in_db (how far vcm stays under in above
* 100 MHz, every mode), hp_att_1m_db (below the high-pass gain at 200 MHz), notch_depth_db, bp_f0_mhz.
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
