# PENMIX review table

One row for each finding of the design review of the architecture (DR1 to DR11) and of the second review
(case 1, case 2): the test or run that shows it, its figure and its status. Figures come from these runs:

- **R1**: `signoff run signoff/penmix.toml` at commit b080e13 (24 Dec 2026), schematic netlists, no layout;
  its table is the one in the README.
- **R2**: `signoff sim signoff/penmix.toml blk_otadac --corner tt|ss|ff` on the commit that added that bench.
- **R3**: a scratch run, not a committed bench: R1's `modes` deck at tt on R1's netlists, with the mode
  decoder replaced by fixed lines for the plan's low-pass routing (input on R1's and R2's feet, output at z2).
- **T**: `tclsh tests/all.tcl` (the measurement tcltests).

Runs at tt are this issue's; what needs ss or ff is marked "corners issue" where R1's figures at those corners
are not yet the full test (R1 prints every corner for every row it has).

| id | test or run | figure | status |
|---|---|---|---|
| DR1 | `blk_ota` (R1): gm2's tail with inputs at 0.9 V, and its lowest point over a 124 mV pk sine at 12 MHz; HD3 of gm2's current | tail 0.277 / 0.242 / 0.315 V (tt/ss/ff), lowest over the sine 0.227 / 0.193 / 0.263 V; gm2 HD3 1.79 / 2.38 / 1.37 % open loop | tail met (row gm2_tail, >= 0.15 V); gm2 is a plain lvt pair 19/2, body on its tail, ~117 uA for 500 uS at tt (not 80 uA: moderate inversion) |
| DR2 | `f0law` (R1): f0 at every IS1 code, law exponent, step over the tuned codes; `tuned` codes (R1) | exponent 0.243 / 0.249 / 0.232; code 0 to 31: 5.00-13.92 / 4.39-12.43 / 5.62-15.64 MHz; largest step from code 6 up 3.58 / 3.72 / 3.40 %; tuned IS1 codes 15 / 26 / 9, none railed | met (row f0_step <= 4 %); ss's code 26 leaves 5 codes of margin |
| DR3 | T: a synthetic right-half-plane band-pass (both signs) and notch, and an ngspice negative-R response, refused; `codestep` (R1): IS1 0 -> 15 -> 16 -> 31 -> 0 and IS2 0 -> 15, out's ripple in the last 0.5 us of each step | ripple at most 0.012 / 0.0089 / 0.151 mV (tt/ss/ff) | met (row code_steps_settle <= 5 mV); the always-on DAC unit is in biasdac |
| DR4 | `blk_inroute` (R1): Ron over 0.9 +- 0.15 V, its change, off isolation at 12 MHz | Ron 29.0-29.8 / 40.5-43.7 / 24.2-24.7 ohm, change 2.8 / 7.8 / 1.9 %, isolation 69.5 / 65.5 / 71.3 dB | met (row inroute_ron <= 50 ohm); lvt gates, each body on its own side |
| DR5 | `blk_outbuf` (R1): gain at 12 MHz into 2 pF, -3 dB, HD3 at 124 mV pk, sink margin at the trough | gain 0.925 / 0.924 / 0.923; -3 dB 277 / 288 / 260 MHz; HD3 0.099 / 0.219 / 0.065 %; sink margin 120 / 81 / 162 mV | met (row outbuf_gain >= 0.9) |
| DR6 | headroom run at ss, tuned codes, 200 mV pk-pk: least Vds - Vdsat over ccii, ota and DAC at the peaks | ccii static check in `blk_ccii` (R1): least margin 111 / 82 / 81 mV at y +- 0.13 V; ota tails' lowest points (DR1 row) | corners issue: the transient headroom run inside the filter is not built yet |
| DR7 | T: a peak at the sweep's edge, a -3 dB crossing outside it, fewer points than the header, a NaN, a truncated file (binary and ascii), a transient short of its end, each refused; the filter benches print the operating point they rely on and refuse one outside its window (`benches/post.tcl`); aggregates (qsweep, f0law, otadac) need every member | T: 69 passed, 0 failed | met |
| DR8 | `blk_otadac` (R2): gm at every DAC code through the real biasdac, power law and gamma = gm over the law | gm1 exponent 0.476 / 0.484 / 0.454, gamma1 0.956-1.016 / 0.951-1.019 / 0.957-1.015; gm2 exponent 0.546 / 0.561 / 0.525, gamma2 0.981-1.011 / 0.980-1.011 / 0.979-1.011 | table built; the model and its comparison at the tuned codes and extremes are the model issue |
| DR9 | `tuned` (R1), .noise with the device summary, grouped by block (vn_BLOCK_uvrms) | total 226.6 uV at tt (limit 300): ccii 168.8, vcmbuf 81.9, r2 62.8, gm1 60.7, r1 55.1, gm2 54.8, biasdac 34.6, outbuf 32.4, outsel 12.4, inroute 8.7 | noise row met; over the architecture's split: ccii (135 + 75 budgeted), vcmbuf (40), outbuf (30) |
| DR10 | R1 and R2 in `spice/penmix.spice`: res_high_po_2p85, L 16.3 um | 2.85 x 16.3 = 46 um2 each (>= 20); f0 sigma/mean 0.44 % over 50 samples at tt (R1) | met (f0_sigma row <= 3 %) |
| DR11 | `blk_vcmbuf` (R1): Zo at 12 and 36 MHz, noise density at vcm, ref1 | Zo 7.2 / 10.9 / 8.6 ohm at 12 MHz, 14.5 / 17.7 / 16.0 ohm at 36 MHz; 2.95 / 2.60 / 3.40 nV/rtHz; 318 / 303 / 329 uA | met (rows vcm_zo <= 12 ohm, vcm_noise <= 6 nV/rtHz); current over the 200 uA budgeted |
| case 1 | `modes` (R1): low-pass attenuation at 48 and 120 MHz below its 1 MHz gain; R3 for the plan's routing; fault `tests/faults/lowpass_at_z2.patch` (R1) | now 24.5 / 26.8 / 22.2 dB at 48 MHz and 36.2 / 34.3 / 35.9 dB at 120 MHz (ideal 23 and 39 at tt); the plan's routing (R3): 9.6 dB at 48 MHz, 0.5 dB at 120 MHz | fixed (low-pass on R1's foot, read at z1 through outsel); row lp_stopband >= 30 dB; the fault fails it |
| case 2 | `qsweep` (R1) at tt (locked row) and at ss, ff (own row f0_vs_is2_corners); `blk_ccii` excess phase | 1.74 / 1.29 / 2.54 %; excess phase -2.91 / -2.73 / -3.16 deg | holds the 3 % limit with IS = (code + 1) x 10 uA: the CCII lags ~3 deg, not the 4 to 5 deg planned; the IS2 remap was not needed |

Other figures of R1: notch depth 23.9 / 36.6 / 17.4 dB, high-pass attenuation at 1 MHz 42.6 / 43.4 / 41.3 dB
(`modes`); CCII beta 0.983, alpha 1.0005, Rx 37 ohm at 1 MHz and 142 ohm (inductive) at 12 MHz, Rz 3.3 Mohm,
518 uA at tt (`blk_ccii`); DAC LSB 9.82 uA at tt, DNL 0.008 LSB, settling 413 ns (`blk_biasdac`).
