# PENMIX

PENMIX is a tunable continuous-time biquad IP for SKY130 (sky130A, 1.8 V devices): the baseband channel
filter of a battery-powered receiver, with low-pass, band-pass, high-pass and notch responses at a 12 MHz
pole with Q = 1. It is a single-MCCTA mixed-mode biquad (one modified current-conveyor transconductance
amplifier, two grounded MIM capacitors, two poly resistors) on one supply of 1.71 to 1.89 V, -20 to 85 C.
f0 is trimmed by a 5-bit current DAC (IS1, the gm1 tail) and then Q by a 4-bit one (IS2, the gm2 tail),
IS = (code + 1) x 10 uA from a 10 uA reference.

```
 in ──[inroute]── v1 ─ C2 ─ z1 ──────────┐                vref (0.9 V behind 10 kohm)
           │  └── v2 ─ R1 ─ z2 ──────────┼─[outsel]─[outbuf]── out (2 pF)   │
           │  └── v3 ─ R2 ─ x            │  z1 in low-pass,             [vcmbuf]── vcm: feet of R1, R2, C2;
   m1,m0 ─[modedec]  (s1..s3, sz1)       │  z2 otherwise                   │       gm2's reference
                                         │                                 └────── ref1 (vcm + 0.2 V): gm1's
   mccta: [ccii] y → x, CCII+ copies to z1 z2 z3 ── [gm1] z1 → y, [gm2] z2 → y ── y ── C1 ── vss
   iref 10 uA ─[biasdac]─ is1b[4:0] → IS1 (gm1 tail), is2b[3:0] → IS2 (gm2 tail), nb, pb      z3 → iz3
```

| m1 m0 | response | input on | read at |
|---|---|---|---|
| 0 0 | low-pass | R1's foot (v2) | z1 |
| 0 1 | band-pass | C2's foot (v1) | z2 |
| 1 0 | high-pass | R2's foot (v3) | z2 |
| 1 1 | notch | R1's foot (v2) | z2 |

w0 = sqrt(alpha beta gamma1 gm1 / (C1 C2 R2)); Q = sqrt(gamma1 gm1 C1 R2 / (alpha beta C2)) / (gamma2 gm2 R1);
the band-pass bandwidth w0/Q does not depend on gm1, so IS1 trims f0 and then IS2 trims Q.

## Results

From `signoff run signoff/penmix.toml` at commit b080e13 (24 Dec 2026): every leaf cell as its schematic
netlist, no layout yet, so none of these is an extracted figure; the tuned rows trim their own codes (IS1/IS2:
tt 15/11, ss 26/10, ff 9/12). The verdict of that run is SIGNOFF OPEN: all but model_f0 pass, and model_f0
stands on the pending list.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| f0_tuned (MHz) | 11.64 to 12.36 | 11.93 | 12.00 | 12.13 | met on the schematic |
| q_tuned | 0.9 to 1.1 | 0.992 | 0.990 | 1.015 | met on the schematic |
| q_untrimmed (mid codes 16/8) | reported | 1.196 | 1.033 | 1.424 | reported |
| f0_vs_is2 (%) | at most 3 (tt) | 1.74 | (1.29) | (2.54) | met; ss and ff by the own row f0_vs_is2_corners |
| thd (%) | at most 2 | 1.03 | 1.59 | 1.47 | met on the schematic |
| noise (uV rms) | at most 300 (tt) | 226.6 | | | met on the schematic |
| f0_sigma (sigma/mean, 50 samples) | at most 0.03 (tt) | 0.0044 | | | met on the schematic |
| power (mW) | at most 3 (tt) | 2.58 | | | met |
| model_f0 (%) | at most 3 | | | | pending: no model yet |
| tune_low (MHz, stretch) | at most 8 (tt) | 5.00 | | | met |
| tune_high (MHz, stretch) | at least 15 (tt) | 13.92 | | | missed (stretch; expected by the review) |
| thd_stretch (%) | at most 1 | 1.03 | 1.59 | 1.47 | missed (stretch) |

The project's own rows (the design review's and the second review's cases, `doc/review.md`) all pass in the
same run: low-pass stop band 34.3 dB or more at 120 MHz, code steps settle (ripple 0.15 mV at most), inroute
Ron 43.7 ohm at most, output buffer gain 0.923 or more, gm2 tail 0.242 V or more, vcm Zo 10.9 ohm or less at
12 MHz and 3.4 nV/rtHz or less, f0 step 3.7 % or less over the tuned codes, CCII beta 0.982 or more and lag
3.16 degrees or less, DAC DNL 0.012 LSB, monotonic, settling 432 ns or less, and the mode decoder.

## Set-up

On a fresh machine of this project's kind (ngspice 45, xschem, the sky130A kit under `$PDK_ROOT` and
`signoff` come with it), two commands do all the set-up and work:

    make sim CORNER=tt MODE=bp        # the main job: the whole filter at transistor level
    bash .ci/run                      # the tests: installs what they use, then `make test`

## Make targets

| target | what it does |
|---|---|
| `make sim CORNER=tt\|ss\|ff\|ss_hot\|ff_cold MODE=lp\|bp\|hp\|notch [IS1=0..31 IS2=0..15]` | the whole filter at transistor level at one corner: AC (f0, Q, gain at f0), `.noise` (100 kHz to 100 MHz) and a transient (THD of 200 mV peak-to-peak from 50 ohm); mid codes 16/8 unless given |
| `make netlist` | writes `netlist/CELL.spice` from each xschem schematic `xschem/CELL.sch` |
| `make test` | the measurement tcltests, the netlists rebuilt for comparison, then `signoff run signoff/penmix.toml` |
| `make signoff` | `signoff run signoff/penmix.toml` alone |
| `make tune`, `make layout lvs pex`, `make model`, `make sweep-tuning` | not built yet: each says so and stops; see `signoff/pending` |

A wrong CORNER, MODE or code stops `make sim` with the list of choices.

## Sign-off

`signoff` is a tool this project needs: it judges what the project built against the locked limits
(`signoff/penmix.limits.toml`, a copy of the specification's) and the project's own rows
(`signoff/penmix.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list, `signoff/pending`, which CI prints: figures
not met yet, and every part of the specification not built yet.

`signoff sim signoff/penmix.toml BENCH --corner tt` runs one bench at one corner while designing.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | leaf cells: ccii, ota_gm1, ota_gm2, biasdac, inroute, outsel, modedec, outbuf, vcmbuf |
| `netlist/` | their netlists, generated by `make netlist` (committed; signoff compares them with fresh ones) |
| `spice/` | the levels above, by hand: `mccta.spice` (ccii and the two transconductors), `penmix.spice` (the filter) |
| `benches/` | ngspice decks of the filter and of each block, and `post.tcl`, which turns their raw files into figures |
| `scripts/` | the trim search and measurement runs behind the `tuned` and `sim` benches (Tcl) |
| `meas/` | the measurements as product code (Tcl): raw-file reader, band-pass f0 and Q, notch, THD, noise |
| `tests/` | tcltests of `meas/` on RLC netlists run through ngspice and on files that must be refused |
| `doc/` | `review.md` (the design review's rows and their runs), `design_review.rst` (the second review's cases), `failures.md` (design failures met) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
