PENMIX f0law: band-pass f0 at every IS1 code, IS2 at code 8 (design review DR2)
* Figures (post benches/post.tcl f0law): f0_cNN_mhz for codes 0..31, f0_law_exp (slope of log f0 against
* log N, N = 8 + code gm1 slices; 1/2 for gm1 = N g_u), f0_step_max_pct (the largest step between
* neighbouring codes) and f0_step_tuned_pct (the largest step between neighbouring codes within 3 % of
* 12 MHz: every step this corner's trim can land on, IS2's pull on f0 (f0_vs_is2, at most 3 %) included; architecture, Tuning).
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
