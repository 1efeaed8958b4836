# Design failures

Each failure met while building PENMIX: what failed, its cause, its fix. Newest last. The figures here come
from `signoff sim signoff/penmix.toml BENCH --corner C` runs of the bench named beside them, on the working
tree of that moment (cells still changing, not a commit), or from scratch decks where marked; a hand
calculation is called one. The committed design's figures are in doc/design_review.rst and doc/datasheet.md, with their runs.

## First cut (the whole filter in transistors at tt)

**ccii follower close to oscillation.** The first sizing of the Y-to-X follower peaked up to 32x near
250 MHz (blk_ccii). Cause: with narrow X/Z sinks (W 20 um) the pole at the shared gate node g sat next to the
X-node pole (2 kohm against the pair's gate and the cascodes). Fix: wider sinks (70/1) make g the dominant
pole; shorter, narrower cascodes (NMOS 12/0.5, PMOS 40/0.5) cut the X capacitance. Peaking fell to 1.36 at tt.

**Rx read with X forced by a voltage source.** The first blk_ccii read of Rx was meaningless. Cause: a source
on X opens the follower loop at DC and g runs to a rail. Fix: inject an AC current into X with the 2 kohm load
in place and take the 2 kohm out of the reading.

**Z1 PMOS cascode out of saturation at ss, Z1 at 1.28 V.** Cause: the cascode-bias diode (3/4) put vcp at
0.07 V; the cascode's margin is about vcp + |Vth| - Vz1, so widening the cascode could not help. Fix: diode
4/2 (vcp 0.27 V at ss) and a wide Z1 cascode (80/0.5): ~95 mV margin at ss.

**gm1 pair in triode, gm ~220 uS instead of 500.** Cause: a regular pfet_01v8 mirror load needs Vsg ~1.25 V
at 75 uA, which put the diode node at 0.45 to 0.6 V. Fix: a pfet_01v8_lvt load (20/1) puts it at 0.95 V.

**gm2 HD3 3.0 % (tt), 3.7 % (ss) at 124 mV pk with W 14 um.** Cause: the pair sat in moderate inversion,
effective Vov ~0.13 V rather than the 0.16 V planned. Fix: W 10 um: 2.0 % / 2.5 %; gm2 = 500 uS then needs
IS2 ~110 uA (code ~10), not 80 uA.

**Scratch runs 1.5 % off the sign-off's.** Cause: signoff runs ngspice in HSPICE compatibility mode
(ngbehavior=hsa); plain scratch runs did not. Fix: scratch folders carry `set ngbehavior=hsa`.

**inroute: no model for pfet_01v8_lvt at L 0.15 um.** "could not find a valid modelname". Cause: the lvt pfet
has no bin under L 0.35 um. Fix: pfet switches at L 0.35 um.

**inroute: Ron 65 to 185 ohm at ss.** Cause: body effect at 0.9 V with bodies on the rails, and a weak lvt
pfet. Fix: each device's body tied to its own side (the nfet in deep n-well), nfet W 33, pfet W 250:
40.5 to 43.7 ohm, 7.8 % change (blk_inroute, ss).

**biasdac: LSB 10 % low (9.01 uA).** Cause: the reference's drain sat at 1.2 V while the DAC outputs sit at
0.4 V, so channel-length modulation set the ratio. Fix: a cascode holds the reference drain near 0.5 V:
9.82 uA (blk_biasdac, tt).

**biasdac: current fell to 14 uA at the 15 -> 16 carry.** Cause: the gate lines turning on and off crossed
threshold together. Fix: make-before-break: strong pass switches (W/L ~ 2^k), weak long pull-downs; the
lowest current in the step is now 133 to 145 uA.

**biasdac: fatal model error at ss ("Pclm is not positive").** Cause: the nfet_01v8 bin of W 0.42 um for L 8
to 20 um is invalid at ss. Fix: pull-downs made of series stacks of W 0.42 L 7.5.

**outbuf: gain 0.90 at 12 MHz.** Cause: the L 0.15 follower's low output resistance and the sink's Cgd
coupling `out` onto its own gate. Fix: follower lvt 80/0.25: 0.937.

**vcmbuf: vcm off by -270 mV, then +100 mV at ss.** Cause: an open-loop level shift (pfet follower against
nfet Vgs) that doesn't track over corners. Fix: a slow servo OTA sets the follower's gate: vcm within 8 mV
at every corner.

**vcmbuf: 10 to 12 nV/rtHz, then a 400 MHz oscillation.** Causes: the bias chain's noise multiplied x9 in the
follower's current sources; vcm's own pole below the loop's bandwidth. Fixes: an RC filter on the local pfet
gate line; a 0.5 pF Miller capacitor to vcm with the follower at 150 uA in weak inversion.

**Bench control lines: `>` read as an output redirect.** In ngspice control code a comparison with `>` or `<`
is a redirect, so a check could pass silently. Fix: `gt`/`lt`; codes never read stay at -1 uA so a failed read
fails the monotonic figure.

**Raw reader: the word "banana" read as a NaN.** The NaN/Inf test matched "nan" anywhere in a token. Fix:
anchored to `^[+-]?(nan|inf)`; a tcltest keeps it.

## Second cut (noise and THD on the whole filter)

**Output noise 335 uV rms at tt against 300** (tuned bench, tt, first cut). Cause: the CCII's current
sources: 292 uV of it, mostly the X and Z2 NMOS sinks (167 and 145 uV) and the PMOS sources (93, 80); the X
branch's noise reaches every Z output through the follower loop. Fix: matched source degeneration, 1.2 kohm
under each NMOS sink (gm R ~1.7) and 2.0 kohm over each PMOS source (gm R ~2.6), narrower sinks (50/1), the
follower tail raised to 100 uA; ccii share 171 uV, filter 213 uV (tuned, tt, before the ref1 change below).

**Bias-reference noise, 247 uV of biasdac share, during that change.** Cause: X, Z2 and Z3 sources moved to a
new local reference while Z1 stayed on `pb`; a reference's noise cancels at a Z output only when that Z's
source shares X's reference. Fix: all four PMOS sources on one degenerated local reference.

**Degenerated PMOS sources in triode (-0.30 V margin at ss).** Cause: the cascode gate did not move down with
the resistor drop, and a regular-Vt cascode needs ~1.3 V source-gate at ss. Fix: low-Vt PMOS cascodes with a
bias through 20 kohm; Z1 (up to 1.28 V at ss) keeps no PMOS cascode.

**Longer follower pair (L 1.5 to 2) to recover beta: peaking 1.5 to 4 near 100 MHz, more noise.** Cause: the
slower mirror and a larger X node moved the second poles down into the 100 MHz noise band. Fix: L 1 kept; tail
current up instead.

**A phase-lead capacitor on Z2's sink resistor.** It brought f0_vs_is2 from 4.6 to 1.5 % but raised ss THD to
2.35 %: a lead lowers f0 at a code, IS1 trims higher and the swing grows. Not adopted (the cause of the 4.6 %
was elsewhere, below).

**An RC filter on biasdac's nb line raised THD (1.0 to 1.5 % at tt, codes 14/11).** The mechanism was not
found. Fix: filter inside the nb follower's loop instead (16 pF on iref): biasdac share 65 -> 33 uV.

**40 outbuf sink units broke its HD3 at ss (0.31 %).** Cause: more current, more Vgs, less sink headroom at
the negative peaks. Fix: 30 units. **Follower L 0.18 lost gain at ff (0.898).** Fix: back to L 0.25.

**vcmbuf Zo at ff rose to 14.2 ohm when its follower got more current.** Cause: more drain capacitance on its
internal node. Fix: faster level shift (M3S 4 units) and more M2 gm (M2S 5 units): 8.6 ohm.

**f0_vs_is2 rose from 1.7 to 4.3 % at tt** (qsweep, tt). Cause, found by swapping one cell at a time back to
its first cut: a 34 kHz RC filter (0.93 Mohm, 5 pF) on ref1 in vcmbuf, added to cut ref1's noise; with ref1
held quiet (the capacitor to vcm or to vss alike) f0 moves 4.2 %, with ref1 on its first-cut network 1.7 %.
The mechanism is not yet understood (ref1 reaches only gm1's gate). Fix: the filter removed; vcmbuf's noise
share rose from 28 to 82 uV and the filter's total to 227 uV, inside the 300 uV limit. Open: explain
it before filtering ref1 again.

**The multi-tanh doublet (architecture's fallback for gm2) does not help here.** By square-law hand analysis,
offset half-pairs at the same gm and current raise HD3 at 140 mV from 1.7 % to 1.9 to 4 %, and one tail pin
can't feed two pairs. Fix: gm2 a plain lvt pair 19/2 with its body on its tail (deep n-well): ~50 mV more tail,
spent on a lower W/L.

**gm1 at 7/1 would run the ss trim off code 31.** Cause: mobility degradation flattens gm at ss's high
currents. Fix: L 2 (15/2) keeps the square law; f0 law exponent 0.22 to 0.24.

**gm1's output current has 2.1 % HD2 inside the filter at ss, 0.15 % in a DC sweep.** Cause: the IS1 tail
current is modulated by the tail node's 56 mV swing through the DAC's output resistance. Open: a cascoded
IS1 output (an ideal tail gives 1.65 % THD at ss instead of 1.87 % on that state).

## vcm network, stability and start-up

**vcmbuf resonated with its load at 320 to 500 MHz.** `modes` swept to 2 GHz on the first cut's cell: the
low-pass output came within 2.2 dB of its 1 MHz gain at 399 MHz (tt) and rose 4.1 dB above it at 502 MHz
(ff_cold); vcm stood 4.6 dB (tt) to 9.4 dB (ff_cold) above the input. Cause: above its dominant pole (node a)
the flipped-voltage follower's output impedance is an inductor, L ~ Ca / (gm1 gm2), ~61 nH with the 0.5 pF
Miller capacitor on a, damped only by M1's source conductance; with the ~2.6 pF that inroute and C2's foot
hang on vcm it peaked at 1.2 kohm (399 MHz, tt), and the input drives vcm through the off switches (~0.5 pF).
Fix: the Miller capacitor removed and M2 made an lvt 80/0.15 (L ~17 nH); a series snubber on vcm (RS ~19 ohm,
CS ~100 pF MOS) and 10 pF (CD) straight on it. Zo peaks at 19 to 26 ohm (blk_vcmbuf) and vcm stays 26.8 dB
or more under the input (modes, all corners).

**A snubber sized for the stop band alone left the follower loop at 30 deg** (stability, tt; RS ~7 ohm,
CS ~70 pF). Cause: the loop crosses unity near the resonance of L with CS, where the phase is
-180 deg + atan(w RS CS); with RS CS too small that is ~25 deg. Fix: RS ~1.2 sqrt(L / CS) with CS 100 pF
(~53 deg); the plateau of ~19 ohm that RS leaves above 300 MHz is taken down by CD. More CD (20 pF) cost
~7 deg more of margin.

**A pfet follower without the level shift had too little loop gain** (scratch runs, tt). An lvt pfet M1 with
its drain straight on M2's gate needs no level shift, but at L 0.35 its gm/gds is ~9 and vcm's Zo stood at
30 to 70 ohm at 12 MHz (L 1: 14 ohm and a larger node a). Not adopted.

**The stop band cannot be 30 dB from 48 MHz.** The ideal biquad of the measured pole attenuates only 23.7 dB
at 48 MHz (tt), so a flat 30 dB from 48 MHz fails on any correct low-pass. The row judges a mask instead:
30 dB below the 1 MHz gain, or the ideal less 3 dB where the ideal gives under 33 dB (48 to ~70 MHz).
## Wire loads, notch depth and headroom

Runs here: `signoff sim signoff/penmix.toml BENCH --corner C --samples 0` on the working tree of branch wt-wire
with the wire loads in (`spice/wires.spice`), and scratch copies of its decks where marked. Tuned codes are
the trim's: tt 15/11, ss 26/10, ff 9/12, ff_cold 4/7; ss_hot's trim rails at IS1 code 31.

**Notch depth 26.5 / 55.6 / 20.8 dB (tt / ss / ff) at the tuned codes, 24.5 / 38.3 / 17.8 dB at the mid
codes** (notch bench, before the inroute change). Cause: the notch's zeros, s^2 C1 C2 R2 + alpha beta
gamma1 gm1, lie on the jw axis only while the loop z1 -> gm1 -> y -> ccii -> z1 has no net excess phase at
f0; the residue is about that phase in radians. Read in place (scratch: 0 V probes on z1, o1, o2), the
loop's phase at the null was +0.31 / -2.25 / -4.42 deg: the ccii's Y -> Z1 path -2.22 / -2.87 / -3.80, the
z1 integrator (C2 through its foot's switch to vcm) +1.32 / +0.62 / +0.43, gm1 with its output conductance
+1.25 / +0.05 / -0.98 (codes 26 / 15 / 9). An ideal vcm gains 1.7 dB at tt; Cz2, the Z2 copy's phase, outsel
and outbuf drop out of the numerator; inroute's off switches couple under -70 dB. 30 dB needs the net
within about +-1.4 deg.
- Attempt 1 (scratch): an ideal 75 ohm in series with C2's foot switch to vcm: 38.2 / 27.8 / 24.2 dB. A
  fixed lead centres tt, but the spread ss to ff (4.7 deg) exceeds the window, and the lead w R C2 is
  largest at ss (R and C high), where the least is wanted.
- Attempt 2, kept: 50 ohm of res_high_po (two 5.73 x 0.5 um) between that switch and vcm in inroute, so C2's
  foot sees 73.6 ohm to vcm (blk_inroute, tt), as the band-pass input's foot sees the 50 ohm source and
  29 ohm: every mode now has the lead in the z1 integrator that the band-pass trim saw. Tuned 32.7 / 30.25 /
  22.9 dB, ff_cold 23.4; mid codes 30.4 / 36.2 / 20.3, ff_cold 22.5. Loop phase +2.00 / -0.91 / -3.37, ff_cold
  -3.01 deg.
- Attempt 3 (scratch): the lead from a narrower vcm switch (nfet 30/0.15 for 100/0.15), no resistor: 32.6 /
  25.8 / 22.2, ff_cold 22.4 dB. A switch's Ron rises at ss more than poly does. Not kept.
- Still missed at ff and ff_cold. The rest lies in other cells: gm1's phase moves with its code (+1.25 deg
  at code 26 to -1.47 at code 4, ff_cold) and the ccii's Y -> Z1 lag grows hot (-2.3 deg cold, -3.8 at 85 C).

**The modes bench's notch read 1 dB shallow at tt** (29.4 against 30.4 dB). Cause: its 100 points a decade
(2.3 % steps) can miss the null by half a step, which alone caps a reading near 33 dB. Fix in the notch
bench: a fine sweep of 0.025 % steps over +-15 % of f0 joined to the decade sweep.

**Headroom 2.3 mV at ss_hot** (headroom bench at codes 31/11, untrimmed: the trim rails there). Cause: the
ccii's PMOS cascodes of Z2 and X (XMpc2 2.3 mV, XMpcx 2.7 mV) and its NMOS cascodes (27 mV) as y, x and z2
swing 0.78 to 1.01 V when hot and slow. Open: the ccii's cascode bias (not this block's cell).
## Second round (segmented gm1, the DACs and the trim range)

Figures from `signoff sim signoff/penmix.toml BENCH --corner C --samples 0` on the working tree of branch
wt-gm1 at the moment named.

**The first cut's trim rails at ss_hot** (tuned, ss_hot, commit ea69891): IS1 code 31 gives 10.39 MHz
(range, ss_hot) and the search ends "railed" at 31. Cause: f0 ~ IS1^0.24 for one pair on a linear DAC.
Fix: gm1 in slices, each group of slices on its own DAC tail, so gm1 = N g_u (blk_otadac: gm1 ~ N^0.975).

**N = 10 + code could not keep both ends two codes in** (tuned at ss_hot and ff_cold, N0 = 10, 8 uA units,
slices 0.84/2): codes 30 (ss_hot) and 1 (ff_cold). Cause: f0 ~ N^0.46, not N^0.5 (range, tt: 8.52 to
16.23 MHz over N = 10 to 41), and the corners still spread f0 1.79:1 at a fixed N (res_high_po 2338 / 1680
ohm and the MIM 7.42 / 5.85 pF at ss_hot / ff_cold give 1.50 of it, gm at a fixed current 1.39 in gm); so
the two ends need N in a ratio of 3.7, where 12 to 39 is 3.25. Fix: N0 = 8 and 9 uA units with slices
0.9/2 (g_u 28.5 uS at tt): ss_hot tunes at 28, ff_cold at 2. The margin this leaves is about one code.

**The always-on group's tail current fell to 0.54 of its value at the 0 -> 31 step** (codestep, tt, drain
switches that close in ~1 ns). Cause: an off group's tail floats near ref1 - Vth and its DAC node sits at
0 V; closing the switch drops the tail by ~0.4 V in a few ns, which kicks ref1 (75 mV) and z1 (46 mV)
through the slices' Cgs, and every other group's tail with them. nb moved only 0.7 mV. Fix: the switch
gates ramp over ~200 ns from starved drivers (pull-up on pb, pull-down on nb): least group current 0.95.

**IS2 settled in 1.3 us at ff_cold** (blk_biasdac, ff_cold, 300 ns ramps). Cause: the starved pull-down
(narrow long devices on nb) is slower cold, and the make-before-break overlap of the 7 -> 8 step lasts
as long. Fix: 200 ns ramps: 122 ns.

**The f0 step that ff_cold lands on is 5.03 %** (f0law, ff_cold): 12 MHz lies between N = 9 and 10,
where the local law is ~N^0.48. Open: moving ff_cold above N = 10 takes g_u down ~5 %, which sends
ss_hot to code 30. The corner spread has to fall (gm1's temperature coefficient) or N0 go to 7 with a
finer step at the bottom.

**blk_biasdac's bias-current figure subtracted the DAC outputs from the supply current**, though the
outputs were fed by their own sources (first cut's bench). Fixed with the new bench.

## CCII follower: margin, excess phase and headroom over the five corners

Runs here: `signoff sim signoff/penmix.toml BENCH --corner C --samples 0` on the working tree of branch wt-ccii,
and scratch decks where marked: a block deck with y ideal, x into the kit's res_high_po R2 (2 kohm, so it
follows the corner) and the loop gain by double injection at M1's gate (PM), alpha*beta at 12 MHz (lag).
The first cut's ccii in that deck: PM 31.8 (ss) to 46.0 deg (ff), lag -2.17 (ss) to -3.70 deg (ff).

**Margin and lag trade along one line.** A capacitor on g, narrower follower pair, wider sinks or a longer
mirror each move the follower along the same curve: about 11 deg of margin at ss for each degree of lag at
ff (scratch). Cause: the loop is a dominant pole at g (the four sinks' gate C) with its crossover set by
gm_pair/C_g, and non-dominant poles at x (2 kohm against M1's gate C), at the mirror node d1 and at the
cascode sources; margin is worst cold with R high (more gm, more R2), lag worst hot with R low. Fix, kept:
move the curve. Sinks 30/1 (less C on g, more speed), mirror 6/1 (d1's pole up, 16/1 was 3x its C), pair
20/1 (half of M1's C on x), a 0.3 pF MIM across each sink's degeneration (a zero near 600 MHz, +6 deg), NMOS
cascodes at L 0.35; then 40 fF on g to bring ss back to 50 deg. Found by removing 30 to 100 fF from one node
at a time (scratch): x and d1 cost ~0.1 deg of margin a fF, the cascode source ax 0.05, the tail 0.02.

**Sinks 25/0.5 (same W/L, quarter area): the loop oscillated** (scratch, PM -9 deg at ss, lag ~0). The
crossover doubled with the non-dominant poles where they were. Not kept; L = 1 stays for flicker.

**Mirror at L 0.5 lost beta** (scratch, M3/M4 8/0.5: +8 deg but loop gain 57 -> 37, beta 0.974). Cause:
M4's output resistance sets half of g's. Fix: 6/1, same L, a third of the gate C.

**Pair 20/1: tail at 0.118 V with y at 0.77 V (ss, blk_ccii case 2)** against the architecture's 0.15 V;
Mt keeps ~55 mV beyond its vdsat there, and the headroom bench at ss (codes 27/9) finds its least margin,
53 mV, at Mt. The pair's body on its tail (deep n-well) gave only 20 mV more and
0.2 deg more lag (scratch): not kept. Open: the lead decides between the 0.15 V rule and the margin.

**Beta 0.978 at ss_hot with the faster loop** (blk_ccii, Rn 1.2 kohm, sinks 30/1). Cause: narrower sinks
and pair cut the loop gain (47 at ff in the scratch deck). Fix: Rn 0.9 kohm (gm Rn ~1.0): loop gain +18 %,
beta 0.982 at ss_hot; ccii noise share 170 -> 178 uV (tuned, tt).

**Phase lead from larger bypass capacitors on the Z copies only** (scratch: 0.5 pF on Z, 0.3 pF on X) cut the
lag by 0.5 to 0.75 deg at every corner, but the lead of Rn Cb is largest with R high (ss), where the notch
already has too much lead (+2.0 deg), and smallest at ff: it shifts, not narrows, the spread. Not kept.

**Headroom: PMOS cascodes of X and Z2 at -12 mV at ss_hot (blk_ccii case 1, z2 1.03 V).** Cause: the lvt
cascode 40/0.5 had vdsat 0.22 V, and 0.2 V of degeneration over a 200/1 source (vdsat 0.14 V) left ~76 mV
for both. Fix: sources 400/1 (20 units, reference 40/1), cascodes 80/0.35 (vdsat ~0.15 V), the cascode
bias diode 8/1 to split the room: ~95 mV each at ss_hot (scratch op), headroom bench 77 mV at codes 31/11.

## Drawing the MCCTA core

Figures from `signoff extract signoff/mccta.toml mccta` and `signoff sim signoff/penmix.toml BENCH --corner C`
on the working tree of the commit named, or the run named.

**LVS: every device drawn at several times its width.** The kit's generator takes `w` as the width of one
finger, not of the device: nf 4 at w 40 drew 160 um. Fix: the layout script passes w / nf.

**Ports o1 and is1 shorted, DRC clean.** With two columns of rows and the spines between them, a left row's
metal2 track ran right to its spine while a right row's track at the same height ran left to its own: where
the spines' order crossed them, they overlapped. Fix: one track a net across a whole band, each band's parts
either side of the spines sharing its tracks.

**The extracted core 4 % slow and the follower's margin 36 deg at tt (first drawing, one column, spines on the
right).** Cause: tracks 80 um long to the spines gave x 117 fF, g 116 fF, d1 105 fF, z1 229 fF, o1 156 fF.
Fix: the bands either side of a middle spine bundle (x 61 fF, g 72 fF, d1 41 fF), and the CCII's rework;
the extracted follower then holds 45.7 deg at ss and 49.8 to 56.5 elsewhere (run R3 in doc/design_review.rst).

**The f0 trim railed at ss_hot on the extraction (IS1 code 31).** Cause: the core's wiring adds ~0.2 pF to y
(o1, o2) and ~0.27 pF to z1, 3 to 4 % of C1 and C2, and the trim range has about one code to spare. Fix: C1
and C2 6.4 pF (28.15 um squares, from 6.6 pF): ss_hot tunes at code 29, ff_cold at 3 (the `tuned` bench at
commit 2c151fb).

**Command benches could have run the schematic core.** Their decks included spice/mccta.spice after the
netlist under test, which holds the extracted mccta; ngspice kept the first definition, so the extraction was
simulated, but only by that rule. Fix: the decks take mccta from the netlist under test alone.

**headroom -929 mV on the extraction.** Cause: Magic names a device's drain and source either way, so vds read
negative on half the devices; and the drain-switched DAC's switches, in triode by design, were taken for its
outputs. Fix: |Vds| - |Vdsat|, and the DAC's unit sources behind their switches.

**The f0 step that ff_cold lands on, on the extraction: 5.16 %** (f0law, ff_cold, run R3 of
doc/design_review.rst: code 1 -> 2, against at most 5). The three recorded attempts at it: N0 = 10 with 8 uA units (the Second round
note above: ff_cold on code 1, 5.67 % between codes 0 and 1); N0 = 8 with 9 uA units (5.03 % on the
schematic with estimated wiring); and C1, C2 taken to 6.4 pF for the core's wiring (5.20 % extracted, 5.16 % in R3).
Cause: the five corners need N from about 10 to 37 out of 8 to 39, so ff_cold lands where one unit is a
tenth of N. Listed in signoff/pending with its best figure; the cure is a smaller corner spread of f0 at a
fixed N (gm1's temperature coefficient) or a finer step at the bottom of the IS1 range.
## Input router: the low-pass stop band against the notch

Runs here: `signoff sim signoff/penmix.toml BENCH --corner C --samples 0` on branch wt-inroute with the extracted
core, at commit d958b1d (before) and on the working tree of commit bcf6f6c (after).

**Low-pass stop band 2.3 dB under its mask at 381 MHz** (modes, tt, d958b1d: lp_stop_margin_db -2.33). Cause:
in low-pass C2's foot v1 sits at vcm, but the off in-switch of v1 kept its wells on `in` (MNI1's p-well,
MPI1's n-well), so their v1-side junctions coupled the input into v1, and z1 follows v1 through C2 above the
pole; the 50 ohm to vcm of XRL1a/b made v1 softer still. A well fixed on a rail removes the coupling but adds
body effect to the on switch: MPI1's n-well on vdd gave 56.9 ohm at ss, and a wider MNI1 to win it back
made Ron change 66 % over the swing (earlier scratch runs, ss). Fix: each in-switch's wells switched with
the mode: on `in` through small switches in the same wells while on, on vss and vdd at full gate drive while
off. The off switch's junctions go to AC ground: off isolation at 380 MHz 35.5 -> 51.4 dB, at 12 MHz 65.5 ->
82.2 dB (blk_inroute, ss); Ron and its change are as before (43.7 ohm, 7.8 % at ss). The margin is now set at
49 MHz by the mask's ideal-less-3-dB part, not by the router: +2.75 / +2.73 / +2.61 / +3.58 / +2.24 dB at
tt / ss / ff / ss_hot / ff_cold.
- With XRL1a/b removed as well (scratch netlist): +2.92 dB at ss, +2.28 at ff_cold, but the tuned notch at tt
  fell from 42.7 to 36.7 dB (mid codes 37.8 -> 40.0). Not kept.
- With XRL1a/b kept (committed): notch at tt 42.98 dB tuned, 37.97 mid (before: 42.72, 37.81); at ff 25.95
  and 25.54, still under 30: that miss lies in the loop's excess phase (above), not in the router.
- THD is as before: 1.88 % at ss (codes 18/4; 1.87 % on d958b1d's router), 1.41 % at ff_cold (tuned).

**headroom at ss_hot, 35.5 mV at gm1's device on z1 and y** (headroom, ss_hot, commit 8ef6e6a's tree, trimmed
codes 29/9): ref1 at vcm + 0.26 V there (RR 68 squares). Fix: RR 60 squares (ref1 ~vcm + 0.18 V at tt): gm1's
device 58.9 mV at codes 29/9 (a scratch vcmbuf), 64.6 mV in R3.

**headroom at ss_hot, then 48.1 mV at an IS2 DAC unit** (R3, codes 29/10): gm2's tail sits at 0.9 V less gm2's
Vgs at the full IS2 when z2 is at its trough. Attempts: the DAC's units on a reference of their own at 4x
W/L (scratch biasdac, codes 29/9: the DAC's margin 56.9 -> 60.4 mV; the units are near weak inversion, not
kept); gm2's pair at 38/4 instead of 19/2 (scratch, codes 29/10: the DAC's margin 85.7 mV, but the trim moved
about five IS1 codes down, ff_cold to code 1, and THD rose to 1.78 % at ss_hot and 1.64 % at ff_cold: not
kept). Listed in signoff/pending with 48.1 mV; the next attempt is a wider gm2 with the IS2 offset re-centred.

## The IS1 DAC's settling at the crossings

Runs here: `signoff sim signoff/crossings.toml blk_biasdac --corner C --samples 0` and `signoff sim
signoff/penmix.toml BENCH --corner C --samples 0` on the working tree of branch dacsettle (off commit fd99f41,
biasdac's circuit unchanged), and scratch copies of the blk_biasdac deck where marked.

**dac_settle 1104 ns at fast_cold (crossings run C1; at most 1000) was integration ringing, not the DAC.**
After the 15 -> 16 edge the IS1 current alternated from one time point to the next, 195.7 and 217.3 uA still
0.3 us after the edge, at exactly the deck's 5 ns largest step (a scratch deck of that one step at fast_cold),
and the 1 % window's last crossing fell on that envelope. Cause: the trapezoidal rule leaves an undamped
point-to-point mode in the current of a capacitance whose voltage is held (the outputs sit on ideal sources);
at a 5 ns step it dies out only over microseconds. The figure followed the step, not the circuit: fast_cold
1104 ns (trapezoidal, 5 ns), 303 (1 ns), 305 (0.5 ns); Gear 303 (5 ns), 304 (2 ns); tt 711 ns (trapezoidal, 5
ns), 370 (0.5 ns), 365 (Gear, 5 ns); ss 445, 433, 431 likewise (scratch copies). The DNL readings carried it
too: fast_cold 0.025 LSB, 0.0028 once converged. Fix: the bench integrates with Gear at its 5 ns step (17 s a
run as before). dac_settle 365 / 431 / 343 / 403 / 324 ns at tt / ss / ff / ss_hot / ff_cold, 303 ns at
fast_cold, 431 ns at most over the eight crossings (slow_cold, ss_rc_low); dac2_settle 111 to 139 ns.

**The cause first named, slower starved ramps at fast_cold, does not hold.** The switch gates' 10 to 90 %
ramps (scratch step deck, Gear, 0.5 ns step): rises 18 to 34 ns at every corner, falls 33 ns (IS1 bit 0) to
474 ns (IS1 bit 4 at ss); fast_cold's are the shortest of the six (rises 18 to 21 ns, falls 33 to 178 ns). The
303 ns left at fast_cold is nb's recovery: the edge leaves nb 0.8 mV high at 0.2 us (1.9 % of IS1), and the
nb follower's loop, slowed to ~2 MHz by the 16 pF on iref for noise, takes ~0.3 us to remove it. The drivers'
comments had said ~0.2 uA and ~200 ns for every ramp; they now quote the tt ramps. Not changed: the drivers,
the units, the nb loop.

## The model (the `model` bench, scripts/model.tcl, model/mccta.va)

Runs: `signoff sim signoff/penmix.toml model --corner C --samples 0` on the working tree of the moment.

**Model f0 8.6 % high at the tt tuned codes (15.6 % at the code ends).** The first fit held every core port,
ref1 included, on an ideal source. Cause: in the filter ref1 is vcmbuf's level shift (19.7 kohm with 1.1 pF to
vcm) and gm1's pair couples z1 into it, so ref1 follows z1 by 9 % at 12 MHz and gm1 loses as much. Fix: the
fixture takes ref1 from a vcmbuf as the filter does; the model carries the coupling (cc1, about 0.14 pF at the
mid codes) and the deck carries ref1's source (gr1, cr1) measured there. tt then gave 0.9 % at the worst pair.

**The copies' gain read with X driven.** alpha taken as Z current over X current with X driven and Y held came
out with X's own node current in it (about 0.2 pF at X that the copies do not carry). Fix: alpha from Y driven
with X held (the copy ratio alone), and X's node admittance (gx, cx) as a port parasitic of its own.

**Model f0 up with IS2 where the transistors' falls (7.6 % at IS1 0, IS2 15, tt).** At the low-Q code ends the
band-pass maximum leaves the pole wherever the numerator's gain slopes; the model was read at z2, the
transistors at `out`. Fix: the output path (outsel, outbuf into 2 pF) measured in the fixture as a gain and one
pole, and the model read at `out`. A first reading of that path took it in the same run as the vcm current,
whose shared nb line moved outbuf (a 10 MHz pole, f0 13 % off): the path now has a run of its own.

**The Z1 copy's current returned through ref1.** Once ref1 had a source impedance, the model was 84 % off.
Cause: the Verilog-A module wrote Z1's copy and parasitics between z1 and ref1. Fix: every Z current returns to
ref2 (vcm).

**Tables along both codes: no gain (not kept).** gm1 along IS1 at IS2 0, 8 and 15 and gm2 along IS2 at IS1 0,
16 and 31, interpolated between: 4.19 % against 4.30 % at ss (IS1 0, IS2 15), at twice the bench's time.
The error there was the ref1 coupling above, not the tables.

**The pole and Q equations 3.1 % high at the tt tuned codes.** The pole's shift by the gm2 path's lag
(w0 (1 + phi2 / Q0)^(1/2)) alone overshot, because the band-pass maximum lies below the pole where the
numerator's gain falls (ref1 following z1, the output pole). Fix: the maximum at d = s / (4 Q^2) about the pole,
from the numerator's slope s: 1.3 % at tt.

## Supply rejection in low-pass

Runs here: `signoff sim signoff/penmix.toml psrr --corner tt,ss,ff,ss_hot,ff_cold --samples 0` with the
extracted core on branch dacpsrr, at commit fca18f7 (before) and 7352b76 (after); and scratch copies of the
psrr deck at tt with the core's schematic, each block (and inside mccta the ccii, gm1 and gm2) on its own supply
source, 1 V AC on one source at a time (the split deck below; the sums agree with the whole supply to 0.1 dB).

**vdd to `out` -21.2 dB at 1 MHz in low-pass** (psrr, tt, fca18f7: rej_lp_1m_db 21.17; 19.9 to 22.0 dB over the
five corners, band-pass and high-pass 44.9 to 53.6, notch 39.8 at ss and 40.0 at ss_hot). Where it enters, low-pass,
tt, split deck: gm1's supply -26.1 dB at `out` (z1 -25.9), gm2's -36.5, vcmbuf's -36.9, outbuf's -36.7, biasdac's
-44.1 (nb into outbuf's sink), the ccii's -61.5, the rest under -66. Cause: in low-pass the output is z1, and
gm1's loop holds z1 at ref1 plus whatever current reaches y over gm1 (~0.47 mS); gm1's and gm2's pfet mirrors
put their output conductance and the pairs' drain conductance (n1 rides on vdd) into y. In the other modes the
output is z2, which those currents do not move; there outbuf's follower (its drain on vdd, -37 dB in every mode)
is mostly cancelled by the biasdac and vcmbuf terms of opposite sign.

**Attempt 1, ref1 (kept).** ref1 stood at -35.6 dB. With MR1's gate on an ideal line tracking vdd, ref1 fell to
vcm's own -44 dB (split deck): the cause was pbf following vdd only to 0.995 (the 0.93 Mohm resistor's body
and the 26 gates' drain overlap on it against its MOS capacitor), and ref1 moves gm RR (~6) times any Vsg error
of MR1. A cascode under MR1 with its gate on vcm made it worse (vcmbuf's term -32.0 dB): a cascode does not
shield a source's own supply. Four times the MOS capacitor on pbf gave -41 dB on ref1. Fix: MR1 on its own line
pbr, 0.35 x 1000 um with its body on vdd and one pfet MOS capacitor (W 40 L 20) to vdd, carrying no other gate.
psrr at 7352b76: low-pass 22.41 / 21.93 / 23.07 / 21.22 / 23.15 dB at tt / ss / ff / ss_hot / ff_cold; notch 41.40 /
40.91 / 40.97 / 41.14 / 40.64; band-pass and high-pass 44.5 to 58.0. The same run left blk_vcmbuf, ac_mid and
stability at their values before (ac_mid f0 13.212 against 13.221 MHz at tt); tuned at tt and ss: codes 11/5
and 19/5, noise 235.21 uV, THD 1.094 % at tt, as R4. startup at 7352b76 (startup and modes, five corners): 17.67 / 20.35 /
17.75 / 16.64 / 18.54 us against R4's 22.19 / 25.03 / 18.68 / 20.94 / 22.18 (ref1 now follows pbr's ~6 us line,
not pbf's ~12 us); lp_stopband, lp_stopband_2g and vcm_ac_ground held.

**Attempt 2, gm1's mirror longer (not kept).** M3, M4 from W 14 L 0.5 to W 28 L 1 (split deck, with attempt 1):
gm1's term -26.1 to -31.9 dB, low-pass 22.4 to 25.7 dB; W 56 L 2 gave -34.5 and 26.8 dB, the pairs' drain
conductance then setting gm1's term. W 28 L 1 also raised the mid-code band-pass Q from 0.925 to 0.985 (n1's
pole, four times the gate area), which moves the IS2 trim. Not kept: 3 dB of the ~18 dB missing, for a layout
change and a retrim.

**Attempt 3, the bound (split deck, with attempt 1).** With gm1's and gm2's supply terms removed altogether,
low-pass reads 36.8 dB (z1 42.1 dB); without outbuf's as well, 38.5 dB (vcm's -44 dB and biasdac's nb). Meeting 40
dB in low-pass needs gm1 and gm2 with loads and pair drains that do not follow vdd (cascodes need a bias line
each OTA has no port for), outbuf's drain off vdd, and vcm's own rejection improved; none of it is in vcmbuf or
biasdac. The row stays on signoff/pending.

## The follower loop at its break point

Runs here: `signoff sim signoff/penmix.toml stability --corner C --samples 0` with the loop gain taken at the
xf probe, and scratch decks (marked) made from such a run's deck and extracted netlist, with elements added to
the extracted mccta: one mode (band-pass), codes 16/8, the loop gain by double injection and the band-pass f0,
Q and the phase of x over y at 12 MHz (lag).

**The closed-loop fit over-read the margin** (scratch run L1 at 492430a's drawing, tt and ss): the x/y peaking
read as a two-pole loop gave 51.3 and 45.5 deg where the loop gain at xf, y on its node, gives 40.2 and 35.4.
Cause: the loop has more than two poles (x, d1, the cascode sources) and with the filter running the outer
loop holds x at low frequencies, so the closed-loop peak is no picture of it. Fix: the loop gain at the xf
probe, the worst over modes and IS1 codes 0, 16, 31; the fit is gone from the bench.

**Where the margin goes** (scratch, tt, 492430a's drawing, 40.2 deg at 162 MHz): 50 fF more on x costs 3.7 deg,
on d1 1.7, on the X cascode source 1.7, on the tail 0.7; 50 fF more on g gives 2.7 deg and 0.33 deg of lag.
100 fF less on x would give 9.4 deg, 80 fF less on d1 7 deg. x's pole is R2 against ~0.25 pF (M1's gate, the
cascodes' drains, 68 fF of wiring), 1.6 to 2 times above the crossover; the mirror at L 0.5 loses beta (above).

**A Miller capacitor from g to x lowered the margin** (scratch, 20 and 50 fF: -0.8 and -2 deg at tt and ss):
the pole splitting lowers the dominant pole more than it moves x's. Not kept.

**Larger bypasses on all four sinks' degeneration** (scratch, +0.3 pF each, with 0 to 100 fF more on g): +1.9 to
+7.6 deg at tt, +0.6 to +7.5 at ss, for 0 to 0.65 deg of lag; on the same line as a capacitor on g. On the X
sink alone the copies' gain parts from X's (Q 0.94 to 0.97 at the mid codes). Not kept.

**A lead-lag branch on g** (kept): a resistor and a MIM capacitor in series from g to vss put a zero near x's
pole. Scratch sizes at tt / ss, 492430a's drawing: 0.2 pF and 3 kohm 54.1 / 50.5 deg, 0.3 pF and 2 kohm 58.9 /
56.0, 0.25 pF and 4 kohm 57.3 / 52.9. Drawn with 11 x 11 um and 3 kohm (res_high_po_0p69, L 5.25) at e43ca16
(`stability`, five corners): 58.1 / 56.0 / 58.7 / 60.0 / 56.0 deg, gain margin 10.25 dB at least; the mismatch
run at ss (10 samples) 55.3 to 56.5 deg. 9 x 9 um gave 52.5 deg at ss (scratch, on that drawing), 10 x 10 um
54.8; the 10 x 10 um capacitor is kept (`stability` at 88fa2a0: 55.6 / 53.8 / 56.5 / 57.3 / 53.8 deg, gain
margin 10.23 dB at least, crossover 128 / 148 / 110 / 114 / 141 MHz).

**The follower's lag at 12 MHz past its row** (`blk_ccii`, five corners, at 88fa2a0): ccii_excess_phase -3.93 /
-3.81 / -4.08 / -5.34 / -2.89 deg against at least -3.5 (R4: -2.52 to -3.27; the 11 x 11 um branch at e43ca16:
-4.22 / -4.12 / -4.34 / -5.76 / -3.08). Cause: the margin above is bought
on the same line as before, about 11 deg of margin for a degree of lag, from a loop whose margin was 35 deg at
ss. The attempts: the 11 x 11 um branch (-5.76 deg at ss_hot), the 10 x 10 um branch (-5.34, kept), 9 x 9 um
(scratch, 0.3 deg less lag at ss_hot than 10 x 10, 52.5 deg of margin at ss, too little for mismatch and
drawing); the bypasses, g's capacitor and the Miller capacitor above lie on the same line. Off the line needs x's
capacitance or d1's cut by 80 to 100 fF (a cascoded mirror at short L, a smaller X cascode), a rework of the
ccii and its drawing. The lag raises the untrimmed Q (0.94 to 0.97 at tt) and the f0 movement while IS2 steps
(f0_vs_is2 0.41 to 1.68 % at tt, at most 3); the trim takes the rest. The row stays on signoff/pending.

**The f0 map moved up ~2 %** with the lead-lag branch (`tuned`, `range`, five corners, at 88fa2a0): tune_low
8.04 MHz at tt (at most 8). Fix: C1 and C2 from 28.15 to 28.3 um squares (6.5 pF): 7.95 MHz (`range` at 7a19a2e).

**The modes bench's notch lost its upper pass band at ff_cold** (`modes` at 88fa2a0): with f0 at 18 MHz at the
mid codes the response at 60 MHz still rose with Q, 1.14 dB off the 1 MHz level, and the measurement refused
it. Fix: the notch is read from 1 MHz to 5 f0, as its comment meant.

## Tracking equations on measured terms

Runs on branch model: A1, `signoff sim signoff/penmix.toml model --corner ff,ss_hot,ff_cold --samples 0` on
the working tree before commit c5286e8; A2, `signoff sim signoff/penmix.toml model model_core --corner
tt,ss,ss_hot,ff,ff_cold --samples 0 -j 2` at commit c5286e8. The second cut's equations were first tried by a
scratch script on run A1's fitted parameters and a loaded-blocks run at its tuned codes.

**Q equation without the calibrated delays: 7.7 / 11.5 / 4.7 / 15.1 / 4.5 % (tt / ss / ff / ss_hot /
ff_cold).** The excess phases came from the fixture with every port of the core on a source: X held (the
follower driving a short, not R2), Z1 and Z2 held (no reverse path from their swing, no loss at z1 against
C2), the Z2 node's pole added apart. d1 and d2 (a lead of 2 to 4 deg on gm1's loop) made up the rest.
Fix: each loop's phase measured on the filter itself with y held for AC by 1 mF, its DC left to the loop:
the ccii's Y to X, Y to Z1 and Y to Z2 with R, C and the otas on its ports, and each ota's current into y
against its own input moving on its real node (a current into z1 or z2, y held). d1 and d2 stay in the
Verilog-A model alone, as its calibration at 16/8.

**First-order equations on the loaded phases: f0 3.11 % at ss_hot (Q 8.25 %), run A1.** Q = Q0 / (1 - Q0 phi1)
and w = w0 (1 + phi2 / Q0)^(1/2) with phi2 near 8 deg, and the band-pass maximum 3 to 4 % below the pole:
at tt the loaded y admittance puts the pole at 12.24 MHz and its own band-pass maximum at 11.84 MHz (the
transistors 11.90). Cause: the y node's conductance rises with frequency (about 6 % per unit of ln w at tt)
while the numerator's gain falls; the old slope took the numerator from the model's ref1 coupling alone.
Fix: the pole where the y node's susceptance is zero, each loop's phase taken at that frequency, Q from the
susceptance's slope over the conductance, and the maximum moved by (sN - sG) / (4 Q^2) with both slopes from
the loaded blocks. Run A2: f0 within 1.32 % and Q within 3.93 % at the tuned codes, every corner; after
the merge of main's xf port (commit d2d38b0, the same command) 1.27 % and 3.37 %.

## Power-down

Runs: the `pd` bench at the five corners on the working tree before commit d2f05c0 (with the first cut of the
standby cells), and `blk_vcmbuf`, `blk_outbuf`, `blk_outsel` at the five corners on the working tree before
commit 4ea4e67 (runs B1, then B2 after the fix below). W1: `signoff sim signoff/penmix.toml` of `startup` at ss,
`model_core` at ff_cold, `blk_outbuf` at tt and ss and `blk_modedec` at tt, one core each, on the working tree
after commit 882bdcd with the fixes below (the decoder bench's old and new decks both at tt).

**The pd bench's supply current rang point to point** (first pd deck, trapezoidal integration), so the
wake-up's 1 % window on it did not read the circuit. Cause: the trapezoidal rule's undamped mode on the
switched nodes' steps. Fix: the bench and the block benches' standby transients run on Gear integration.

**vcmbuf's operating point failed at ss and ss_hot** (B1: "Transient op failed, timestep too small"; tt, ff
and ff_cold ran). The delayed release had its pull-down nfet, W 0.42 L 20, on pdb. Fix: that nfet's gate on nb
(L 4), so the cuts close only once the bias DAC's reference is back; B2: every corner runs, standby 0.0002 to
0.13 uA and wake-up 0.44 to 0.63 us in the block bench, vcm_zo 4.5 to 10.8 ohm (at most 12).

**A standby cut's drop was written as ~10 mV where B2 read 57 to 90 mV** (the follower's drain cut, M1X; the
ref1 cut read 12 to 23 mV where "<1 mV" stood). The device texts now give B2's spans; vcm_zo and vcm_noise hold.

**The filter latched at start-up at ss** (run R10, the clean-clone CI of commit 882bdcd: ref1 at 0.903 V, the
`startup` row failed). Cause: vcmbuf's pbf and pbr filters are joined to their diode line pbl by pfet
switches, and at ss cold a pfet W 0.42 cannot pass pbl's ~0.52 V, so the filters, pulled to vdd during the
supply's ramp, never came back. Fix: an nfet beside each, on pdx (transmission gates). W1: `startup` at ss
settled in 19.8 us, ref1 1.107 V.

**The model fixture's operating point failed at ff_cold** (R10: "gmin stepping failed"; model_alpha1,
model_alpha2, model_beta, the tracking and model rows gave no figure and the Z1 copy fault went uncaught).
Cause, found by bisection on a scratch copy of the fixture: outbuf's series sink cut (an nfet W 80 on pdb
between out and the sink); with it removed, gmin stepping completes. The cut was redundant (the bias DAC holds nb at vss in standby, so the sink
is off) and cost ~5 mV of the sink's headroom. Fix: the cut removed, and with it outbuf's pdb pin;
W1: `model_core` at ff_cold runs in 21 s and gives alpha1 1.0002 (46.7 s in R10, on source stepping).

**The decoder bench was killed** (R10, exit -9 at tt). Cause: sixteen instances of the gate netlist, one a
state, each with its own copy of the kit's binned models: 6.3 GB for one operating point (read off `ps` in a
scratch copy of its deck) and 113 s (W1). Fix: one instance, the sixteen states stepped by `alter` and an
operating point each: 5 s, the same 192 levels (W1).

**B2's drops at ss were read with pbf unsettled.** With the transmission gates (run B3: `blk_vcmbuf` at the five
corners on the working tree after 882bdcd) the cuts drop 59 to 90 mV (M1X), 4 to 34 mV (M2X, 34 at ss) and 12
to 32 mV (MRX); the device texts give B3's spans. vcm_zo 4.46 to 10.82 ohm, vcm_noise 3.49 nV/rtHz at most.

## The all-pass response

Runs: the `allpass` bench at the five corners on the working tree before commit d2f05c0 (AP1); scratch decks
made from its deck with IS2 as an ideal tail current (AP2) and with IS1 one and two codes up (AP3), at tt
unless a corner is named.

**Ripple 2.19 / 1.86 / 2.63 / 2.14 / 2.24 dB, phase at 12 MHz -197.4 / -194.1 / -200.0 / -195.1 / -201.8 deg**
(AP1, all-pass IS2 law 9 + 20 x code uA, flattest code 4 / 6 / 4 / 13 / 2 (in range); at most 2 dB, -180 +- 15
deg). Attempt 1 was that law and trim. Attempt 2 (AP2) swept IS2 continuously at each corner's band-pass IS1:
the flattest figures were 2.07 dB (tt, 100 to 105 uA), 1.88 (ss), 2.56 (ff), 2.22 (ss_hot), 2.18 (ff_cold), so
the DAC's step is not what binds. Attempt 3 (AP3) moved the poles onto the zeros: IS1 12 / IS2 5 gave 2.13 dB
and -191.5 deg, IS1 13 / IS2 5 2.19 dB and -186.2 deg; not kept, since IS1 keeps the band-pass trim's code.
Cause: the zeros sit about 4.5 % under the poles (11.50 MHz against the band-pass peak's 12.04 MHz at tt),
moved by the loops' net excess phase, the notch's cause too; the buffer and outsel add only -2.6 deg at 12 MHz
(z2 to in reads -194.5 deg). The rows stand pending until the loops' excess phase is met.

## CI time

Runs: R11 to R14 (the clean-clone CIs, doc/design_review.rst); D2, scratch copies of the `codestep` deck at tt
(commit 7208075) and of its operating point alone, on one core; N1, `signoff sim signoff/penmix.toml stability
--corner tt` (with its ten mismatch samples) at commit 7208075, with and without the `noopiter` option, side by
side; A2, `signoff sim` of codestep, pd, startup and modes at tt on attempt 3's tree; D3, `signoff sim
signoff/penmix.toml codestep --corner tt` at commits 7208075 and 74f2fa5, each alone on the machine; T2,
`blk_biasdac` and `codestep` at tt and ss on copies of commit 74f2fa5 at three largest steps each, side by side.

**CI took 40 min 16 s** (R11; at most 20; 18 min 21 s in R14 after the four attempts below). The spec stage ran 2,185 s on 8 cores, the run folders' times add to
about 16,400 core-seconds: model 3,291, stability 3,132, codestep 1,376, tuned 1,237, f0law 1,055, allpass
983, notch 932, startup 887, pd 838, blk_biasdac 822, ac_mid 740, the rest under 300 each. The faults stage
ran 184 s, most of it the `pd` bench at tt that the ref1-cut fault reran.

Cause: the decoder's gate netlist is 486 of the filter's ~1,040 devices, 220 of them in five buf_16 cells and
100 in ten buf_4 cells that the flow put on the outputs to drive the router's pfet gates (1.2 pF) and the
standby lines (0.5 pF); the kit's cells are drawn a finger a device, so each finger is a device of its own.
D2: `codestep` took 148 s with the gate netlist, 101 s with each cell at its smallest size and 64 s with
resistors to the rails in its place, its 51 printed figures within 0.002 % of each other. Every filter
operating point also ends in gmin stepping (3.1 s each with the decoder, 1.4 s without).

Attempt 1 (commit 7208075): the decoder bench on one instance and the model fixture's op repaired (above).
Attempt 2 (commit 2fd28b4): operating points go straight to gmin stepping (`noopiter`; N1: 1,298 s against
1,542 s, every figure the same) and the ref1-cut fault judged on vcmbuf's block bench (row vcmbuf_standby,
5 s a corner); its CI (R12) was stopped unfinished for attempt 3. Attempt 3 (commit 74f2fa5): a local driver
beside the router's pfets on each of s1b, s2b and s3b, the decoder's SDC loads set to what its pins now see
(0.02 to 0.1 pF, from 0.15 to 1.2) and the flow's port buffers left out: the decoder is 134 devices, and
`codestep` at tt takes 110 s on one idle core against 201 s at commit 7208075 (D3); A2 against R11:
lp_stopband 52.99 against 52.74 dB, wake 0.493 against 0.499 us, every other row at tt within 0.2 %. R13: 22 min
25 s (spec 1,243 s, faults 57 s; about 9,400 core-seconds). Attempt 4 (commit dfd5944): the largest step of
the two block-level transients that ran on a fixed fine step, set by T2: `blk_biasdac` at 20 ns (113 s to 41 s
at tt; dac_settle 378.2 / 377.5 ns at tt, 440.6 / 442.9 ns at ss, the DNL and currents unchanged) and
`codestep` at 2 ns (116 s to 69 s; code_steps_settle 0.0443 / 0.0442 mV at tt, 0.0631 / 0.0607 mV at ss, the
group and nb figures within 1.2 %; at 4 ns the ripple moved 2.7 % at tt, not kept). R14: 18 min 21 s (spec
1,020 s, faults 43 s); against R13 only those two benches' rows moved, each within 1.5 % at every corner
(dac2_settle 119.7 / 118.0 ns at ff_cold), and every other figure is the same.

## Band-pass THD at make tune's codes

Runs here: H1, `signoff sim signoff/penmix.toml model --corner ss --samples 0` at commit 03fd6f6 (the row
thd_make_tune on the circuit of d9e547b), and `blk_outsel` and `blk_outbuf` at tt and ss on that commit; H2, `signoff sim signoff/penmix.toml` of `tuned`, `model`,
`blk_outbuf`, `blk_outsel`, `modes`, `psrr` and `allpass` at the five corners on attempt 1's tree, with `tuned`
and `model` at slow transistors, 1.89 V and -20 C (passives high, a scratch configuration); H3, scratch copies
of `make sim`'s band-pass deck at ss and at slow transistors, 1.89 V and -20 C (its THD transient, THD read at
out, outbuf's input, z2, y, z1 and x) and of the AC decks in band-pass at ss_hot and in all-pass at ss and
ss_hot, each with one cell changed; H4, `signoff run signoff/penmix.toml` on the tree of commit 0ca9a5c; H5,
`tuned` and `model` at slow transistors and 1.89 V, at -20 and 85 C (the scratch configuration), and
`blk_outsel` at the five corners, on that tree.

**Band-pass THD 2.150 % at make tune's codes at ss** (H1: codes 18/4, Q 1.054; the tuned bench's own trim lands
on 18/5, Q 0.981, 1.76 % in R14). Along the path at 18/4 (H3): 1.39 % at y, 1.64 % at z2, 1.98 % at outbuf's
input and 2.16 % at out, HD3 first. Cause: outsel's z2 gate. At 1.71 V and -20 C its lvt nfet (27/0.15, body on
vss) is nearly off at the top of z2's swing, and the 2/0.35 pfet carried that half alone, so the gate's
resistance into outbuf's input swung with the signal. With the gate replaced by 1 ohm, outbuf's input reads
z2's 1.64 % and out 1.90 % (H3); outbuf adds the rest, its sink nearest triode at the trough (out 0.109 V).
Fix: the gate balanced, nfet 15/0.15 and pfet 8/0.35, at the same ~90 fF on z2 (`blk_outsel` 89 to 95 fF at
the five corners in H5, 92.6 fF before at ss in H1). H4: 1.927 % at ss, 18/4; thd_make_tune 1.16 to 1.93 % at the five
corners; every trim and all-pass code as in R14. H5: 1.61 % at -20 C and 1.56 % at 85 C, where both trims set
17/5 and 26/11. With a 14/0.15 nfet outbuf's input read 1.70 % against z2's 1.64 % (H3). The gate's resistance
at 0.9 V rose from 511 to 710 ohm at ss (`blk_outsel`, H1 and H5).
- Attempt 1 (H2, not kept): pfet 16/0.35 and outbuf's follower 160/0.25, which lifts out 33 mV at ss: thd 1.44 %
  and thd_make_tune 1.76 % at ss, 1.45 % at 1.89 V cold. But 65 fF more on z2 raised f0 about 0.8 % at ss_hot,
  its trim moved from IS1 28 to 27, where ap_phase reads -196.9 deg, and ap_ripple at ss rose from 1.857 to
  2.007 dB: two rows that held would have missed. The f0 rise at ss_hot is H3's, at codes 27/10.
- Attempt 2 (H3, not kept): the balanced gate with a follower of 100 to 160 um, with or without fewer sink units
  (15 to 27): 1.74 to 1.85 % at ss, 18/4. A wider follower flattens outbuf's response and its gate adds to z2.
  At ss_hot each variant moved the all-pass flattest IS2 code from 13 to 14 (its row allows 13 at most), IS1
  from 28 to 27, or ap_phase under -195 deg, but one: the 100 um follower with a 14/0.15 nfet (1.85 %) kept
  code 13 by 0.001 dB. ss_hot's ap_phase holds by 0.03 deg (H4), its all-pass code by about 0.01 dB and its IS1
  trim by about 0.15 % of f0 (H3, 14/0.15 and 16/0.15 nfets), so outbuf's response and z2's load stay as they are.
- Left: outbuf adds about 0.25 % at ss (mostly HD2, from its sink at the trough), and at 1.89 V and -20 C the
  codes 17/4 read 1.95 % (1.97 % before, both H3), though neither trim sets them there.
