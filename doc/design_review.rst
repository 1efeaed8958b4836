Second review of the plan: the cases that held
===============================================

The second review read the plan and the specification and simulated nothing. Each case below was run
here on the built filter; the figures come from the run named R1 in ``doc/review.md`` (``signoff run`` at
commit b080e13), where the project's review table carries both cases as rows.

Case 1: low-pass read at z2 stops attenuating
---------------------------------------------

It held. With the input on the feet of R1 and R2 and the output at z2, the input's straight path through R1
must be cancelled by the Z2 copy, and the copy lags above the mirror pole. Run on the built cells with the
plan's routing forced (a scratch run), low-pass gave only 9.6 dB of attenuation at 48 MHz and 0.5 dB at
120 MHz. The filter now applies the input to R1's foot alone (the notch's routing) and reads low-pass at z1,
where the response is -gm2 V2 / D with nothing to cancel; a small selector (``outsel``) feeds z1 or z2 to the
output buffer. The ``modes`` bench compares all four modes with the ideal biquad of the measured pole:
low-pass now attenuates 36.2 dB at 120 MHz at tt (34.3 at ss, 35.9 at ff; ideal 39). The own row
``lp_stopband`` (at least 30 dB) guards it, and the planted fault ``tests/faults/lowpass_at_z2.patch``, which
reads z2 again, fails that row.

Case 2: excess phase and the IS2 range against the 3 % limit on f0 movement
---------------------------------------------------------------------------

It held for the plan's numbers and does not hold for the circuit as built. The mechanism is real: f0 rises
with gm2 by about half the product of the damping and the loop's delay. The built CCII lags 2.7 to 3.2
degrees at 12 MHz rather than the 4 to 5 planned, and f0 moves 1.74 % at tt, 1.29 % at ss and 2.54 % at ff
while IS2 steps over codes 1 to 15, so the IS2 remap suggested (40 uA + 5 uA per code) was not needed. The
row is kept at ss and ff as the own row ``f0_vs_is2_corners``, and the CCII's lag as the row
``ccii_excess_phase`` (no more than 3.5 degrees). While building, a quiet ref1 (a 34 kHz filter in vcmbuf)
raised the movement to 4.3 % at tt by a path not yet explained; that filter was taken out
(``doc/failures.md``).
