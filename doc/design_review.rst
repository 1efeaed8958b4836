PENMIX review table
===================

Every finding of the reviews with the test or run that shows it, its figure and its status: the design
review of the architecture (DR1 to DR11), the second review's two cases, the review of the first cut and of
the first revision (DR12 to DR20, with its housekeeping), and the review by simulation of the signed-off design
and of the second revision (DR21 to DR33). No limit was eased. Figures are given tt / ss / ff / ss_hot /
ff_cold unless a corner is named; rows DR24, DR27, DR29 to DR31 and logic give R14, the others the run they
name (every row's figure at R17 is in the datasheet's tables).

Runs
----

- **R1**: ``signoff run signoff/penmix.toml`` at commit b080e13 (the first cut: schematic netlists, three
  corners).
- **R3**: ``make test`` at commit 9ad3a32: the tcltests, the netlists rebuilt, the core drawn,
  ``signoff run signoff/mccta.toml`` (SIGNOFF PASS) and ``signoff run signoff/penmix.toml``; five corners, the
  filter on the drawn core's extraction (C only) and the other cells' schematics with the estimated wiring
  between them.
- **R4**: ``make test`` at commit 5a80adf: as R3, with the mode decoder's gate netlist in the filter, the
  ``logic``, ``flow`` and ``model`` benches and the model's rows.
- **R5**: ``bash .ci/run`` on a clean clone of commit 65250b9 beside a copy of shared/, with an empty HOME:
  its values.csv equal to R4's, line for line.
- **R6**: ``bash .ci/run`` on a clean clone of commit 5ebedd8 beside a copy of shared/, with an empty HOME and
  CI=true: 11 min 47 s wall on 8 cores; the ``notch`` bench gave no figure at ff_cold (mended in 6473947).
- **R7**: ``bash .ci/run`` on a clean clone of commit 6473947 beside a copy of shared/, with an empty HOME and
  CI=true: exit 0 in 12 min 50 s wall on 8 cores (spec 704 s, faults 36 s); tcltests 71 passed, 0 failed;
  mccta SIGNOFF PASS; penmix SIGNOFF OPEN (spec 51 of 57 items, the six misses on ``signoff/pending``; faults 3
  of 3 caught). The datasheet's tables are R7's.
- **R8**: ``bash .ci/run`` on a clean clone of commit c1b85d9 (R7's design with its records) beside a copy of
  shared/, with an empty HOME and CI=true: exit 0 in 12 min 4 s wall (spec 659 s, faults 38 s); its values.csv
  equal to R7's, line for line.
- **R9**: ``bash .ci/run`` on a clean clone of commit 4a6b6ab beside a copy of shared/, with an empty HOME and
  CI=true: exit 0 in 12 min 1 s wall (spec 657 s, faults 38 s); its values equal to R7's.
- **R10**: the same on a clean clone of commit 882bdcd (power-down and all-pass): exit 2 in 29 min 57 s; start-up
  latched at ss, the model fixture's operating point failed at ff_cold, the decoder bench was killed
  (``doc/failures.md``, "Power-down"). Its all-pass and power-down figures stand where named.
- **R11**: the same on a clean clone of commit 7208075: exit 0 in 40 min 16 s (spec 2,185 s, faults 184 s);
  SIGNOFF OPEN, its eight misses on ``signoff/pending``.
- **R12**: the same on a clean clone of commit 2fd28b4, stopped unfinished (``doc/failures.md``, "CI time").
- **R13**: the same on a clean clone of commit 74f2fa5: exit 0 in 22 min 25 s (spec 1,243 s, faults 57 s).
- **R14**: the same on a clean clone of commit dfd5944: exit 0 in 18 min 21 s (spec 1,020 s, faults 43 s);
  tcltests 71 passed, 0 failed; mccta SIGNOFF PASS; penmix SIGNOFF OPEN (spec 59 of 67 items, the eight
  misses on ``signoff/pending``; faults 4 of 4 caught).
- **R15**: the same on a clean clone of commit d6140d2 (R14's design with its records): exit 0 in 13 min 7 s
  (spec 716 s, faults 43 s); its values.csv equal to R14's, line for line.
- **R16**: the same on a clean clone of commit c6e0a03 (the review's mends): exit 0 in 17 min 32 s (spec 969 s,
  faults 46 s); its values.csv equal to R14's, line for line.
- **R17**: the same on a clean clone of commit 0ca9a5c (outsel's z2 gate balanced): exit 0 in 17 min 10 s (spec
  935 s, faults 60 s); tcltests 71 passed, 0 failed; mccta SIGNOFF PASS; penmix SIGNOFF OPEN (spec 60 of 68
  items, the eight misses on ``signoff/pending``; faults 4 of 4 caught). The datasheet's tables are R17's.
- **R18**: the same on a clean clone of commit 50ed48f (R17's design with its records): exit 0 in 16 min 43 s
  (spec 912 s, faults 55 s); its values.csv equal to R17's, line for line.
- **D2, D3, N1, A2, T2**: the runs behind the CI's time (``doc/failures.md``, "CI time").
- **B1, B2, B3**: ``blk_vcmbuf``, ``blk_outbuf`` and ``blk_outsel`` at the five corners on the working trees
  before commit 4ea4e67 (B1, B2) and after 882bdcd (B3, ``blk_vcmbuf``).
- **F4**: ``signoff run signoff/penmix.toml`` restricted to its faults in a copy of commit 4ea4e67: the ref1-cut
  fault fails standby_tt with 10.30 uA at tt. **F5**: ``blk_vcmbuf`` at the five corners in a copy of commit
  7208075 with that fault applied: standby 9.94 / 3.79 / 10.36 / 6.92 / 10.03 uA.
- **AP1, AP2, AP3**: the ``allpass`` bench at the five corners on the working tree before commit d2f05c0 (AP1);
  scratch decks from its deck with IS2 an ideal tail current swept (AP2) and with IS1 one and two codes up (AP3).
- **S5**: ``make sim MODE=ap`` at commit 769eee8, one core: tt at codes 11/4 in 94 s, ss_hot at 28/13 in 81 s.
  **S6**: the all-pass THD at tt, codes 11/4: ``make sim MODE=ap``'s transient (200 mV peak-to-peak) and
  scratch copies of its deck at 100 and 50 mV.
- **K5**: ``make tune MODE=ap F0=12e6 CORNER=tt`` at commit 769eee8: IS1 11, all-pass IS2 4, ripple 2.194 dB,
  phase -197.42 deg, in 2 min 22 s.
- **L1**: a scratch deck made from a ``stability`` run's deck and extraction (band-pass, codes 16/8, tt and ss)
  that takes both the old closed-loop fit and the loop gain at the xf probe: at 492430a's drawing and at
  88fa2a0's.
- **T1**: the THD step's convergence run: ``PENMIX_THD_STEPS=N signoff sim signoff/penmix.toml sim --corner C``
  at the tuned codes (tt 11/5, ss 19/5) at commit 9852d77, N = 100 to 800 steps a period against the 0.05 ns
  step; repeated after merging the follower's rework at 7738465.
- **S2**: ``make sim CORNER=ss_hot MODE=notch`` at commit 6473947 on one core; **S3**: ``make sim CORNER=ss_hot
  MODE=lp|bp|hp|notch`` at commit 5311f9b, one core each.
- **K1, K2**: ``make tune F0=12e6 Q=1 CORNER=tt`` and ``CORNER=ss_hot`` at commit 09178d7; **K3, K4**: the same
  at commit 6473947.
- **S1**: ``make sweep-tuning CORNER=tt`` at commit 09178d7; **S4**: the same at commit 048b7b9
  (``doc/tuning/sweep_tt.txt``).
- **F1, F2**: ``signoff sim signoff/penmix.toml model --corner tt`` and ``--corner ss_hot`` in a scratch clone
  with ``tests/faults/z1_copy_missized.patch`` applied and the core redrawn (at 5a80adf and 09178d7): alpha1
  0.936 and 0.937. **F3**: ``model_core`` at the five corners in a copy with that patch, at 787857c: alpha1
  0.926 to 0.944 (0.9355 at tt).
- **M1**: ``signoff sim signoff/penmix.toml model model_core --corner tt,ss,ss_hot,ff,ff_cold --samples 0`` at
  commit c5286e8 and again at d2d38b0 (the tracking equations on measured terms, ``doc/failures.md``).
- **P1**: ``signoff sim signoff/penmix.toml psrr`` at the five corners at commits fca18f7 (before the ref1 line)
  and 7352b76 (``doc/failures.md``).
- **X1**: a scratch transient (the THD condition, band-pass, tt, codes 11/5) on R4's drawing, THD read at each
  node: 1.09 % at out, 0.98 % at z2 and outbuf's input, 1.03 % at y, 0.35 % at z1.
- **C1**: ``tclsh scripts/crossings.tcl`` at commit 9ad3a32; **C2**: the same at commit 20483bb
  (``doc/crossings.md``).
- **D1**: ``signoff sim`` runs of ``blk_biasdac`` at the five corners and the eight
  crossings, with the bench on Gear integration (``doc/failures.md``).
- **V0**: the first cut's vcmbuf (commit ea69891) in the ``modes`` bench swept to 2 GHz.

Scratch and bench runs behind the mends are named in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 8 40 40 12

   * - id
     - test or run
     - figure
     - status
   * - DR1
     - ``blk_ota``: gm2's tail with its inputs at 0.9 V (row ``gm2_tail``)
     - R7: 0.212 / 0.184 / 0.241 / 0.196 / 0.227 V (at least 0.15)
     - met
   * - DR2
     - ``f0law`` and the ``tuned`` codes
     - R3: gm1 in slices, f0 ~ N^0.46. R7: tuned IS1 codes 11 / 18 / 6 / 28 / 2, none railed
     - met (the first cut's single pair is replaced, DR12)
   * - DR3
     - T: unstable responses refused; ``codestep``: out's ripple late in each step (``code_steps_settle``)
     - R7: 0.045 / 0.063 / 0.057 / 0.082 / 0.024 mV (at most 5), read 0.9 to 1.2 us after each step
     - met
   * - DR4
     - ``blk_inroute``: Ron, its change over 0.9 +- 0.15 V, off isolation (rows ``inroute_ron``,
       ``inroute_ron_flat``, ``inroute_isolation``)
     - R7: 29.8 / 43.7 / 24.7 / 41.7 / 21.0 ohm; 2.8 / 7.8 / 1.9 / 3.0 / 2.1 %; 81.8 dB or more at 12 MHz
     - met
   * - DR5
     - ``blk_outbuf``: gain at 12 MHz into 2 pF (``outbuf_gain``)
     - R7: 0.925 / 0.924 / 0.923 / 0.922 / 0.927 (at least 0.9)
     - met
   * - DR6
     - ``tuned``: the least Vds - Vdsat over the ccii, gm1, gm2 and the DAC's units at the peaks of its own THD
       transient (row ``headroom``); ``blk_ccii`` static (``ccii_saturation``)
     - R7: 114 / 61.6 / 102.5 / 47.5 / 135.6 mV (at least 50); the ccii static 89 / 65 / 109 / 75 / 90 mV
     - missed at ss_hot (an IS2 DAC unit under gm2's tail); three attempts, listed in ``signoff/pending``
   * - DR7
     - T: edge peaks, crossings outside the sweep, short files, NaN, truncated files refused; the operating
       point printed and refused outside its window; aggregates need every member
     - R7: 71 passed, 0 failed
     - met
   * - DR8
     - ``blk_otadac``: gm at every code through the real DAC (rows ``gm1_law``, ``gm2_law``, reported); the
       ``model`` bench's model_f0 at the tuned codes and the four code ends
     - R7: gm1 ~ N^0.969 to 0.981; gm2 ~ IS2^0.487 to 0.534; model_f0 worst 1.03 / 1.80 / 1.11 / 1.28 / 1.21 %
       (at most 3)
     - met
   * - DR9
     - ``tuned`` at tt: ``.noise`` with each block's share
     - R7: 231.4 uV rms at tt (at most 300); 195.7 to 277.0 uV at the other corners (``noise_corners``)
     - met
   * - DR10
     - R1, R2 2.85 x 16.3 um; ``f0_sigma`` over 50 samples
     - R7: sigma/mean 0.0055 (at most 0.03)
     - met
   * - DR11
     - ``blk_vcmbuf``: Zo, noise at vcm (``vcm_zo``, ``vcm_zo_40m``, ``vcm_noise``)
     - R7: 5.0 / 4.6 / 11.1 / 6.1 / 4.6 ohm at 12 MHz; 13.2 ohm at most to 40 MHz; 3.5 nV/rtHz at most
     - met
   * - case 1
     - ``modes``: low-pass read at z1 (``lp_stopband`` at 120 MHz); fault ``tests/faults/lowpass_at_z2.patch``
     - R7: 56.1 / 54.5 / 47.8 / 49.4 / 39.6 dB (at least 30); the fault fails the row
     - fixed (low-pass on R1's foot, read at z1 through outsel)
   * - case 2
     - ``qsweep``: f0 while IS2 steps over codes 1 to 15 (``f0_vs_is2`` at tt, ``f0_vs_is2_corners`` at ss, ff)
     - R7: 1.57 % at tt; 0.69 / 2.35 % at ss / ff (at most 3); R3, before the follower's lead-lag branch: 0.41 /
       1.16 / 0.87 %
     - met
   * - DR12
     - ``tuned`` at five corners; ``range`` at every corner (reported); ``f0_step`` over the codes each corner's
       trim can land on
     - R7: f0 11.95 / 11.92 / 12.00 / 12.00 / 11.87 MHz; every corner reaches 10.74 to 12.41 MHz at IS2 8, and
       together they span 5.99 to 22.01 MHz; f0 step 2.68 / 1.80 / 3.50 / 1.32 / 5.16 %
     - f0_tuned met at every corner; the f0 step missed at ff_cold (at most 5); three attempts, listed
   * - DR13
     - ``modes`` to 2 GHz: low-pass stop band against its mask (``lp_stopband_2g``) and vcm under the input
       above 100 MHz (``vcm_ac_ground``); ``stability``: vcmbuf's loops (``stability_vcm``)
     - V0 (first cut): stop-band margin -32.2 / -26.3 / -34.1 / -29.1 / -36.5 dB. R7: +3.30 / +3.32 / +3.22 /
       +4.49 / +2.61 dB; vcm 34.9 / 35.1 / 33.2 / 34.6 / 35.0 dB under the input; vcm loops 52.1 / 52.7 / 63.1
       / 52.2 / 53.0 deg
     - fixed (vcmbuf damped to 2 GHz; the router's off switches' wells on the rails). The mask is 30 dB under
       the 1 MHz gain, and the ideal biquad less 3 dB from 48 to ~70 MHz
   * - DR14
     - ``startup``; the follower's margin, once read from its closed-loop response, is DR21's loop gain now
     - R7: settled in 17.6 / 20.4 / 17.8 / 16.6 / 18.5 us (at most 100), nothing latched
     - met (the margin: DR21)
   * - DR15
     - ``notch``: depth at the tuned and the mid codes (``notch_depth``, ``notch_depth_mid``), between its pass
       bands at 1 MHz and 60 MHz or 5 f0
     - R7: 32.3 / 31.6 / 22.1 / 33.3 / 25.4 dB tuned, 32.5 / 31.9 / 19.2 / 39.2 / 23.4 dB at the mid codes
       (at least 30)
     - missed at ff and ff_cold; four attempts (``doc/failures.md``), listed with the best figures
   * - DR16
     - ``spice/wires.spice`` between the blocks; the drawn core's own wiring from its extraction
     - R7: extraction of 48,550 um2 of core; C1, C2 6.5 pF take up its ~0.2 pF on y and z1
     - done
   * - DR17
     - ``tuned``: the IS2 code inside its range (``tuned_is2_margin``); IS2 = (4 + code) x 12 uA
     - R7: 6 / 5 / 7 / 10 / 2 (2 to 13)
     - met
   * - DR18
     - ``tuned``: the IS1 code at least two from an end (``tuned_is1_margin``)
     - R7: 11 / 18 / 6 / 28 / 2 (2 to 29)
     - met, with no code to spare at ff_cold
   * - DR19
     - ``codestep``: least current of each gm1 group and of gm2 during a step, nb dip (``codestep_groups``,
       ``codestep_gm2``, ``codestep_nb``); drains switched, gates kept on nb
     - R7: 0.942 / 0.941 of their values at least (at least 0.5); nb 3.4 mV at most (under 20)
     - met
   * - DR20
     - ``headroom`` (as DR6): gm1's device with its gate on z1 and drain on y
     - R3: gm1 64.6 mV at ss_hot after ref1 was lowered to ~vcm + 0.18 V (35.5 mV before)
     - fixed; the row's ss_hot miss is in the DAC (DR6)
   * - DR21
     - ``stability``: the follower's loop gain by double injection at its break point xf (a core port, joined
       to x through a 0 V source), y on its node, every mode, IS1 codes 0, 16 and 31 (``stability_ccii``,
       ``stability_ccii_gain_margin``, ``stability_ccii_crossover``; ``stability_ccii_mismatch`` over 10
       samples at ss); L1, both methods on one deck
     - L1 at 492430a: loop gain 40.2 / 35.4 deg (tt / ss) where the fit read 51.3 / 45.5; at 88fa2a0: 59.3 /
       57.0 against the fit's 65.1 / 64.9. R7: 55.6 / 53.8 / 56.6 / 57.4 / 53.9 deg (at least 45), gain margin
       11.8 / 10.2 / 13.5 / 11.5 / 12.2 dB, crossover 128 / 148 / 110 / 114 / 141 MHz; 53.1 deg in the worst
       of 10 samples at ss
     - fixed (a 3 kohm and 0.2 pF lead-lag branch on the follower's gate line g); its lag at 12 MHz misses
       ``ccii_excess_phase`` (-3.93 / -3.81 / -4.08 / -5.34 / -2.89 deg, at least -3.5), listed
   * - DR22
     - ``model``: the pole and Q equations on measured terms only (``tracking_f0``, ``tracking_q``), each
       loop's excess phase measured on the filter with y held; the calibrated model apart (``model_f0``,
       ``model_q``)
     - R7: 0.19 / 0.61 / 0.28 / 1.38 / 0.25 % in f0 (at most 3), 0.96 / 0.87 / 3.40 / 3.03 / 2.85 % in Q (at
       most 10); the calibrated model 1.03 to 1.80 % in f0, 0.92 to 3.13 % in Q; K3, K4: see the datasheet
     - met
   * - DR23
     - ``dac_mm``, a DC sweep of both DACs over 50 fixed-seed mismatch samples at tt (``dac_dnl_mm``,
       ``dac2_dnl_mm``, ``dac_monotonic_mm``); the nominal rows at every corner
     - R7: IS1 DNL 0.214 LSB in the worst sample (11), IS2 0.098 LSB (sample 49), monotonic in all 50 (at most
       0.5 LSB)
     - met
   * - DR24
     - the clean-clone CI (R7, R11, R13, R14; ``doc/failures.md``, "CI time"); T1, the THD step's convergence;
       ``tuned`` prints the headroom from its own THD transient; ``codestep`` on 1.2 us steps; the Z1 copy fault
       on the short ``model_core`` bench, the ref1-cut fault on ``blk_vcmbuf``
     - R7: 12 min 50 s wall (spec 704 s, faults 36 s). R11, with power-down and all-pass: 40 min 16 s; R13:
       22 min 25 s; R14: 18 min 21 s (spec 1,020 s, faults 43 s); R15, the same design: 13 min 7 s;
       R17: 17 min 10 s (spec 935 s, faults 60 s).
       T1: THD 1.0883 / 1.6602 % at 100 steps a period against 1.0914 / 1.6661 % at 0.05 ns (tt / ss), after the
       rework 1.1886 / 1.7710 against 1.1920 / 1.7769: within 0.006 points (at most 0.02)
     - met (R11's 40 min brought under 20 by the four attempts in ``doc/failures.md``, "CI time")
   * - DR25
     - S2, S3: ``make sim`` timed on one core; ``make tune F0=100e6`` timed
     - S2: notch at ss_hot in 51 s, each figure printed as measured; S3: 36 / 41 / 45 / 45 s (notch / bp / lp /
       hp). ``make tune F0=100e6`` at 6473947: refused in 0.02 s with one message (reach 5.99 to 22.01 MHz, R6)
     - met
   * - DR26
     - this table, ``signoff/pending`` and the datasheet from R7; the crossings re-run (C2)
     - C2: the IS1 DAC settles in 303.1 ns at fast_cold (C1's 1104 ns was the integration, D1); the thd_stretch
       explanation in the datasheet alone
     - done
   * - DR27
     - the Style paragraph, file by file; the command benches in ``benches/``; one layout picture
     - a scratch script's count of every comment in the committed sources (schematic texts, SPICE, Tcl, Make,
       Verilog, gnuplot, TOML) at commit 5ad789e: 451 of 591 bare lower-case labels of two to five words (76 %);
       no ruled comment lines (grep); the six files named open on code
     - done
   * - DR28
     - each break point drawn as a kit metal resistor, swapped for its probe by the bench
     - xf is a core port joined one level up through a 0 V source while that level is a schematic; the metal
       resistor comes with the macro
     - open (the macro)
   * - DR29
     - the ``allpass`` bench: IS1 by the band-pass trim, IS2 on its all-pass law (9 + 20 x code uA) trimmed for
       the flattest magnitude (``ap_ripple``, ``ap_phase``, ``ap_is2_margin``; ``ap_q`` reported); AP1 to AP3
     - R14: ripple 2.19 / 1.86 / 2.63 / 2.15 / 2.25 dB (at most 2); phase -197.3 / -194.0 / -199.8 / -194.9 /
       -201.6 deg (-180 +- 15); IS2 code 4 / 6 / 4 / 13 / 2 (2 to 13); Q 1.112 / 0.920 / 1.189 / 0.917 / 1.029
     - the law and its code met; ripple and phase missed at four and three corners, three attempts, listed
   * - DR30
     - the ``pd`` bench (``standby_tt``, ``standby``, ``wake``, ``wake_change``); ``blk_vcmbuf``'s standby
       (``vcmbuf_standby``) and the ref1-cut fault on it; B1 to B3
     - R14: standby 0.294 / 0.274 / 3.560 / 0.363 / 0.273 uA (at most 1 at tt, 10 elsewhere); wake-up
       0.49 / 0.60 / 0.72 / 0.56 / 0.40 us, after a change 0.50 / 0.62 / 0.46 / 0.57 / 0.43 us (at most 20);
       vcmbuf 0.00049 / 0.00025 / 0.13 / 0.0015 / 0.00036 uA (at most 0.5); F5, the ref1-cut fault: 3.8 to
       10.4 uA
     - met
   * - DR31
     - a clean-clone CI with the macro drawn
     - R14 without the macro: 18 min 21 s
     - open (the macro)
   * - DR32
     - the two-parameter large-signal law a pair, checked on the ota bench's HD2 and HD3
     - not built
     - open
   * - DR33
     - ``psrr``: vdd to ``out`` in each mode at 1 and 12 MHz (``psrr_1m``, ``psrr_12m``), printed as rejection
       (dB below the supply's AC)
     - R7: low-pass 22.4 / 21.9 / 23.1 / 21.2 / 23.1 dB at 1 MHz (at least 40), every other mode 40.6 dB or
       more; 12 MHz 21.6 / 21.3 / 19.4 / 20.3 / 20.6 dB (reported). P1: 19.9 to 22.0 dB in low-pass before
       ref1's own gate line
     - missed in low-pass; three attempts (``doc/failures.md``), listed
   * - layout
     - ``signoff/mccta.toml``: Magic and KLayout DRC, netgen LVS, C extraction, ``mccta_beta``; the layout
       fault ``tests/faults/layout_z2_sink_on_sn1.patch``
     - R7: SIGNOFF PASS; beta 0.981 at ss_hot at least; the fault fails LVS
     - done
   * - crossings
     - C2: the block benches at eight crossings
     - C2: ccii_excess_phase -4.41 to -5.12 deg at slow_hot, fast_hot, tt_rc_high and ff_rc_high; notch at the
       mid codes 21.8 dB at tt_rc_low and 27.1 dB at ss_rc_low; every other row held
     - the follower's lag with DR21, the notch with DR15
   * - model
     - ``model`` and ``model_core``: alpha1, alpha2, beta; ``make tune`` at tt and ss_hot; the Z1 copy fault
     - R7: alpha1, alpha2, beta within 0.999 to 1.003; K3: 11 / 5, 11.94 MHz and Q 1.033; K4: 28 / 11, 12.00 MHz
       and Q 0.977; F3: alpha1 0.926 to 0.944
     - met
   * - logic
     - ``logic`` (Icarus, RTL and gate netlist, every state of m2, m1, m0 and pd), ``flow`` (ORFS on sky130hd,
       slow and fast Liberty, 5 % derate), ``blk_modedec`` (the gate netlist's 16 states at every corner); the
       swapped-modes fault
     - R14: 0 failures; setup slack 1.600 ns, hold 1.108 ns, 0 violations; every output at its rail in
       all 16 states at every corner; the decoder 134 devices (486 in R11, ``doc/failures.md``, "CI time")
     - met
   * - make tune THD
     - ``thd_make_tune`` (``model``); outsel's z2 gate balanced
     - H1: 2.150 % at ss. R17: 1.16 / 1.93 / 1.39 / 1.41 / 1.36 % (at most 2)
     - fixed; two attempts not kept
   * - housekeeping
     - one document folder; pending rows speak of parts; the figures in ``doc/datasheet.md`` from R17; the
       command benches in ``benches/``
     - ``doc/``; ``signoff/pending``; README
     - done

The two cases of the second review
----------------------------------

Case 1 (low-pass read at z2 stops attenuating) held: with the input on the feet of R1 and R2 and the output at
z2, the input's straight path through R1 had to be cancelled by the lagging Z2 copy, and a scratch run on the
first cut gave 9.6 dB at 48 MHz and 0.5 dB at 120 MHz. Low-pass now takes the input on R1's foot alone and is
read at z1 through ``outsel``; the fault that reads z2 again fails ``lp_stopband``.

Case 2 (excess phase and the IS2 range against the 3 % limit on f0's movement) did not bind: with the
follower's lead-lag branch the CCII lags 2.9 to 5.3 degrees at 12 MHz (``ccii_excess_phase``, R7), and f0
moves 1.57 % at tt while IS2 steps.
