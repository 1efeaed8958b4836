PENMIX review table
===================

Every finding of the reviews with the test or run that shows it, its figure and its status: the design
review of the architecture (DR1 to DR11), the second review's two cases, and the review of the first cut
and of the revised plan (DR12 to DR20, with its housekeeping). No limit was eased.

Runs
----

- **R1**: ``signoff run signoff/penmix.toml`` at commit b080e13 (the first cut: schematic netlists, three
  corners).
- **R3**: ``make test`` at commit 9ad3a32: the tcltests, the netlists rebuilt, the core drawn,
  ``signoff run signoff/mccta.toml`` (SIGNOFF PASS) and ``signoff run signoff/penmix.toml``; five corners, the
  filter on the drawn core's extraction (C only) and the other cells' schematics with the estimated wiring
  between them. Figures are given tt / ss / ff / ss_hot / ff_cold.
- **R4**: ``make test`` at commit 5a80adf: as R3, with the mode decoder's gate netlist in the filter, the
  ``logic``, ``flow`` and ``model`` benches and the model's rows; the specification's rows and the project's
  own end SIGNOFF OPEN (every miss on ``signoff/pending``); the faults check failed on the Z1 copy fault, whose
  ss_hot run railed its trim (mended in 09178d7, checked by a ``model`` run at ss_hot with the patch applied).
  Its tables are in ``doc/datasheet.md``.
- **R5**: ``bash .ci/run`` on a clean clone of commit 65250b9 beside a copy of shared/, with an empty HOME:
  exit 0; tcltests 71 passed, 0 failed; mccta SIGNOFF PASS; penmix SIGNOFF OPEN (spec 48 of 52 items, the
  four misses on ``signoff/pending``; faults 3 of 3 caught, the Z1 copy fault among them). Its values.csv is
  equal to R4's, line for line.
- **D1**: the biasdac helper's ``signoff sim`` runs of ``blk_biasdac`` at the five corners and the eight
  crossings, with the bench on Gear integration (``doc/failures.md``).
- **K1, K2**: ``make tune F0=12e6 Q=1 CORNER=tt`` and ``CORNER=ss_hot`` at commit 09178d7.
- **S1**: ``make sweep-tuning CORNER=tt`` at commit 09178d7 (``doc/tuning/sweep_tt.txt``).
- **F1, F2**: ``signoff sim signoff/penmix.toml model --corner tt`` and ``--corner ss_hot`` in a scratch clone
  with ``tests/faults/z1_copy_missized.patch`` applied and the core redrawn (F1 at 5a80adf, F2 with the
  mend of 09178d7): alpha1 0.936 and 0.937.
- **X1**: a scratch transient (the THD condition, band-pass, tt, codes 11/5) on the extracted core (R4's drawing), THD read
  at each node: 1.09 % at out, 0.98 % at z2 and outbuf's input, 1.03 % at y, 0.35 % at z1.
- **C1**: ``tclsh scripts/crossings.tcl`` at commit 9ad3a32 (``doc/crossings.md``): each block's shortest bench
  and the filter's ``ac_mid`` and ``modes`` at eight crossings.
- **V0**: the first cut's vcmbuf (commit ea69891) in the ``modes`` bench swept to 2 GHz, ``signoff sim
  signoff/penmix.toml modes --corner C`` on the working tree that became commit 698e4e2.
- **T**: ``tclsh tests/all.tcl``: 69 passed, 0 failed, in R3.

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
     - R3: 0.212 / 0.184 / 0.241 / 0.196 / 0.227 V (at least 0.15)
     - met
   * - DR2
     - ``f0law`` and the ``tuned`` codes
     - R3: gm1 in slices, f0 ~ N^0.46; tuned IS1 codes 11 / 19 / 6 / 29 / 2, none railed
     - met (the first cut's single pair is replaced, DR12)
   * - DR3
     - T: unstable responses refused; ``codestep``: out's ripple late in each step (``code_steps_settle``)
     - R3: 0.005 / 0.005 / 0.007 / 0.009 / 0.003 mV (at most 5)
     - met
   * - DR4
     - ``blk_inroute``: Ron, its change over 0.9 +- 0.15 V, off isolation (rows ``inroute_ron``,
       ``inroute_ron_flat``, ``inroute_isolation``)
     - R3: 29.8 / 43.7 / 24.7 / 41.7 / 21.0 ohm; 2.8 / 7.8 / 1.9 / 3.0 / 2.1 %; 81.8 dB or more at 12 MHz
     - met
   * - DR5
     - ``blk_outbuf``: gain at 12 MHz into 2 pF (``outbuf_gain``)
     - R3: 0.925 / 0.924 / 0.923 / 0.922 / 0.927 (at least 0.9)
     - met
   * - DR6
     - ``headroom``: trimmed, then the THD transient; least Vds - Vdsat over the ccii, gm1, gm2 and the DAC's
       units at the peaks (row ``headroom``); ``blk_ccii`` static (``ccii_saturation``)
     - R3: 111.9 / 61.5 / 102.3 / 48.1 / 137.6 mV (at least 50); the ccii static 89 / 65 / 109 / 75 / 90 mV
     - missed at ss_hot (an IS2 DAC unit under gm2's tail); three attempts, listed in ``signoff/pending``
   * - DR7
     - T: edge peaks, crossings outside the sweep, short files, NaN, truncated files refused; the operating
       point printed and refused outside its window; aggregates need every member
     - T: 69 passed, 0 failed
     - met
   * - DR8
     - ``blk_otadac``: gm at every code through the real DAC (rows ``gm1_law``, ``gm2_law``, reported)
     - R3: gm1 ~ N^0.969 to 0.981; gm2 ~ IS2^0.487 to 0.534. R4, the ``model`` bench (gm at every code on the
       extracted core, the Verilog-A model at the tuned codes and the four code ends): worst 0.90 / 1.83 /
       1.03 / 1.33 / 1.08 % (at most 3), printed with its code pair
     - met
   * - DR9
     - ``tuned`` at tt: ``.noise`` with each block's share
     - R3: 235.2 uV rms at tt (at most 300)
     - met
   * - DR10
     - R1, R2 2.85 x 16.3 um; ``f0_sigma`` over 50 samples
     - R3: sigma/mean 0.0060 (at most 0.03)
     - met
   * - DR11
     - ``blk_vcmbuf``: Zo, noise at vcm (``vcm_zo``, ``vcm_zo_40m``, ``vcm_noise``)
     - R3: 5.0 / 4.6 / 11.0 / 6.1 / 4.6 ohm at 12 MHz; 13.1 ohm at most to 40 MHz; 3.5 nV/rtHz at most
     - met
   * - case 1
     - ``modes``: low-pass read at z1 (``lp_stopband`` at 120 MHz); fault ``tests/faults/lowpass_at_z2.patch``
     - R3: 46.4 / 47.9 / 41.7 / 50.7 / 36.5 dB (at least 30); the fault fails the row
     - fixed (low-pass on R1's foot, read at z1 through outsel)
   * - case 2
     - ``qsweep``: f0 while IS2 steps over codes 1 to 15 (``f0_vs_is2`` at tt, ``f0_vs_is2_corners`` at ss, ff)
     - R3: 0.41 / 1.16 / 0.87 % (at most 3)
     - met
   * - DR12
     - ``tuned`` at five corners; ``range`` at every corner (reported); ``f0_step`` over the codes each corner's
       trim can land on
     - R3: f0 11.90 / 12.08 / 11.92 / 12.06 / 11.85 MHz; range 5.95 to 21.87 MHz over the corners; f0 step
       2.51 / 1.80 / 3.52 / 1.25 / 5.16 %
     - f0_tuned met at every corner; the f0 step missed at ff_cold (at most 5); three attempts, listed
   * - DR13
     - ``modes`` to 2 GHz: low-pass stop band against its mask (``lp_stopband_2g``) and vcm under the input
       above 100 MHz (``vcm_ac_ground``); ``stability``: vcmbuf's loops (``stability_vcm``)
     - V0 (first cut): stop-band margin -32.2 / -26.3 / -34.1 / -29.1 / -36.5 dB, vcm -4.6 / +2.2 / -7.0 /
       -1.3 / -9.4 dB under the input; R3: +2.75 / +2.78 / +2.63 / +3.61 / +2.25 dB, 31.2 / 31.1 / 31.0 /
       30.9 / 31.6 dB, vcm loops 52.1 / 52.7 / 63.0 / 52.2 / 53.0 deg
     - fixed (vcmbuf damped to 2 GHz; the router's off switches' wells on the rails). The mask is 30 dB under
       the 1 MHz gain, and the ideal biquad less 3 dB from 48 to ~70 MHz, where a Q = 1 pole at 12 MHz
       attenuates only 24 dB
   * - DR14
     - ``stability``: the CCII follower from its closed-loop response (``stability_ccii``); ``startup``
     - R3: 51.2 / 45.7 / 56.5 / 49.8 / 52.7 deg (at least 45); settled in 22.2 / 25.0 / 18.7 / 20.9 / 22.2 us,
       nothing latched
     - met (the CCII reworked: 20/1 pair, 30/1 sinks with MIM bypasses, 40 fF on g)
   * - DR15
     - ``notch``: depth at the tuned and the mid codes (``notch_depth``, ``notch_depth_mid``)
     - R3: 54.6 / 25.4 / 25.5 / 24.8 / 30.5 dB tuned, 43.2 / 26.7 / 24.4 / 28.3 / 30.3 dB at mid codes
     - missed at ss, ff and ss_hot; four attempts (``doc/failures.md``), listed with the best figures
   * - DR16
     - ``spice/wires.spice`` between the blocks; the drawn core's own wiring from its extraction
     - R3: extraction of 48,302 um2 of core; C1, C2 6.4 pF take up its ~0.2 pF on y and z1
     - done
   * - DR17
     - ``tuned``: the IS2 code inside its range (``tuned_is2_margin``); IS2 = (4 + code) x 12 uA
     - R3: 5 / 5 / 6 / 10 / 2 (2 to 13)
     - met
   * - DR18
     - ``tuned``: the IS1 code at least two from an end (``tuned_is1_margin``)
     - R3: 11 / 19 / 6 / 29 / 2 (2 to 29)
     - met, with no code to spare at ss_hot and ff_cold
   * - DR19
     - ``codestep``: least current of each gm1 group and of gm2 during a step, nb dip (``codestep_groups``,
       ``codestep_gm2``, ``codestep_nb``); drains switched, gates kept on nb
     - R3: 0.942 / 0.940 of their values at least (at least 0.5); nb 3.4 mV at most (under 20)
     - met
   * - DR20
     - ``headroom`` (as DR6): gm1's device with its gate on z1 and drain on y
     - R3: gm1 64.6 mV at ss_hot after ref1 was lowered to ~vcm + 0.18 V (35.5 mV before)
     - fixed; the row's ss_hot miss is now in the DAC (DR6)
   * - layout
     - ``signoff/mccta.toml``: Magic and KLayout DRC, netgen LVS, C extraction, ``mccta_beta``; the layout
       fault ``tests/faults/layout_z2_sink_on_sn1.patch``
     - R3: SIGNOFF PASS; beta 0.980 at ss_hot at least; the fault fails LVS
     - done
   * - crossings
     - C1: the block benches at eight crossings
     - C1: the IS1 DAC settles in 1104 ns at fast, cold, 1.71 V (at most 1000); notch at mid codes 28.3 /
       28.4 dB at tt with passives high / low; every other row held. D1: the 1104 ns was the trapezoidal
       integration ringing at the bench's 5 ns step; on Gear 303 ns there, 324.5 to 431.4 ns at the five
       corners (R4)
     - the DAC settling met; the notch with DR15; C1's DAC figures are not re-run
   * - model
     - ``model``: the tracking errors into the non-ideal pole and Q equations (``tracking_f0``,
       ``tracking_q``), the model's Q (``model_q``), alpha1, alpha2, beta; ``make tune`` at tt and ss_hot; the
       Z1 copy fault
     - R4: equations 1.29 / 1.85 / 0.98 / 2.28 / 0.73 % in f0 (at most 3), 3.2 to 9.0 % in Q (at most 10);
       model Q 1.5 to 3.3 %; make tune: see ``doc/datasheet.md``
     - met
   * - logic
     - ``logic`` (Icarus, RTL and gate netlist), ``flow`` (ORFS on sky130hd, slow and fast Liberty, 5 %
       derate); the swapped-modes fault
     - R4: 0 failures; setup slack 0.348 ns, hold 1.469 ns, 0 violations
     - met
   * - housekeeping
     - one document folder; pending rows speak of parts; the figures in ``doc/datasheet.md`` from R4
     - ``doc/``; ``signoff/pending``; README
     - done

The two cases of the second review
----------------------------------

Case 1 (low-pass read at z2 stops attenuating) held: with the input on the feet of R1 and R2 and the output at
z2, the input's straight path through R1 had to be cancelled by the lagging Z2 copy, and a scratch run on the
first cut gave 9.6 dB at 48 MHz and 0.5 dB at 120 MHz. Low-pass now takes the input on R1's foot alone and is
read at z1 through ``outsel``; the fault that reads z2 again fails ``lp_stopband``.

Case 2 (excess phase and the IS2 range against the 3 % limit on f0's movement) did not bind: the CCII lags
1.9 to 3.3 degrees at 12 MHz (``ccii_excess_phase``, R3), and f0 moves 0.41 % at tt while IS2 steps.
