v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=is1b4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=is1b3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=is1b2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=is1b1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=is1b0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=is2b3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=is2b2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=is2b1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=is2b0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=is1}
C {iopin.sym} -400 440 0 0 {name=p12 lab=is2}
C {opin.sym} -400 480 0 0 {name=p13 lab=nb}
C {opin.sym} -400 520 0 0 {name=p14 lab=pb}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MREF W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MREF_D lab=dref}
C {lab_pin.sym} 180 0 0 1 {name=l_MREF_G lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l_MREF_S lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MREF_B lab=vss}
T {reference: the nb unit W 40 L 1 nf 4, takes the 10 uA at iref} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MCS W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l_MCS_D lab=iref}
C {lab_pin.sym} 700 0 0 1 {name=l_MCS_G lab=vcb}
C {lab_pin.sym} 740 30 0 0 {name=l_MCS_S lab=dref}
C {lab_pin.sym} 740 0 0 0 {name=l_MCS_B lab=vss}
T {cascode: holds the reference's drain near 0.5 V, as the DAC outputs (0.4 V): no LSB error from channel-length modulation} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MPBC W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l_MPBC_D lab=vcb}
C {lab_pin.sym} 1220 0 0 1 {name=l_MPBC_G lab=pb}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MPBC_S lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l_MPBC_B lab=vdd}
T {cascode bias: a pb unit sources 10 uA} 1310 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 0 0 0 {name=MCB W=40 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MCB_D lab=vcb}
C {lab_pin.sym} 1740 0 0 1 {name=l_MCB_G lab=vcb}
C {lab_pin.sym} 1780 30 0 0 {name=l_MCB_S lab=nbr}
C {lab_pin.sym} 1780 0 0 0 {name=l_MCB_B lab=vss}
T {4x the cascode's W: vcb - Vgs(MCS) = nbr - ~80 mV} 1830 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MNR W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_MNR_D lab=nbr}
C {lab_pin.sym} 180 260 0 1 {name=l_MNR_G lab=nbr}
C {lab_pin.sym} 220 290 0 0 {name=l_MNR_S lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l_MNR_B lab=vss}
T {nb replica diode under the cascode bias} 270 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 260 0 0 {name=MF W=40.0 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l_MF_D lab=vdd}
C {lab_pin.sym} 700 260 0 1 {name=l_MF_G lab=iref}
C {lab_pin.sym} 740 290 0 0 {name=l_MF_S lab=nb}
C {lab_pin.sym} 740 260 0 0 {name=l_MF_B lab=vss}
T {beta helper: lvt follower drives nb, so a bit's gate charge comes from it, not from the 10 uA} 790 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MFB1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_MFB1_D lab=nb}
C {lab_pin.sym} 1220 260 0 1 {name=l_MFB1_G lab=nb}
C {lab_pin.sym} 1260 290 0 0 {name=l_MFB1_S lab=vss}
C {lab_pin.sym} 1260 260 0 0 {name=l_MFB1_B lab=vss}
T {follower load: two nb units as diodes (20 uA)} 1310 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MFB2 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l_MFB2_D lab=nb}
C {lab_pin.sym} 1740 260 0 1 {name=l_MFB2_G lab=nb}
C {lab_pin.sym} 1780 290 0 0 {name=l_MFB2_S lab=vss}
C {lab_pin.sym} 1780 260 0 0 {name=l_MFB2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MCC W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MCC_D lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l_MCC_G lab=iref}
C {lab_pin.sym} 220 550 0 0 {name=l_MCC_S lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l_MCC_B lab=vss}
T {compensation: MOS cap on iref makes it the dominant pole of the helper loop} 270 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MPBN W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l_MPBN_D lab=pb}
C {lab_pin.sym} 700 520 0 1 {name=l_MPBN_G lab=nb}
C {lab_pin.sym} 740 550 0 0 {name=l_MPBN_S lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l_MPBN_B lab=vss}
T {pb leg: an nb unit sinks 10 uA from the pb diode} 790 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=MPB W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 0 {name=l_MPB_D lab=pb}
C {lab_pin.sym} 1220 520 0 1 {name=l_MPB_G lab=pb}
C {lab_pin.sym} 1260 490 0 0 {name=l_MPB_S lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l_MPB_B lab=vdd}
T {pb diode: pfet W 20 L 1 nf 2 at 10 uA} 1310 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=M1A W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l_M1A_D lab=is1}
C {lab_pin.sym} 1740 520 0 1 {name=l_M1A_G lab=nb}
C {lab_pin.sym} 1780 550 0 0 {name=l_M1A_S lab=vss}
C {lab_pin.sym} 1780 520 0 0 {name=l_M1A_B lab=vss}
T {is1 always-on unit: no code leaves its ota without current} 1830 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=M1U0_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_M1U0_0_D lab=is1}
C {lab_pin.sym} 180 780 0 1 {name=l_M1U0_0_G lab=gis1_0}
C {lab_pin.sym} 220 810 0 0 {name=l_M1U0_0_S lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l_M1U0_0_B lab=vss}
T {bit 0: 1 separate nb units (own mismatch draws)} 270 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M1S0 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l_M1S0_D lab=gis1_0}
C {lab_pin.sym} 700 780 0 1 {name=l_M1S0_G lab=is1b0}
C {lab_pin.sym} 740 810 0 0 {name=l_M1S0_S lab=nb}
C {lab_pin.sym} 740 780 0 0 {name=l_M1S0_B lab=vss}
T {gate switch W 0.42 L 0.6: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 790 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=M1D0_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l_M1D0_0_D lab=gis1_0}
C {lab_pin.sym} 1220 780 0 1 {name=l_M1D0_0_G lab=is1n0}
C {lab_pin.sym} 1260 810 0 0 {name=l_M1D0_0_S lab=pdis1_0_1}
C {lab_pin.sym} 1260 780 0 0 {name=l_M1D0_0_B lab=vss}
T {pull-down: 3 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 1310 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 780 0 0 {name=M1D0_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l_M1D0_1_D lab=pdis1_0_1}
C {lab_pin.sym} 1740 780 0 1 {name=l_M1D0_1_G lab=is1n0}
C {lab_pin.sym} 1780 810 0 0 {name=l_M1D0_1_S lab=pdis1_0_2}
C {lab_pin.sym} 1780 780 0 0 {name=l_M1D0_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=M1D0_2 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_M1D0_2_D lab=pdis1_0_2}
C {lab_pin.sym} 180 1040 0 1 {name=l_M1D0_2_G lab=is1n0}
C {lab_pin.sym} 220 1070 0 0 {name=l_M1D0_2_S lab=vss}
C {lab_pin.sym} 220 1040 0 0 {name=l_M1D0_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M1IN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l_M1IN0_D lab=is1n0}
C {lab_pin.sym} 700 1040 0 1 {name=l_M1IN0_G lab=is1b0}
C {lab_pin.sym} 740 1070 0 0 {name=l_M1IN0_S lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l_M1IN0_B lab=vss}
T {local inverter for the complement} 790 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1040 0 0 {name=M1IP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l_M1IP0_D lab=is1n0}
C {lab_pin.sym} 1220 1040 0 1 {name=l_M1IP0_G lab=is1b0}
C {lab_pin.sym} 1260 1010 0 0 {name=l_M1IP0_S lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l_M1IP0_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1040 0 0 {name=M1U1_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 0 {name=l_M1U1_0_D lab=is1}
C {lab_pin.sym} 1740 1040 0 1 {name=l_M1U1_0_G lab=gis1_1}
C {lab_pin.sym} 1780 1070 0 0 {name=l_M1U1_0_S lab=vss}
C {lab_pin.sym} 1780 1040 0 0 {name=l_M1U1_0_B lab=vss}
T {bit 1: 2 separate nb units (own mismatch draws)} 1830 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M1U1_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l_M1U1_1_D lab=is1}
C {lab_pin.sym} 180 1300 0 1 {name=l_M1U1_1_G lab=gis1_1}
C {lab_pin.sym} 220 1330 0 0 {name=l_M1U1_1_S lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l_M1U1_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=M1S1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l_M1S1_D lab=gis1_1}
C {lab_pin.sym} 700 1300 0 1 {name=l_M1S1_G lab=is1b1}
C {lab_pin.sym} 740 1330 0 0 {name=l_M1S1_S lab=nb}
C {lab_pin.sym} 740 1300 0 0 {name=l_M1S1_B lab=vss}
T {gate switch W 0.42 L 0.3: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 790 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=M1D1_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l_M1D1_0_D lab=gis1_1}
C {lab_pin.sym} 1220 1300 0 1 {name=l_M1D1_0_G lab=is1n1}
C {lab_pin.sym} 1260 1330 0 0 {name=l_M1D1_0_S lab=pdis1_1_1}
C {lab_pin.sym} 1260 1300 0 0 {name=l_M1D1_0_B lab=vss}
T {pull-down: 3 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 1310 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1300 0 0 {name=M1D1_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 0 {name=l_M1D1_1_D lab=pdis1_1_1}
C {lab_pin.sym} 1740 1300 0 1 {name=l_M1D1_1_G lab=is1n1}
C {lab_pin.sym} 1780 1330 0 0 {name=l_M1D1_1_S lab=pdis1_1_2}
C {lab_pin.sym} 1780 1300 0 0 {name=l_M1D1_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=M1D1_2 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_M1D1_2_D lab=pdis1_1_2}
C {lab_pin.sym} 180 1560 0 1 {name=l_M1D1_2_G lab=is1n1}
C {lab_pin.sym} 220 1590 0 0 {name=l_M1D1_2_S lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l_M1D1_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=M1IN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l_M1IN1_D lab=is1n1}
C {lab_pin.sym} 700 1560 0 1 {name=l_M1IN1_G lab=is1b1}
C {lab_pin.sym} 740 1590 0 0 {name=l_M1IN1_S lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=l_M1IN1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1560 0 0 {name=M1IP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1590 0 0 {name=l_M1IP1_D lab=is1n1}
C {lab_pin.sym} 1220 1560 0 1 {name=l_M1IP1_G lab=is1b1}
C {lab_pin.sym} 1260 1530 0 0 {name=l_M1IP1_S lab=vdd}
C {lab_pin.sym} 1260 1560 0 0 {name=l_M1IP1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1560 0 0 {name=M1U2_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 0 {name=l_M1U2_0_D lab=is1}
C {lab_pin.sym} 1740 1560 0 1 {name=l_M1U2_0_G lab=gis1_2}
C {lab_pin.sym} 1780 1590 0 0 {name=l_M1U2_0_S lab=vss}
C {lab_pin.sym} 1780 1560 0 0 {name=l_M1U2_0_B lab=vss}
T {bit 2: 4 separate nb units (own mismatch draws)} 1830 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=M1U2_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l_M1U2_1_D lab=is1}
C {lab_pin.sym} 180 1820 0 1 {name=l_M1U2_1_G lab=gis1_2}
C {lab_pin.sym} 220 1850 0 0 {name=l_M1U2_1_S lab=vss}
C {lab_pin.sym} 220 1820 0 0 {name=l_M1U2_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=M1U2_2 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l_M1U2_2_D lab=is1}
C {lab_pin.sym} 700 1820 0 1 {name=l_M1U2_2_G lab=gis1_2}
C {lab_pin.sym} 740 1850 0 0 {name=l_M1U2_2_S lab=vss}
C {lab_pin.sym} 740 1820 0 0 {name=l_M1U2_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1820 0 0 {name=M1U2_3 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l_M1U2_3_D lab=is1}
C {lab_pin.sym} 1220 1820 0 1 {name=l_M1U2_3_G lab=gis1_2}
C {lab_pin.sym} 1260 1850 0 0 {name=l_M1U2_3_S lab=vss}
C {lab_pin.sym} 1260 1820 0 0 {name=l_M1U2_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1820 0 0 {name=M1S2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1790 0 0 {name=l_M1S2_D lab=gis1_2}
C {lab_pin.sym} 1740 1820 0 1 {name=l_M1S2_G lab=is1b2}
C {lab_pin.sym} 1780 1850 0 0 {name=l_M1S2_S lab=nb}
C {lab_pin.sym} 1780 1820 0 0 {name=l_M1S2_B lab=vss}
T {gate switch W 0.42 L 0.15: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 1830 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=M1D2_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l_M1D2_0_D lab=gis1_2}
C {lab_pin.sym} 180 2080 0 1 {name=l_M1D2_0_G lab=is1n2}
C {lab_pin.sym} 220 2110 0 0 {name=l_M1D2_0_S lab=pdis1_2_1}
C {lab_pin.sym} 220 2080 0 0 {name=l_M1D2_0_B lab=vss}
T {pull-down: 3 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 270 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2080 0 0 {name=M1D2_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l_M1D2_1_D lab=pdis1_2_1}
C {lab_pin.sym} 700 2080 0 1 {name=l_M1D2_1_G lab=is1n2}
C {lab_pin.sym} 740 2110 0 0 {name=l_M1D2_1_S lab=pdis1_2_2}
C {lab_pin.sym} 740 2080 0 0 {name=l_M1D2_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2080 0 0 {name=M1D2_2 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l_M1D2_2_D lab=pdis1_2_2}
C {lab_pin.sym} 1220 2080 0 1 {name=l_M1D2_2_G lab=is1n2}
C {lab_pin.sym} 1260 2110 0 0 {name=l_M1D2_2_S lab=vss}
C {lab_pin.sym} 1260 2080 0 0 {name=l_M1D2_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2080 0 0 {name=M1IN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2050 0 0 {name=l_M1IN2_D lab=is1n2}
C {lab_pin.sym} 1740 2080 0 1 {name=l_M1IN2_G lab=is1b2}
C {lab_pin.sym} 1780 2110 0 0 {name=l_M1IN2_S lab=vss}
C {lab_pin.sym} 1780 2080 0 0 {name=l_M1IN2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2340 0 0 {name=M1IP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l_M1IP2_D lab=is1n2}
C {lab_pin.sym} 180 2340 0 1 {name=l_M1IP2_G lab=is1b2}
C {lab_pin.sym} 220 2310 0 0 {name=l_M1IP2_S lab=vdd}
C {lab_pin.sym} 220 2340 0 0 {name=l_M1IP2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2340 0 0 {name=M1U3_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l_M1U3_0_D lab=is1}
C {lab_pin.sym} 700 2340 0 1 {name=l_M1U3_0_G lab=gis1_3}
C {lab_pin.sym} 740 2370 0 0 {name=l_M1U3_0_S lab=vss}
C {lab_pin.sym} 740 2340 0 0 {name=l_M1U3_0_B lab=vss}
T {bit 3: 8 separate nb units (own mismatch draws)} 790 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2340 0 0 {name=M1U3_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 0 {name=l_M1U3_1_D lab=is1}
C {lab_pin.sym} 1220 2340 0 1 {name=l_M1U3_1_G lab=gis1_3}
C {lab_pin.sym} 1260 2370 0 0 {name=l_M1U3_1_S lab=vss}
C {lab_pin.sym} 1260 2340 0 0 {name=l_M1U3_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2340 0 0 {name=M1U3_2 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2310 0 0 {name=l_M1U3_2_D lab=is1}
C {lab_pin.sym} 1740 2340 0 1 {name=l_M1U3_2_G lab=gis1_3}
C {lab_pin.sym} 1780 2370 0 0 {name=l_M1U3_2_S lab=vss}
C {lab_pin.sym} 1780 2340 0 0 {name=l_M1U3_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=M1U3_3 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l_M1U3_3_D lab=is1}
C {lab_pin.sym} 180 2600 0 1 {name=l_M1U3_3_G lab=gis1_3}
C {lab_pin.sym} 220 2630 0 0 {name=l_M1U3_3_S lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l_M1U3_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=M1U3_4 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l_M1U3_4_D lab=is1}
C {lab_pin.sym} 700 2600 0 1 {name=l_M1U3_4_G lab=gis1_3}
C {lab_pin.sym} 740 2630 0 0 {name=l_M1U3_4_S lab=vss}
C {lab_pin.sym} 740 2600 0 0 {name=l_M1U3_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2600 0 0 {name=M1U3_5 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 0 {name=l_M1U3_5_D lab=is1}
C {lab_pin.sym} 1220 2600 0 1 {name=l_M1U3_5_G lab=gis1_3}
C {lab_pin.sym} 1260 2630 0 0 {name=l_M1U3_5_S lab=vss}
C {lab_pin.sym} 1260 2600 0 0 {name=l_M1U3_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2600 0 0 {name=M1U3_6 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2570 0 0 {name=l_M1U3_6_D lab=is1}
C {lab_pin.sym} 1740 2600 0 1 {name=l_M1U3_6_G lab=gis1_3}
C {lab_pin.sym} 1780 2630 0 0 {name=l_M1U3_6_S lab=vss}
C {lab_pin.sym} 1780 2600 0 0 {name=l_M1U3_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2860 0 0 {name=M1U3_7 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l_M1U3_7_D lab=is1}
C {lab_pin.sym} 180 2860 0 1 {name=l_M1U3_7_G lab=gis1_3}
C {lab_pin.sym} 220 2890 0 0 {name=l_M1U3_7_S lab=vss}
C {lab_pin.sym} 220 2860 0 0 {name=l_M1U3_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2860 0 0 {name=M1S3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2830 0 0 {name=l_M1S3_D lab=gis1_3}
C {lab_pin.sym} 700 2860 0 1 {name=l_M1S3_G lab=is1b3}
C {lab_pin.sym} 740 2890 0 0 {name=l_M1S3_S lab=nb}
C {lab_pin.sym} 740 2860 0 0 {name=l_M1S3_B lab=vss}
T {gate switch W 0.84 L 0.15: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 790 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2860 0 0 {name=M1D3_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 0 {name=l_M1D3_0_D lab=gis1_3}
C {lab_pin.sym} 1220 2860 0 1 {name=l_M1D3_0_G lab=is1n3}
C {lab_pin.sym} 1260 2890 0 0 {name=l_M1D3_0_S lab=pdis1_3_1}
C {lab_pin.sym} 1260 2860 0 0 {name=l_M1D3_0_B lab=vss}
T {pull-down: 2 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 1310 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2860 0 0 {name=M1D3_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2830 0 0 {name=l_M1D3_1_D lab=pdis1_3_1}
C {lab_pin.sym} 1740 2860 0 1 {name=l_M1D3_1_G lab=is1n3}
C {lab_pin.sym} 1780 2890 0 0 {name=l_M1D3_1_S lab=vss}
C {lab_pin.sym} 1780 2860 0 0 {name=l_M1D3_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3120 0 0 {name=M1IN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l_M1IN3_D lab=is1n3}
C {lab_pin.sym} 180 3120 0 1 {name=l_M1IN3_G lab=is1b3}
C {lab_pin.sym} 220 3150 0 0 {name=l_M1IN3_S lab=vss}
C {lab_pin.sym} 220 3120 0 0 {name=l_M1IN3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 3120 0 0 {name=M1IP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3150 0 0 {name=l_M1IP3_D lab=is1n3}
C {lab_pin.sym} 700 3120 0 1 {name=l_M1IP3_G lab=is1b3}
C {lab_pin.sym} 740 3090 0 0 {name=l_M1IP3_S lab=vdd}
C {lab_pin.sym} 740 3120 0 0 {name=l_M1IP3_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3120 0 0 {name=M1U4_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 0 {name=l_M1U4_0_D lab=is1}
C {lab_pin.sym} 1220 3120 0 1 {name=l_M1U4_0_G lab=gis1_4}
C {lab_pin.sym} 1260 3150 0 0 {name=l_M1U4_0_S lab=vss}
C {lab_pin.sym} 1260 3120 0 0 {name=l_M1U4_0_B lab=vss}
T {bit 4: 16 separate nb units (own mismatch draws)} 1310 3075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3120 0 0 {name=M1U4_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3090 0 0 {name=l_M1U4_1_D lab=is1}
C {lab_pin.sym} 1740 3120 0 1 {name=l_M1U4_1_G lab=gis1_4}
C {lab_pin.sym} 1780 3150 0 0 {name=l_M1U4_1_S lab=vss}
C {lab_pin.sym} 1780 3120 0 0 {name=l_M1U4_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3380 0 0 {name=M1U4_2 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3350 0 0 {name=l_M1U4_2_D lab=is1}
C {lab_pin.sym} 180 3380 0 1 {name=l_M1U4_2_G lab=gis1_4}
C {lab_pin.sym} 220 3410 0 0 {name=l_M1U4_2_S lab=vss}
C {lab_pin.sym} 220 3380 0 0 {name=l_M1U4_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3380 0 0 {name=M1U4_3 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3350 0 0 {name=l_M1U4_3_D lab=is1}
C {lab_pin.sym} 700 3380 0 1 {name=l_M1U4_3_G lab=gis1_4}
C {lab_pin.sym} 740 3410 0 0 {name=l_M1U4_3_S lab=vss}
C {lab_pin.sym} 740 3380 0 0 {name=l_M1U4_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3380 0 0 {name=M1U4_4 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3350 0 0 {name=l_M1U4_4_D lab=is1}
C {lab_pin.sym} 1220 3380 0 1 {name=l_M1U4_4_G lab=gis1_4}
C {lab_pin.sym} 1260 3410 0 0 {name=l_M1U4_4_S lab=vss}
C {lab_pin.sym} 1260 3380 0 0 {name=l_M1U4_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3380 0 0 {name=M1U4_5 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3350 0 0 {name=l_M1U4_5_D lab=is1}
C {lab_pin.sym} 1740 3380 0 1 {name=l_M1U4_5_G lab=gis1_4}
C {lab_pin.sym} 1780 3410 0 0 {name=l_M1U4_5_S lab=vss}
C {lab_pin.sym} 1780 3380 0 0 {name=l_M1U4_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3640 0 0 {name=M1U4_6 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3610 0 0 {name=l_M1U4_6_D lab=is1}
C {lab_pin.sym} 180 3640 0 1 {name=l_M1U4_6_G lab=gis1_4}
C {lab_pin.sym} 220 3670 0 0 {name=l_M1U4_6_S lab=vss}
C {lab_pin.sym} 220 3640 0 0 {name=l_M1U4_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3640 0 0 {name=M1U4_7 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3610 0 0 {name=l_M1U4_7_D lab=is1}
C {lab_pin.sym} 700 3640 0 1 {name=l_M1U4_7_G lab=gis1_4}
C {lab_pin.sym} 740 3670 0 0 {name=l_M1U4_7_S lab=vss}
C {lab_pin.sym} 740 3640 0 0 {name=l_M1U4_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3640 0 0 {name=M1U4_8 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3610 0 0 {name=l_M1U4_8_D lab=is1}
C {lab_pin.sym} 1220 3640 0 1 {name=l_M1U4_8_G lab=gis1_4}
C {lab_pin.sym} 1260 3670 0 0 {name=l_M1U4_8_S lab=vss}
C {lab_pin.sym} 1260 3640 0 0 {name=l_M1U4_8_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3640 0 0 {name=M1U4_9 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3610 0 0 {name=l_M1U4_9_D lab=is1}
C {lab_pin.sym} 1740 3640 0 1 {name=l_M1U4_9_G lab=gis1_4}
C {lab_pin.sym} 1780 3670 0 0 {name=l_M1U4_9_S lab=vss}
C {lab_pin.sym} 1780 3640 0 0 {name=l_M1U4_9_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3900 0 0 {name=M1U4_10 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l_M1U4_10_D lab=is1}
C {lab_pin.sym} 180 3900 0 1 {name=l_M1U4_10_G lab=gis1_4}
C {lab_pin.sym} 220 3930 0 0 {name=l_M1U4_10_S lab=vss}
C {lab_pin.sym} 220 3900 0 0 {name=l_M1U4_10_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 3900 0 0 {name=M1U4_11 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3870 0 0 {name=l_M1U4_11_D lab=is1}
C {lab_pin.sym} 700 3900 0 1 {name=l_M1U4_11_G lab=gis1_4}
C {lab_pin.sym} 740 3930 0 0 {name=l_M1U4_11_S lab=vss}
C {lab_pin.sym} 740 3900 0 0 {name=l_M1U4_11_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 3900 0 0 {name=M1U4_12 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 3870 0 0 {name=l_M1U4_12_D lab=is1}
C {lab_pin.sym} 1220 3900 0 1 {name=l_M1U4_12_G lab=gis1_4}
C {lab_pin.sym} 1260 3930 0 0 {name=l_M1U4_12_S lab=vss}
C {lab_pin.sym} 1260 3900 0 0 {name=l_M1U4_12_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3900 0 0 {name=M1U4_13 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3870 0 0 {name=l_M1U4_13_D lab=is1}
C {lab_pin.sym} 1740 3900 0 1 {name=l_M1U4_13_G lab=gis1_4}
C {lab_pin.sym} 1780 3930 0 0 {name=l_M1U4_13_S lab=vss}
C {lab_pin.sym} 1780 3900 0 0 {name=l_M1U4_13_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 4160 0 0 {name=M1U4_14 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4130 0 0 {name=l_M1U4_14_D lab=is1}
C {lab_pin.sym} 180 4160 0 1 {name=l_M1U4_14_G lab=gis1_4}
C {lab_pin.sym} 220 4190 0 0 {name=l_M1U4_14_S lab=vss}
C {lab_pin.sym} 220 4160 0 0 {name=l_M1U4_14_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 4160 0 0 {name=M1U4_15 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4130 0 0 {name=l_M1U4_15_D lab=is1}
C {lab_pin.sym} 700 4160 0 1 {name=l_M1U4_15_G lab=gis1_4}
C {lab_pin.sym} 740 4190 0 0 {name=l_M1U4_15_S lab=vss}
C {lab_pin.sym} 740 4160 0 0 {name=l_M1U4_15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 4160 0 0 {name=M1S4 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 4130 0 0 {name=l_M1S4_D lab=gis1_4}
C {lab_pin.sym} 1220 4160 0 1 {name=l_M1S4_G lab=is1b4}
C {lab_pin.sym} 1260 4190 0 0 {name=l_M1S4_S lab=nb}
C {lab_pin.sym} 1260 4160 0 0 {name=l_M1S4_B lab=vss}
T {gate switch W 1.68 L 0.15: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 1310 4115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 4160 0 0 {name=M1D4_0 W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 4130 0 0 {name=l_M1D4_0_D lab=gis1_4}
C {lab_pin.sym} 1740 4160 0 1 {name=l_M1D4_0_G lab=is1n4}
C {lab_pin.sym} 1780 4190 0 0 {name=l_M1D4_0_S lab=vss}
C {lab_pin.sym} 1780 4160 0 0 {name=l_M1D4_0_B lab=vss}
T {pull-down: 1 in series, W 0.42 L 6 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 1830 4115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4420 0 0 {name=M1IN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4390 0 0 {name=l_M1IN4_D lab=is1n4}
C {lab_pin.sym} 180 4420 0 1 {name=l_M1IN4_G lab=is1b4}
C {lab_pin.sym} 220 4450 0 0 {name=l_M1IN4_S lab=vss}
C {lab_pin.sym} 220 4420 0 0 {name=l_M1IN4_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 4420 0 0 {name=M1IP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4450 0 0 {name=l_M1IP4_D lab=is1n4}
C {lab_pin.sym} 700 4420 0 1 {name=l_M1IP4_G lab=is1b4}
C {lab_pin.sym} 740 4390 0 0 {name=l_M1IP4_S lab=vdd}
C {lab_pin.sym} 740 4420 0 0 {name=l_M1IP4_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 4420 0 0 {name=M2A W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 4390 0 0 {name=l_M2A_D lab=is2}
C {lab_pin.sym} 1220 4420 0 1 {name=l_M2A_G lab=nb}
C {lab_pin.sym} 1260 4450 0 0 {name=l_M2A_S lab=vss}
C {lab_pin.sym} 1260 4420 0 0 {name=l_M2A_B lab=vss}
T {is2 always-on unit: no code leaves its ota without current} 1310 4375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 4420 0 0 {name=M2U0_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 4390 0 0 {name=l_M2U0_0_D lab=is2}
C {lab_pin.sym} 1740 4420 0 1 {name=l_M2U0_0_G lab=gis2_0}
C {lab_pin.sym} 1780 4450 0 0 {name=l_M2U0_0_S lab=vss}
C {lab_pin.sym} 1780 4420 0 0 {name=l_M2U0_0_B lab=vss}
T {bit 0: 1 separate nb units (own mismatch draws)} 1830 4375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4680 0 0 {name=M2S0 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4650 0 0 {name=l_M2S0_D lab=gis2_0}
C {lab_pin.sym} 180 4680 0 1 {name=l_M2S0_G lab=is2b0}
C {lab_pin.sym} 220 4710 0 0 {name=l_M2S0_S lab=nb}
C {lab_pin.sym} 220 4680 0 0 {name=l_M2S0_B lab=vss}
T {gate switch W 0.42 L 0.6: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 270 4635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4680 0 0 {name=M2D0_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4650 0 0 {name=l_M2D0_0_D lab=gis2_0}
C {lab_pin.sym} 700 4680 0 1 {name=l_M2D0_0_G lab=is2n0}
C {lab_pin.sym} 740 4710 0 0 {name=l_M2D0_0_S lab=pdis2_0_1}
C {lab_pin.sym} 740 4680 0 0 {name=l_M2D0_0_B lab=vss}
T {pull-down: 3 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 790 4635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 4680 0 0 {name=M2D0_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 4650 0 0 {name=l_M2D0_1_D lab=pdis2_0_1}
C {lab_pin.sym} 1220 4680 0 1 {name=l_M2D0_1_G lab=is2n0}
C {lab_pin.sym} 1260 4710 0 0 {name=l_M2D0_1_S lab=pdis2_0_2}
C {lab_pin.sym} 1260 4680 0 0 {name=l_M2D0_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 4680 0 0 {name=M2D0_2 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 4650 0 0 {name=l_M2D0_2_D lab=pdis2_0_2}
C {lab_pin.sym} 1740 4680 0 1 {name=l_M2D0_2_G lab=is2n0}
C {lab_pin.sym} 1780 4710 0 0 {name=l_M2D0_2_S lab=vss}
C {lab_pin.sym} 1780 4680 0 0 {name=l_M2D0_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 4940 0 0 {name=M2IN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4910 0 0 {name=l_M2IN0_D lab=is2n0}
C {lab_pin.sym} 180 4940 0 1 {name=l_M2IN0_G lab=is2b0}
C {lab_pin.sym} 220 4970 0 0 {name=l_M2IN0_S lab=vss}
C {lab_pin.sym} 220 4940 0 0 {name=l_M2IN0_B lab=vss}
T {local inverter for the complement} 270 4895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 4940 0 0 {name=M2IP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4970 0 0 {name=l_M2IP0_D lab=is2n0}
C {lab_pin.sym} 700 4940 0 1 {name=l_M2IP0_G lab=is2b0}
C {lab_pin.sym} 740 4910 0 0 {name=l_M2IP0_S lab=vdd}
C {lab_pin.sym} 740 4940 0 0 {name=l_M2IP0_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 4940 0 0 {name=M2U1_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 4910 0 0 {name=l_M2U1_0_D lab=is2}
C {lab_pin.sym} 1220 4940 0 1 {name=l_M2U1_0_G lab=gis2_1}
C {lab_pin.sym} 1260 4970 0 0 {name=l_M2U1_0_S lab=vss}
C {lab_pin.sym} 1260 4940 0 0 {name=l_M2U1_0_B lab=vss}
T {bit 1: 2 separate nb units (own mismatch draws)} 1310 4895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 4940 0 0 {name=M2U1_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 4910 0 0 {name=l_M2U1_1_D lab=is2}
C {lab_pin.sym} 1740 4940 0 1 {name=l_M2U1_1_G lab=gis2_1}
C {lab_pin.sym} 1780 4970 0 0 {name=l_M2U1_1_S lab=vss}
C {lab_pin.sym} 1780 4940 0 0 {name=l_M2U1_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 5200 0 0 {name=M2S1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5170 0 0 {name=l_M2S1_D lab=gis2_1}
C {lab_pin.sym} 180 5200 0 1 {name=l_M2S1_G lab=is2b1}
C {lab_pin.sym} 220 5230 0 0 {name=l_M2S1_S lab=nb}
C {lab_pin.sym} 220 5200 0 0 {name=l_M2S1_B lab=vss}
T {gate switch W 0.42 L 0.3: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 270 5155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 5200 0 0 {name=M2D1_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5170 0 0 {name=l_M2D1_0_D lab=gis2_1}
C {lab_pin.sym} 700 5200 0 1 {name=l_M2D1_0_G lab=is2n1}
C {lab_pin.sym} 740 5230 0 0 {name=l_M2D1_0_S lab=pdis2_1_1}
C {lab_pin.sym} 740 5200 0 0 {name=l_M2D1_0_B lab=vss}
T {pull-down: 3 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 790 5155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 5200 0 0 {name=M2D1_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 5170 0 0 {name=l_M2D1_1_D lab=pdis2_1_1}
C {lab_pin.sym} 1220 5200 0 1 {name=l_M2D1_1_G lab=is2n1}
C {lab_pin.sym} 1260 5230 0 0 {name=l_M2D1_1_S lab=pdis2_1_2}
C {lab_pin.sym} 1260 5200 0 0 {name=l_M2D1_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 5200 0 0 {name=M2D1_2 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 5170 0 0 {name=l_M2D1_2_D lab=pdis2_1_2}
C {lab_pin.sym} 1740 5200 0 1 {name=l_M2D1_2_G lab=is2n1}
C {lab_pin.sym} 1780 5230 0 0 {name=l_M2D1_2_S lab=vss}
C {lab_pin.sym} 1780 5200 0 0 {name=l_M2D1_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 5460 0 0 {name=M2IN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5430 0 0 {name=l_M2IN1_D lab=is2n1}
C {lab_pin.sym} 180 5460 0 1 {name=l_M2IN1_G lab=is2b1}
C {lab_pin.sym} 220 5490 0 0 {name=l_M2IN1_S lab=vss}
C {lab_pin.sym} 220 5460 0 0 {name=l_M2IN1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 5460 0 0 {name=M2IP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5490 0 0 {name=l_M2IP1_D lab=is2n1}
C {lab_pin.sym} 700 5460 0 1 {name=l_M2IP1_G lab=is2b1}
C {lab_pin.sym} 740 5430 0 0 {name=l_M2IP1_S lab=vdd}
C {lab_pin.sym} 740 5460 0 0 {name=l_M2IP1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 5460 0 0 {name=M2U2_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 5430 0 0 {name=l_M2U2_0_D lab=is2}
C {lab_pin.sym} 1220 5460 0 1 {name=l_M2U2_0_G lab=gis2_2}
C {lab_pin.sym} 1260 5490 0 0 {name=l_M2U2_0_S lab=vss}
C {lab_pin.sym} 1260 5460 0 0 {name=l_M2U2_0_B lab=vss}
T {bit 2: 4 separate nb units (own mismatch draws)} 1310 5415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 5460 0 0 {name=M2U2_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 5430 0 0 {name=l_M2U2_1_D lab=is2}
C {lab_pin.sym} 1740 5460 0 1 {name=l_M2U2_1_G lab=gis2_2}
C {lab_pin.sym} 1780 5490 0 0 {name=l_M2U2_1_S lab=vss}
C {lab_pin.sym} 1780 5460 0 0 {name=l_M2U2_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 5720 0 0 {name=M2U2_2 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5690 0 0 {name=l_M2U2_2_D lab=is2}
C {lab_pin.sym} 180 5720 0 1 {name=l_M2U2_2_G lab=gis2_2}
C {lab_pin.sym} 220 5750 0 0 {name=l_M2U2_2_S lab=vss}
C {lab_pin.sym} 220 5720 0 0 {name=l_M2U2_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 5720 0 0 {name=M2U2_3 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5690 0 0 {name=l_M2U2_3_D lab=is2}
C {lab_pin.sym} 700 5720 0 1 {name=l_M2U2_3_G lab=gis2_2}
C {lab_pin.sym} 740 5750 0 0 {name=l_M2U2_3_S lab=vss}
C {lab_pin.sym} 740 5720 0 0 {name=l_M2U2_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 5720 0 0 {name=M2S2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 5690 0 0 {name=l_M2S2_D lab=gis2_2}
C {lab_pin.sym} 1220 5720 0 1 {name=l_M2S2_G lab=is2b2}
C {lab_pin.sym} 1260 5750 0 0 {name=l_M2S2_S lab=nb}
C {lab_pin.sym} 1260 5720 0 0 {name=l_M2S2_B lab=vss}
T {gate switch W 0.42 L 0.15: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 1310 5675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 5720 0 0 {name=M2D2_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 5690 0 0 {name=l_M2D2_0_D lab=gis2_2}
C {lab_pin.sym} 1740 5720 0 1 {name=l_M2D2_0_G lab=is2n2}
C {lab_pin.sym} 1780 5750 0 0 {name=l_M2D2_0_S lab=pdis2_2_1}
C {lab_pin.sym} 1780 5720 0 0 {name=l_M2D2_0_B lab=vss}
T {pull-down: 3 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 1830 5675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5980 0 0 {name=M2D2_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5950 0 0 {name=l_M2D2_1_D lab=pdis2_2_1}
C {lab_pin.sym} 180 5980 0 1 {name=l_M2D2_1_G lab=is2n2}
C {lab_pin.sym} 220 6010 0 0 {name=l_M2D2_1_S lab=pdis2_2_2}
C {lab_pin.sym} 220 5980 0 0 {name=l_M2D2_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 5980 0 0 {name=M2D2_2 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 5950 0 0 {name=l_M2D2_2_D lab=pdis2_2_2}
C {lab_pin.sym} 700 5980 0 1 {name=l_M2D2_2_G lab=is2n2}
C {lab_pin.sym} 740 6010 0 0 {name=l_M2D2_2_S lab=vss}
C {lab_pin.sym} 740 5980 0 0 {name=l_M2D2_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 5980 0 0 {name=M2IN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 5950 0 0 {name=l_M2IN2_D lab=is2n2}
C {lab_pin.sym} 1220 5980 0 1 {name=l_M2IN2_G lab=is2b2}
C {lab_pin.sym} 1260 6010 0 0 {name=l_M2IN2_S lab=vss}
C {lab_pin.sym} 1260 5980 0 0 {name=l_M2IN2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 5980 0 0 {name=M2IP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 6010 0 0 {name=l_M2IP2_D lab=is2n2}
C {lab_pin.sym} 1740 5980 0 1 {name=l_M2IP2_G lab=is2b2}
C {lab_pin.sym} 1780 5950 0 0 {name=l_M2IP2_S lab=vdd}
C {lab_pin.sym} 1780 5980 0 0 {name=l_M2IP2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 6240 0 0 {name=M2U3_0 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 6210 0 0 {name=l_M2U3_0_D lab=is2}
C {lab_pin.sym} 180 6240 0 1 {name=l_M2U3_0_G lab=gis2_3}
C {lab_pin.sym} 220 6270 0 0 {name=l_M2U3_0_S lab=vss}
C {lab_pin.sym} 220 6240 0 0 {name=l_M2U3_0_B lab=vss}
T {bit 3: 8 separate nb units (own mismatch draws)} 270 6195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 6240 0 0 {name=M2U3_1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6210 0 0 {name=l_M2U3_1_D lab=is2}
C {lab_pin.sym} 700 6240 0 1 {name=l_M2U3_1_G lab=gis2_3}
C {lab_pin.sym} 740 6270 0 0 {name=l_M2U3_1_S lab=vss}
C {lab_pin.sym} 740 6240 0 0 {name=l_M2U3_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 6240 0 0 {name=M2U3_2 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 6210 0 0 {name=l_M2U3_2_D lab=is2}
C {lab_pin.sym} 1220 6240 0 1 {name=l_M2U3_2_G lab=gis2_3}
C {lab_pin.sym} 1260 6270 0 0 {name=l_M2U3_2_S lab=vss}
C {lab_pin.sym} 1260 6240 0 0 {name=l_M2U3_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 6240 0 0 {name=M2U3_3 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 6210 0 0 {name=l_M2U3_3_D lab=is2}
C {lab_pin.sym} 1740 6240 0 1 {name=l_M2U3_3_G lab=gis2_3}
C {lab_pin.sym} 1780 6270 0 0 {name=l_M2U3_3_S lab=vss}
C {lab_pin.sym} 1780 6240 0 0 {name=l_M2U3_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 6500 0 0 {name=M2U3_4 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 6470 0 0 {name=l_M2U3_4_D lab=is2}
C {lab_pin.sym} 180 6500 0 1 {name=l_M2U3_4_G lab=gis2_3}
C {lab_pin.sym} 220 6530 0 0 {name=l_M2U3_4_S lab=vss}
C {lab_pin.sym} 220 6500 0 0 {name=l_M2U3_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 6500 0 0 {name=M2U3_5 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6470 0 0 {name=l_M2U3_5_D lab=is2}
C {lab_pin.sym} 700 6500 0 1 {name=l_M2U3_5_G lab=gis2_3}
C {lab_pin.sym} 740 6530 0 0 {name=l_M2U3_5_S lab=vss}
C {lab_pin.sym} 740 6500 0 0 {name=l_M2U3_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 6500 0 0 {name=M2U3_6 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 6470 0 0 {name=l_M2U3_6_D lab=is2}
C {lab_pin.sym} 1220 6500 0 1 {name=l_M2U3_6_G lab=gis2_3}
C {lab_pin.sym} 1260 6530 0 0 {name=l_M2U3_6_S lab=vss}
C {lab_pin.sym} 1260 6500 0 0 {name=l_M2U3_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 6500 0 0 {name=M2U3_7 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 6470 0 0 {name=l_M2U3_7_D lab=is2}
C {lab_pin.sym} 1740 6500 0 1 {name=l_M2U3_7_G lab=gis2_3}
C {lab_pin.sym} 1780 6530 0 0 {name=l_M2U3_7_S lab=vss}
C {lab_pin.sym} 1780 6500 0 0 {name=l_M2U3_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 6760 0 0 {name=M2S3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 6730 0 0 {name=l_M2S3_D lab=gis2_3}
C {lab_pin.sym} 180 6760 0 1 {name=l_M2S3_G lab=is2b3}
C {lab_pin.sym} 220 6790 0 0 {name=l_M2S3_S lab=nb}
C {lab_pin.sym} 220 6760 0 0 {name=l_M2S3_B lab=vss}
T {gate switch W 0.84 L 0.15: passes nb; W/L ~ 2^k gives every bit the same few-ns turn-on} 270 6715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 6760 0 0 {name=M2D3_0 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 6730 0 0 {name=l_M2D3_0_D lab=gis2_3}
C {lab_pin.sym} 700 6760 0 1 {name=l_M2D3_0_G lab=is2n3}
C {lab_pin.sym} 740 6790 0 0 {name=l_M2D3_0_S lab=pdis2_3_1}
C {lab_pin.sym} 740 6760 0 0 {name=l_M2D3_0_B lab=vss}
T {pull-down: 2 in series, W 0.42 L 7.5 each (the W 0.42 bin above L 8 fails at ss): turn-off 5 to 10x slower than turn-on, make before break at a carry} 790 6715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 6760 0 0 {name=M2D3_1 W=0.42 L=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 6730 0 0 {name=l_M2D3_1_D lab=pdis2_3_1}
C {lab_pin.sym} 1220 6760 0 1 {name=l_M2D3_1_G lab=is2n3}
C {lab_pin.sym} 1260 6790 0 0 {name=l_M2D3_1_S lab=vss}
C {lab_pin.sym} 1260 6760 0 0 {name=l_M2D3_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 6760 0 0 {name=M2IN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 6730 0 0 {name=l_M2IN3_D lab=is2n3}
C {lab_pin.sym} 1740 6760 0 1 {name=l_M2IN3_G lab=is2b3}
C {lab_pin.sym} 1780 6790 0 0 {name=l_M2IN3_S lab=vss}
C {lab_pin.sym} 1780 6760 0 0 {name=l_M2IN3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 7020 0 0 {name=M2IP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 7050 0 0 {name=l_M2IP3_D lab=is2n3}
C {lab_pin.sym} 180 7020 0 1 {name=l_M2IP3_G lab=is2b3}
C {lab_pin.sym} 220 6990 0 0 {name=l_M2IP3_S lab=vdd}
C {lab_pin.sym} 220 7020 0 0 {name=l_M2IP3_B lab=vdd}
T {Bias and trim DACs. The 10 uA at iref sets nb (the nb unit's Vgs at 10 uA), buffered by a lvt follower.} -400 7320 0 0 0.25 0.25 {}
T {IS1 = (code1 + 1) x 10 uA, IS2 = (code2 + 1) x 10 uA: binary nb units switched in their gate lines, plus one unit always on.} -400 7350 0 0 0.25 0.25 {}
T {pb: the pfet unit (W 20 L 1 nf 2) as a diode at 10 uA.} -400 7380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 7700 0 0 {name=MCCF W=40 L=20 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 7670 0 0 {name=l_MCCF_D lab=vss}
C {lab_pin.sym} 180 7700 0 1 {name=l_MCCF_G lab=iref}
C {lab_pin.sym} 220 7730 0 0 {name=l_MCCF_S lab=vss}
C {lab_pin.sym} 220 7700 0 0 {name=l_MCCF_B lab=vss}
T {noise filter: 3 nfet MOS caps W 40 L 20 (~16 pF) on iref with MCC: the helper loop's bandwidth falls to ~2 MHz, so MREF's noise on nb falls above it (biasdac share at out 65 -> 33 uV at tt) while nb stays driven by the follower; code step settles in ~0.4 us} 270 7655 0 0 0.2 0.2 {}
