* penmix: the PENMIX biquad, one MCCTA mixed-mode filter (hand-written top level).
* Modes m1 m0: 00 low-pass, 01 band-pass, 10 high-pass, 11 notch. Low-pass uses the notch routing (in on the
* foot of R1 only) and takes its output at z1, where -gm2 v2 / D needs no cancellation (second review,
* case 1); the other modes are read at z2.
*   in      signal input, DC 0.9 V          out   output buffer, drives 2 pF
*   vref    the system's 0.9 V (behind 10 kohm in the benches); vcmbuf filters it and drives vcm and ref1
*   iref    10 uA from the bench into biasdac's reference diode
*   is1b4..is1b0  IS1 code (f0): gm1 = (8 + code) slices of 9 uA; is2b3..is2b0  IS2 code (Q), IS2 = (4 + code) x 12 uA
*   iz3     current-mode output (Z3 copy), held near 0.9 V by its load
.subckt penmix vdd vss in out vref iref m1 m0 is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 iz3
Xdec   m1 m0 s1 s1b s2 s2b s3 s3b sz1 sz1b vdd vss modedec
Xroute in vcm v1 v2 v3 s1 s1b s2 s2b s3 s3b vdd vss inroute
Xvcm   vref vcm ref1 nb vdd vss vcmbuf
Xdac   iref is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 ia i4 i3 i2 i1 i0 i2t nb pb vdd vss biasdac
Xcore  y x z1 z2 iz3 y y ref1 vcm is1a is1g4 is1g3 is1g2 is1g1 is1g0 is2 nb pb vdd vss mccta
* tail current sense (0 V, read by the code-step bench)
Vsa ia is1a 0
Vs4 i4 is1g4 0
Vs3 i3 is1g3 0
Vs2 i2 is1g2 0
Vs1 i1 is1g1 0
Vs0 i0 is1g0 0
Vsq i2t is2 0
* C1, C2: 6.6 pF each (R C = 13.2 ns, 12.1 MHz with R = 2 kohm before parasitics); four 28.6 um squares of
* MIM at ~2.0 fF/um2. Top plate (first pin) on the filter node; the bottom plate, with its larger
* capacitance to substrate, on the driven side (vss for C1, the routed foot v1 for C2).
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 MF=4 m=4
XC2 z1 v1 sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 MF=4 m=4
* R1, R2: 2.0 kohm of res_high_po, 2.85 um wide (46 um2 each, >= 20 um2 so the sheet mismatch adds ~0.3 %
* to sigma(f0), DR10); body on vss.
XR1 z2 v2 vss sky130_fd_pr__res_high_po_2p85 L=16.3 mult=1 m=1
XR2 x v3 vss sky130_fd_pr__res_high_po_2p85 L=16.3 mult=1 m=1
* Output: z1 in low-pass, z2 otherwise, into the source follower.
Xsel   z1 z2 ybuf sz1 sz1b vdd vss outsel
Xbuf   ybuf out nb vdd vss outbuf
* estimated wire loads until the core is drawn (spice/wires.spice)
.include wires.spice
.ends penmix
