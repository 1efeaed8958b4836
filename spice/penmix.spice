.subckt penmix vdd vss in out vref iref m2 m1 m0 pd is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 iz3
Xdec   m2 m1 m0 pd s1 s1b s2 s2b s3 s3b sz1 sz1b ap apb pdo pdob vdd vss modedec
Xroute in vcm v1 v2 v3 s1 s1b s2 s2b s3 s3b vdd vss inroute
Xvcm   vref vcm ref1 nb pdob vdd vss vcmbuf
Xdac   iref is1b4 is1b3 is1b2 is1b1 is1b0 is2b3 is2b2 is2b1 is2b0 ap apb pdo pdob ia i4 i3 i2 i1 i0 i2t nb pb vdd vss biasdac
Xcore  y x xf z1 z2 iz3 y y ref1 vcm is1a is1g4 is1g3 is1g2 is1g1 is1g0 is2 nb pb vdd vss mccta
* follower loop break
Vxf x xf 0
* tail current sensors
Vsa ia is1a 0
Vs4 i4 is1g4 0
Vs3 i3 is1g3 0
Vs2 i2 is1g2 0
Vs1 i1 is1g1 0
Vs0 i0 is1g0 0
Vsq i2t is2 0
* 6.5 pF and the core's ~0.2 pF, 12 MHz at 2 kohm
* bottom plates on the driven side
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 MF=4 m=4
XC2 z1 v1 sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 MF=4 m=4
* 2.0 kohm, 46 um2 for ~0.3 % sigma(f0)
XR1 z2 v2 vss sky130_fd_pr__res_high_po_2p85 L=16.3 mult=1 m=1
XR2 x v3 vss sky130_fd_pr__res_high_po_2p85 L=16.3 mult=1 m=1
* z1 in low-pass, else z2
Xsel   z1 z2 ybuf sz1 sz1b pdo pdob vdd vss outsel
Xbuf   ybuf out nb pdo vdd vss outbuf
* estimated wiring between the blocks
.include wires.spice
.ends penmix
