v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=z1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=z2}
C {opin.sym} -400 80 0 0 {name=p3 lab=y}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sz1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sz1b}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pdb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 W=14.0 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN1_D lab=y}
C {lab_pin.sym} 180 0 0 1 {name=l_MN1_G lab=n1g}
C {lab_pin.sym} 220 30 0 0 {name=l_MN1_S lab=z1}
C {lab_pin.sym} 220 0 0 0 {name=l_MN1_B lab=vss}
T {z1 nfet, ~90 fF with mp1} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MP1 W=8.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MP1_D lab=y}
C {lab_pin.sym} 700 0 0 1 {name=l_MP1_G lab=p1g}
C {lab_pin.sym} 740 -30 0 0 {name=l_MP1_S lab=z1}
C {lab_pin.sym} 740 0 0 0 {name=l_MP1_B lab=vdd}
T {z1 pfet, z1 near 1.1 V} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MN2 W=15.0 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MN2_D lab=y}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN2_G lab=n2g}
C {lab_pin.sym} 1260 30 0 0 {name=l_MN2_S lab=z2}
C {lab_pin.sym} 1260 0 0 0 {name=l_MN2_B lab=vss}
T {z2 nfet, bottom of the swing} 1310 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MP2 W=8.0 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l_MP2_D lab=y}
C {lab_pin.sym} 1740 0 0 1 {name=l_MP2_G lab=p2g}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MP2_S lab=z2}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP2_B lab=vdd}
T {z2 pfet, top at ss; ~90 fF with mn2} 1830 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MA1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_MA1P_D lab=p1g}
C {lab_pin.sym} 180 260 0 1 {name=l_MA1P_G lab=sz1}
C {lab_pin.sym} 220 230 0 0 {name=l_MA1P_S lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l_MA1P_B lab=vdd}
T {z1 path enable} 270 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MA2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l_MA2P_D lab=p1g}
C {lab_pin.sym} 700 260 0 1 {name=l_MA2P_G lab=pdb}
C {lab_pin.sym} 740 230 0 0 {name=l_MA2P_S lab=vdd}
C {lab_pin.sym} 740 260 0 0 {name=l_MA2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MA1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_MA1N_D lab=p1g}
C {lab_pin.sym} 1220 260 0 1 {name=l_MA1N_G lab=sz1}
C {lab_pin.sym} 1260 290 0 0 {name=l_MA1N_S lab=n1s}
C {lab_pin.sym} 1260 260 0 0 {name=l_MA1N_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MA2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l_MA2N_D lab=n1s}
C {lab_pin.sym} 1740 260 0 1 {name=l_MA2N_G lab=pdb}
C {lab_pin.sym} 1780 290 0 0 {name=l_MA2N_S lab=vss}
C {lab_pin.sym} 1780 260 0 0 {name=l_MA2N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MAIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l_MAIP_D lab=n1g}
C {lab_pin.sym} 180 520 0 1 {name=l_MAIP_G lab=p1g}
C {lab_pin.sym} 220 490 0 0 {name=l_MAIP_S lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l_MAIP_B lab=vdd}
T {long l against leakage} 270 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MAIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l_MAIN_D lab=n1g}
C {lab_pin.sym} 700 520 0 1 {name=l_MAIN_G lab=p1g}
C {lab_pin.sym} 740 550 0 0 {name=l_MAIN_S lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l_MAIN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MB1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_MB1P_D lab=p2g}
C {lab_pin.sym} 180 780 0 1 {name=l_MB1P_G lab=sz1b}
C {lab_pin.sym} 220 750 0 0 {name=l_MB1P_S lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l_MB1P_B lab=vdd}
T {z2 path enable} 270 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=MB2P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l_MB2P_D lab=p2g}
C {lab_pin.sym} 700 780 0 1 {name=l_MB2P_G lab=pdb}
C {lab_pin.sym} 740 750 0 0 {name=l_MB2P_S lab=vdd}
C {lab_pin.sym} 740 780 0 0 {name=l_MB2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=MB1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l_MB1N_D lab=p2g}
C {lab_pin.sym} 1220 780 0 1 {name=l_MB1N_G lab=sz1b}
C {lab_pin.sym} 1260 810 0 0 {name=l_MB1N_S lab=n2s}
C {lab_pin.sym} 1260 780 0 0 {name=l_MB1N_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 780 0 0 {name=MB2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l_MB2N_D lab=n2s}
C {lab_pin.sym} 1740 780 0 1 {name=l_MB2N_G lab=pdb}
C {lab_pin.sym} 1780 810 0 0 {name=l_MB2N_S lab=vss}
C {lab_pin.sym} 1780 780 0 0 {name=l_MB2N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MBIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l_MBIP_D lab=n2g}
C {lab_pin.sym} 180 1040 0 1 {name=l_MBIP_G lab=p2g}
C {lab_pin.sym} 220 1010 0 0 {name=l_MBIP_S lab=vdd}
C {lab_pin.sym} 220 1040 0 0 {name=l_MBIP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MBIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l_MBIN_D lab=n2g}
C {lab_pin.sym} 700 1040 0 1 {name=l_MBIN_G lab=p2g}
C {lab_pin.sym} 740 1070 0 0 {name=l_MBIN_S lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l_MBIN_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1040 0 0 {name=MPD W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l_MPD_D lab=y}
C {lab_pin.sym} 1220 1040 0 1 {name=l_MPD_G lab=pd}
C {lab_pin.sym} 1260 1070 0 0 {name=l_MPD_S lab=vss}
C {lab_pin.sym} 1260 1040 0 0 {name=l_MPD_B lab=vss}
T {y low turns follower off} 1310 995 0 0 0.2 0.2 {}
