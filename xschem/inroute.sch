v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vcm}
C {iopin.sym} -400 80 0 0 {name=p3 lab=v1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=v2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=v3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=s1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=s1b}
C {ipin.sym} -400 280 0 0 {name=p8 lab=s2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=s2b}
C {ipin.sym} -400 360 0 0 {name=p10 lab=s3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=s3b}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNI1 W=33.0 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MNI1_D lab=v1}
C {lab_pin.sym} 180 0 0 1 {name=l_MNI1_G lab=s1}
C {lab_pin.sym} 220 30 0 0 {name=l_MNI1_S lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l_MNI1_B lab=pw1}
T {in-side nfet: Ron <= 50 ohm at ss over the swing} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPI1 W=250.0 L=0.35 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MPI1_D lab=v1}
C {lab_pin.sym} 700 0 0 1 {name=l_MPI1_G lab=s1bd}
C {lab_pin.sym} 740 -30 0 0 {name=l_MPI1_S lab=in}
C {lab_pin.sym} 740 0 0 0 {name=l_MPI1_B lab=nw1}
T {in-side pfet flattens Ron} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MNC1 W=100.0 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MNC1_D lab=v1}
C {lab_pin.sym} 1220 0 0 1 {name=l_MNC1_G lab=s1bd}
C {lab_pin.sym} 1260 30 0 0 {name=l_MNC1_S lab=vl1}
C {lab_pin.sym} 1260 0 0 0 {name=l_MNC1_B lab=vl1}
T {vcm-side nfet alone, as the foot does not swing: Ron 43 ohm at ss, ~0.7 pF on vcm} 1310 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MPC1 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l_MPC1_D lab=v1}
C {lab_pin.sym} 1740 0 0 1 {name=l_MPC1_G lab=s1}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MPC1_S lab=vl1}
C {lab_pin.sym} 1780 0 0 0 {name=l_MPC1_B lab=vl1}
T {vcm-side pfet, a token complement} 1830 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MBN1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l_MBN1_D lab=pw1}
C {lab_pin.sym} 2780 0 0 1 {name=l_MBN1_G lab=s1}
C {lab_pin.sym} 2820 30 0 0 {name=l_MBN1_S lab=in}
C {lab_pin.sym} 2820 0 0 0 {name=l_MBN1_B lab=pw1}
T {p-well to in while on} 2870 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MBG1 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l_MBG1_D lab=pw1}
C {lab_pin.sym} 3180 0 0 1 {name=l_MBG1_G lab=s1bd}
C {lab_pin.sym} 3220 30 0 0 {name=l_MBG1_S lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l_MBG1_B lab=vss}
T {p-well to vss while off} 3270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MBP1 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l_MBP1_D lab=nw1}
C {lab_pin.sym} 3580 0 0 1 {name=l_MBP1_G lab=s1bd}
C {lab_pin.sym} 3620 -30 0 0 {name=l_MBP1_S lab=in}
C {lab_pin.sym} 3620 0 0 0 {name=l_MBP1_B lab=nw1}
T {n-well to in while on} 3670 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MBV1 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 0 {name=l_MBV1_D lab=nw1}
C {lab_pin.sym} 3980 0 0 1 {name=l_MBV1_G lab=s1}
C {lab_pin.sym} 4020 -30 0 0 {name=l_MBV1_S lab=vdd}
C {lab_pin.sym} 4020 0 0 0 {name=l_MBV1_B lab=vdd}
T {n-well to vdd while off} 4070 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 0 0 0 {name=RL1a
L=0.5
mult=1
model=res_high_po_5p73
spiceprefix=X
}
C {lab_pin.sym} 2200 -30 0 0 {name=l_RL1a_P lab=vl1}
C {lab_pin.sym} 2200 30 0 0 {name=l_RL1a_M lab=vcm}
C {lab_pin.sym} 2180 0 0 1 {name=l_RL1a_B lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 0 0 0 {name=RL1b
L=0.5
mult=1
model=res_high_po_5p73
spiceprefix=X
}
C {lab_pin.sym} 2400 -30 0 0 {name=l_RL1b_P lab=vl1}
C {lab_pin.sym} 2400 30 0 0 {name=l_RL1b_M lab=vcm}
C {lab_pin.sym} 2380 0 0 1 {name=l_RL1b_B lab=vss}
T {C2's foot to vcm, 2 x 101 ohm in parallel: the band-pass source's 50 ohm in every mode} 2250 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MNI2 W=33.0 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_MNI2_D lab=v2}
C {lab_pin.sym} 180 260 0 1 {name=l_MNI2_G lab=s2}
C {lab_pin.sym} 220 290 0 0 {name=l_MNI2_S lab=in}
C {lab_pin.sym} 220 260 0 0 {name=l_MNI2_B lab=pw2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=MPI2 W=250.0 L=0.35 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l_MPI2_D lab=v2}
C {lab_pin.sym} 700 260 0 1 {name=l_MPI2_G lab=s2bd}
C {lab_pin.sym} 740 230 0 0 {name=l_MPI2_S lab=in}
C {lab_pin.sym} 740 260 0 0 {name=l_MPI2_B lab=nw2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 260 0 0 {name=MNC2 W=100.0 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_MNC2_D lab=v2}
C {lab_pin.sym} 1220 260 0 1 {name=l_MNC2_G lab=s2bd}
C {lab_pin.sym} 1260 290 0 0 {name=l_MNC2_S lab=vcm}
C {lab_pin.sym} 1260 260 0 0 {name=l_MNC2_B lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 260 0 0 {name=MPC2 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l_MPC2_D lab=v2}
C {lab_pin.sym} 1740 260 0 1 {name=l_MPC2_G lab=s2}
C {lab_pin.sym} 1780 230 0 0 {name=l_MPC2_S lab=vcm}
C {lab_pin.sym} 1780 260 0 0 {name=l_MPC2_B lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 260 0 0 {name=MBN2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l_MBN2_D lab=pw2}
C {lab_pin.sym} 2180 260 0 1 {name=l_MBN2_G lab=s2}
C {lab_pin.sym} 2220 290 0 0 {name=l_MBN2_S lab=in}
C {lab_pin.sym} 2220 260 0 0 {name=l_MBN2_B lab=pw2}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=MBG2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l_MBG2_D lab=pw2}
C {lab_pin.sym} 2580 260 0 1 {name=l_MBG2_G lab=s2bd}
C {lab_pin.sym} 2620 290 0 0 {name=l_MBG2_S lab=vss}
C {lab_pin.sym} 2620 260 0 0 {name=l_MBG2_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 260 0 0 {name=MBP2 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 290 0 0 {name=l_MBP2_D lab=nw2}
C {lab_pin.sym} 2980 260 0 1 {name=l_MBP2_G lab=s2bd}
C {lab_pin.sym} 3020 230 0 0 {name=l_MBP2_S lab=in}
C {lab_pin.sym} 3020 260 0 0 {name=l_MBP2_B lab=nw2}
C {sky130_fd_pr/pfet_01v8.sym} 3400 260 0 0 {name=MBV2 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 290 0 0 {name=l_MBV2_D lab=nw2}
C {lab_pin.sym} 3380 260 0 1 {name=l_MBV2_G lab=s2}
C {lab_pin.sym} 3420 230 0 0 {name=l_MBV2_S lab=vdd}
C {lab_pin.sym} 3420 260 0 0 {name=l_MBV2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MNI3 W=33.0 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MNI3_D lab=v3}
C {lab_pin.sym} 180 520 0 1 {name=l_MNI3_G lab=s3}
C {lab_pin.sym} 220 550 0 0 {name=l_MNI3_S lab=in}
C {lab_pin.sym} 220 520 0 0 {name=l_MNI3_B lab=pw3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MPI3 W=250.0 L=0.35 nf=50 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l_MPI3_D lab=v3}
C {lab_pin.sym} 700 520 0 1 {name=l_MPI3_G lab=s3bd}
C {lab_pin.sym} 740 490 0 0 {name=l_MPI3_S lab=in}
C {lab_pin.sym} 740 520 0 0 {name=l_MPI3_B lab=nw3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 520 0 0 {name=MNC3 W=100.0 L=0.15 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l_MNC3_D lab=v3}
C {lab_pin.sym} 1220 520 0 1 {name=l_MNC3_G lab=s3bd}
C {lab_pin.sym} 1260 550 0 0 {name=l_MNC3_S lab=vcm}
C {lab_pin.sym} 1260 520 0 0 {name=l_MNC3_B lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 520 0 0 {name=MPC3 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=l_MPC3_D lab=v3}
C {lab_pin.sym} 1740 520 0 1 {name=l_MPC3_G lab=s3}
C {lab_pin.sym} 1780 490 0 0 {name=l_MPC3_S lab=vcm}
C {lab_pin.sym} 1780 520 0 0 {name=l_MPC3_B lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 520 0 0 {name=MBN3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 490 0 0 {name=l_MBN3_D lab=pw3}
C {lab_pin.sym} 2180 520 0 1 {name=l_MBN3_G lab=s3}
C {lab_pin.sym} 2220 550 0 0 {name=l_MBN3_S lab=in}
C {lab_pin.sym} 2220 520 0 0 {name=l_MBN3_B lab=pw3}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=MBG3 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 490 0 0 {name=l_MBG3_D lab=pw3}
C {lab_pin.sym} 2580 520 0 1 {name=l_MBG3_G lab=s3bd}
C {lab_pin.sym} 2620 550 0 0 {name=l_MBG3_S lab=vss}
C {lab_pin.sym} 2620 520 0 0 {name=l_MBG3_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 520 0 0 {name=MBP3 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 550 0 0 {name=l_MBP3_D lab=nw3}
C {lab_pin.sym} 2980 520 0 1 {name=l_MBP3_G lab=s3bd}
C {lab_pin.sym} 3020 490 0 0 {name=l_MBP3_S lab=in}
C {lab_pin.sym} 3020 520 0 0 {name=l_MBP3_B lab=nw3}
C {sky130_fd_pr/pfet_01v8.sym} 3400 520 0 0 {name=MBV3 W=10.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 550 0 0 {name=l_MBV3_D lab=nw3}
C {lab_pin.sym} 3380 520 0 1 {name=l_MBV3_G lab=s3}
C {lab_pin.sym} 3420 490 0 0 {name=l_MBV3_S lab=vdd}
C {lab_pin.sym} 3420 520 0 0 {name=l_MBV3_B lab=vdd}
T {input router, three spdt switches} -400 820 0 0 0.25 0.25 {}
T {an on switch's wells follow in (no body effect); an off switch's sit on vss and vdd, so its junctions don't couple in} -400 850 0 0 0.25 0.25 {}
T {the lvt pfet has no model under L 0.35 um} -400 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MD1AN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l_MD1AN_D lab=s1bn}
C {lab_pin.sym} 180 1100 0 1 {name=l_MD1AN_G lab=s1b}
C {lab_pin.sym} 220 1130 0 0 {name=l_MD1AN_S lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l_MD1AN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MD1AP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l_MD1AP_D lab=s1bn}
C {lab_pin.sym} 700 1100 0 1 {name=l_MD1AP_G lab=s1b}
C {lab_pin.sym} 740 1070 0 0 {name=l_MD1AP_S lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=l_MD1AP_B lab=vdd}
T {s1b driver, ~2 fF in} 270 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=MD1BN W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l_MD1BN_D lab=s1bd}
C {lab_pin.sym} 1220 1100 0 1 {name=l_MD1BN_G lab=s1bn}
C {lab_pin.sym} 1260 1130 0 0 {name=l_MD1BN_S lab=vss}
C {lab_pin.sym} 1260 1100 0 0 {name=l_MD1BN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1100 0 0 {name=MD1BP W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1130 0 0 {name=l_MD1BP_D lab=s1bd}
C {lab_pin.sym} 1740 1100 0 1 {name=l_MD1BP_G lab=s1bn}
C {lab_pin.sym} 1780 1070 0 0 {name=l_MD1BP_S lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l_MD1BP_B lab=vdd}
T {drives ~1 pF of gates} 1310 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MD2AN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l_MD2AN_D lab=s2bn}
C {lab_pin.sym} 180 1360 0 1 {name=l_MD2AN_G lab=s2b}
C {lab_pin.sym} 220 1390 0 0 {name=l_MD2AN_S lab=vss}
C {lab_pin.sym} 220 1360 0 0 {name=l_MD2AN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1360 0 0 {name=MD2AP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=l_MD2AP_D lab=s2bn}
C {lab_pin.sym} 700 1360 0 1 {name=l_MD2AP_G lab=s2b}
C {lab_pin.sym} 740 1330 0 0 {name=l_MD2AP_S lab=vdd}
C {lab_pin.sym} 740 1360 0 0 {name=l_MD2AP_B lab=vdd}
T {s2b driver, ~2 fF in} 270 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1360 0 0 {name=MD2BN W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1330 0 0 {name=l_MD2BN_D lab=s2bd}
C {lab_pin.sym} 1220 1360 0 1 {name=l_MD2BN_G lab=s2bn}
C {lab_pin.sym} 1260 1390 0 0 {name=l_MD2BN_S lab=vss}
C {lab_pin.sym} 1260 1360 0 0 {name=l_MD2BN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1360 0 0 {name=MD2BP W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1390 0 0 {name=l_MD2BP_D lab=s2bd}
C {lab_pin.sym} 1740 1360 0 1 {name=l_MD2BP_G lab=s2bn}
C {lab_pin.sym} 1780 1330 0 0 {name=l_MD2BP_S lab=vdd}
C {lab_pin.sym} 1780 1360 0 0 {name=l_MD2BP_B lab=vdd}
T {drives ~1 pF of gates} 1310 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1620 0 0 {name=MD3AN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l_MD3AN_D lab=s3bn}
C {lab_pin.sym} 180 1620 0 1 {name=l_MD3AN_G lab=s3b}
C {lab_pin.sym} 220 1650 0 0 {name=l_MD3AN_S lab=vss}
C {lab_pin.sym} 220 1620 0 0 {name=l_MD3AN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1620 0 0 {name=MD3AP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1650 0 0 {name=l_MD3AP_D lab=s3bn}
C {lab_pin.sym} 700 1620 0 1 {name=l_MD3AP_G lab=s3b}
C {lab_pin.sym} 740 1590 0 0 {name=l_MD3AP_S lab=vdd}
C {lab_pin.sym} 740 1620 0 0 {name=l_MD3AP_B lab=vdd}
T {s3b driver, ~2 fF in} 270 1575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1620 0 0 {name=MD3BN W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1590 0 0 {name=l_MD3BN_D lab=s3bd}
C {lab_pin.sym} 1220 1620 0 1 {name=l_MD3BN_G lab=s3bn}
C {lab_pin.sym} 1260 1650 0 0 {name=l_MD3BN_S lab=vss}
C {lab_pin.sym} 1260 1620 0 0 {name=l_MD3BN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1620 0 0 {name=MD3BP W=8 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1650 0 0 {name=l_MD3BP_D lab=s3bd}
C {lab_pin.sym} 1740 1620 0 1 {name=l_MD3BP_G lab=s3bn}
C {lab_pin.sym} 1780 1590 0 0 {name=l_MD3BP_S lab=vdd}
C {lab_pin.sym} 1780 1620 0 0 {name=l_MD3BP_B lab=vdd}
T {drives ~1 pF of gates} 1310 1575 0 0 0.2 0.2 {}
