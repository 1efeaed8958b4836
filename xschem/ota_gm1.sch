v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm1 = N g_u with N = 8 + code; each slice group has its own DAC tail, so a code switches width and current
together and every slice keeps its overdrive; each slice is its own pair of instances, for its own mismatch draws} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=tla}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=tl4}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=tl3}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=tl2}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=tl1}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=tl0}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M3 W=14 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_M3_D lab=n1}
C {lab_pin.sym} 180 0 0 1 {name=l_M3_G lab=n1}
C {lab_pin.sym} 220 -30 0 0 {name=l_M3_S lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_M3_B lab=vdd}
T {shared mirror load: n1 near 0.9 V, pole near 1 GHz} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M4 W=14 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_M4_D lab=out}
C {lab_pin.sym} 700 0 0 1 {name=l_M4_G lab=n1}
C {lab_pin.sym} 740 -30 0 0 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l_M4_B lab=vdd}
T {mirror output} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MPa_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MPa_0_D lab=n1}
C {lab_pin.sym} 1220 0 0 1 {name=l_MPa_0_G lab=inp}
C {lab_pin.sym} 1260 30 0 0 {name=l_MPa_0_S lab=tla}
C {lab_pin.sym} 1260 0 0 0 {name=l_MPa_0_B lab=vss}
T {group a, 8 slices always on: Vov ~0.3 V; W 0.9, as the narrowest lvt loses 10 % of gm at ss} 1310 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 0 0 0 {name=MNa_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MNa_0_D lab=out}
C {lab_pin.sym} 1740 0 0 1 {name=l_MNa_0_G lab=inn}
C {lab_pin.sym} 1780 30 0 0 {name=l_MNa_0_S lab=tla}
C {lab_pin.sym} 1780 0 0 0 {name=l_MNa_0_B lab=vss}
T {inn side of slice a_0} 1830 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MPa_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_MPa_1_D lab=n1}
C {lab_pin.sym} 180 260 0 1 {name=l_MPa_1_G lab=inp}
C {lab_pin.sym} 220 290 0 0 {name=l_MPa_1_S lab=tla}
C {lab_pin.sym} 220 260 0 0 {name=l_MPa_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 260 0 0 {name=MNa_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l_MNa_1_D lab=out}
C {lab_pin.sym} 700 260 0 1 {name=l_MNa_1_G lab=inn}
C {lab_pin.sym} 740 290 0 0 {name=l_MNa_1_S lab=tla}
C {lab_pin.sym} 740 260 0 0 {name=l_MNa_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 260 0 0 {name=MPa_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_MPa_2_D lab=n1}
C {lab_pin.sym} 1220 260 0 1 {name=l_MPa_2_G lab=inp}
C {lab_pin.sym} 1260 290 0 0 {name=l_MPa_2_S lab=tla}
C {lab_pin.sym} 1260 260 0 0 {name=l_MPa_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 260 0 0 {name=MNa_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l_MNa_2_D lab=out}
C {lab_pin.sym} 1740 260 0 1 {name=l_MNa_2_G lab=inn}
C {lab_pin.sym} 1780 290 0 0 {name=l_MNa_2_S lab=tla}
C {lab_pin.sym} 1780 260 0 0 {name=l_MNa_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MPa_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MPa_3_D lab=n1}
C {lab_pin.sym} 180 520 0 1 {name=l_MPa_3_G lab=inp}
C {lab_pin.sym} 220 550 0 0 {name=l_MPa_3_S lab=tla}
C {lab_pin.sym} 220 520 0 0 {name=l_MPa_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 520 0 0 {name=MNa_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l_MNa_3_D lab=out}
C {lab_pin.sym} 700 520 0 1 {name=l_MNa_3_G lab=inn}
C {lab_pin.sym} 740 550 0 0 {name=l_MNa_3_S lab=tla}
C {lab_pin.sym} 740 520 0 0 {name=l_MNa_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 520 0 0 {name=MPa_4 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l_MPa_4_D lab=n1}
C {lab_pin.sym} 1220 520 0 1 {name=l_MPa_4_G lab=inp}
C {lab_pin.sym} 1260 550 0 0 {name=l_MPa_4_S lab=tla}
C {lab_pin.sym} 1260 520 0 0 {name=l_MPa_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 520 0 0 {name=MNa_4 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l_MNa_4_D lab=out}
C {lab_pin.sym} 1740 520 0 1 {name=l_MNa_4_G lab=inn}
C {lab_pin.sym} 1780 550 0 0 {name=l_MNa_4_S lab=tla}
C {lab_pin.sym} 1780 520 0 0 {name=l_MNa_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=MPa_5 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_MPa_5_D lab=n1}
C {lab_pin.sym} 180 780 0 1 {name=l_MPa_5_G lab=inp}
C {lab_pin.sym} 220 810 0 0 {name=l_MPa_5_S lab=tla}
C {lab_pin.sym} 220 780 0 0 {name=l_MPa_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 780 0 0 {name=MNa_5 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l_MNa_5_D lab=out}
C {lab_pin.sym} 700 780 0 1 {name=l_MNa_5_G lab=inn}
C {lab_pin.sym} 740 810 0 0 {name=l_MNa_5_S lab=tla}
C {lab_pin.sym} 740 780 0 0 {name=l_MNa_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 780 0 0 {name=MPa_6 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l_MPa_6_D lab=n1}
C {lab_pin.sym} 1220 780 0 1 {name=l_MPa_6_G lab=inp}
C {lab_pin.sym} 1260 810 0 0 {name=l_MPa_6_S lab=tla}
C {lab_pin.sym} 1260 780 0 0 {name=l_MPa_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 780 0 0 {name=MNa_6 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l_MNa_6_D lab=out}
C {lab_pin.sym} 1740 780 0 1 {name=l_MNa_6_G lab=inn}
C {lab_pin.sym} 1780 810 0 0 {name=l_MNa_6_S lab=tla}
C {lab_pin.sym} 1780 780 0 0 {name=l_MNa_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1040 0 0 {name=MPa_7 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_MPa_7_D lab=n1}
C {lab_pin.sym} 180 1040 0 1 {name=l_MPa_7_G lab=inp}
C {lab_pin.sym} 220 1070 0 0 {name=l_MPa_7_S lab=tla}
C {lab_pin.sym} 220 1040 0 0 {name=l_MPa_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1040 0 0 {name=MNa_7 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l_MNa_7_D lab=out}
C {lab_pin.sym} 700 1040 0 1 {name=l_MNa_7_G lab=inn}
C {lab_pin.sym} 740 1070 0 0 {name=l_MNa_7_S lab=tla}
C {lab_pin.sym} 740 1040 0 0 {name=l_MNa_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1040 0 0 {name=MP0_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l_MP0_0_D lab=n1}
C {lab_pin.sym} 1220 1040 0 1 {name=l_MP0_0_G lab=inp}
C {lab_pin.sym} 1260 1070 0 0 {name=l_MP0_0_S lab=tl0}
C {lab_pin.sym} 1260 1040 0 0 {name=l_MP0_0_B lab=vss}
T {group 0, 1 slice} 1310 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1040 0 0 {name=MN0_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 0 {name=l_MN0_0_D lab=out}
C {lab_pin.sym} 1740 1040 0 1 {name=l_MN0_0_G lab=inn}
C {lab_pin.sym} 1780 1070 0 0 {name=l_MN0_0_S lab=tl0}
C {lab_pin.sym} 1780 1040 0 0 {name=l_MN0_0_B lab=vss}
T {inn side of slice 0_0} 1830 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MP1_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l_MP1_0_D lab=n1}
C {lab_pin.sym} 180 1300 0 1 {name=l_MP1_0_G lab=inp}
C {lab_pin.sym} 220 1330 0 0 {name=l_MP1_0_S lab=tl1}
C {lab_pin.sym} 220 1300 0 0 {name=l_MP1_0_B lab=vss}
T {group 1, 2 slices} 270 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1300 0 0 {name=MN1_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l_MN1_0_D lab=out}
C {lab_pin.sym} 700 1300 0 1 {name=l_MN1_0_G lab=inn}
C {lab_pin.sym} 740 1330 0 0 {name=l_MN1_0_S lab=tl1}
C {lab_pin.sym} 740 1300 0 0 {name=l_MN1_0_B lab=vss}
T {inn side of slice 1_0} 790 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1300 0 0 {name=MP1_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l_MP1_1_D lab=n1}
C {lab_pin.sym} 1220 1300 0 1 {name=l_MP1_1_G lab=inp}
C {lab_pin.sym} 1260 1330 0 0 {name=l_MP1_1_S lab=tl1}
C {lab_pin.sym} 1260 1300 0 0 {name=l_MP1_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1300 0 0 {name=MN1_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 0 {name=l_MN1_1_D lab=out}
C {lab_pin.sym} 1740 1300 0 1 {name=l_MN1_1_G lab=inn}
C {lab_pin.sym} 1780 1330 0 0 {name=l_MN1_1_S lab=tl1}
C {lab_pin.sym} 1780 1300 0 0 {name=l_MN1_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1560 0 0 {name=MP2_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_MP2_0_D lab=n1}
C {lab_pin.sym} 180 1560 0 1 {name=l_MP2_0_G lab=inp}
C {lab_pin.sym} 220 1590 0 0 {name=l_MP2_0_S lab=tl2}
C {lab_pin.sym} 220 1560 0 0 {name=l_MP2_0_B lab=vss}
T {group 2, 4 slices} 270 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1560 0 0 {name=MN2_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l_MN2_0_D lab=out}
C {lab_pin.sym} 700 1560 0 1 {name=l_MN2_0_G lab=inn}
C {lab_pin.sym} 740 1590 0 0 {name=l_MN2_0_S lab=tl2}
C {lab_pin.sym} 740 1560 0 0 {name=l_MN2_0_B lab=vss}
T {inn side of slice 2_0} 790 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1560 0 0 {name=MP2_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 0 {name=l_MP2_1_D lab=n1}
C {lab_pin.sym} 1220 1560 0 1 {name=l_MP2_1_G lab=inp}
C {lab_pin.sym} 1260 1590 0 0 {name=l_MP2_1_S lab=tl2}
C {lab_pin.sym} 1260 1560 0 0 {name=l_MP2_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1560 0 0 {name=MN2_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 0 {name=l_MN2_1_D lab=out}
C {lab_pin.sym} 1740 1560 0 1 {name=l_MN2_1_G lab=inn}
C {lab_pin.sym} 1780 1590 0 0 {name=l_MN2_1_S lab=tl2}
C {lab_pin.sym} 1780 1560 0 0 {name=l_MN2_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1820 0 0 {name=MP2_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l_MP2_2_D lab=n1}
C {lab_pin.sym} 180 1820 0 1 {name=l_MP2_2_G lab=inp}
C {lab_pin.sym} 220 1850 0 0 {name=l_MP2_2_S lab=tl2}
C {lab_pin.sym} 220 1820 0 0 {name=l_MP2_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1820 0 0 {name=MN2_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l_MN2_2_D lab=out}
C {lab_pin.sym} 700 1820 0 1 {name=l_MN2_2_G lab=inn}
C {lab_pin.sym} 740 1850 0 0 {name=l_MN2_2_S lab=tl2}
C {lab_pin.sym} 740 1820 0 0 {name=l_MN2_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1820 0 0 {name=MP2_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=l_MP2_3_D lab=n1}
C {lab_pin.sym} 1220 1820 0 1 {name=l_MP2_3_G lab=inp}
C {lab_pin.sym} 1260 1850 0 0 {name=l_MP2_3_S lab=tl2}
C {lab_pin.sym} 1260 1820 0 0 {name=l_MP2_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1820 0 0 {name=MN2_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1790 0 0 {name=l_MN2_3_D lab=out}
C {lab_pin.sym} 1740 1820 0 1 {name=l_MN2_3_G lab=inn}
C {lab_pin.sym} 1780 1850 0 0 {name=l_MN2_3_S lab=tl2}
C {lab_pin.sym} 1780 1820 0 0 {name=l_MN2_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2080 0 0 {name=MP3_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l_MP3_0_D lab=n1}
C {lab_pin.sym} 180 2080 0 1 {name=l_MP3_0_G lab=inp}
C {lab_pin.sym} 220 2110 0 0 {name=l_MP3_0_S lab=tl3}
C {lab_pin.sym} 220 2080 0 0 {name=l_MP3_0_B lab=vss}
T {group 3, 8 slices} 270 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2080 0 0 {name=MN3_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l_MN3_0_D lab=out}
C {lab_pin.sym} 700 2080 0 1 {name=l_MN3_0_G lab=inn}
C {lab_pin.sym} 740 2110 0 0 {name=l_MN3_0_S lab=tl3}
C {lab_pin.sym} 740 2080 0 0 {name=l_MN3_0_B lab=vss}
T {inn side of slice 3_0} 790 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2080 0 0 {name=MP3_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l_MP3_1_D lab=n1}
C {lab_pin.sym} 1220 2080 0 1 {name=l_MP3_1_G lab=inp}
C {lab_pin.sym} 1260 2110 0 0 {name=l_MP3_1_S lab=tl3}
C {lab_pin.sym} 1260 2080 0 0 {name=l_MP3_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2080 0 0 {name=MN3_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2050 0 0 {name=l_MN3_1_D lab=out}
C {lab_pin.sym} 1740 2080 0 1 {name=l_MN3_1_G lab=inn}
C {lab_pin.sym} 1780 2110 0 0 {name=l_MN3_1_S lab=tl3}
C {lab_pin.sym} 1780 2080 0 0 {name=l_MN3_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2340 0 0 {name=MP3_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l_MP3_2_D lab=n1}
C {lab_pin.sym} 180 2340 0 1 {name=l_MP3_2_G lab=inp}
C {lab_pin.sym} 220 2370 0 0 {name=l_MP3_2_S lab=tl3}
C {lab_pin.sym} 220 2340 0 0 {name=l_MP3_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2340 0 0 {name=MN3_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l_MN3_2_D lab=out}
C {lab_pin.sym} 700 2340 0 1 {name=l_MN3_2_G lab=inn}
C {lab_pin.sym} 740 2370 0 0 {name=l_MN3_2_S lab=tl3}
C {lab_pin.sym} 740 2340 0 0 {name=l_MN3_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2340 0 0 {name=MP3_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 0 {name=l_MP3_3_D lab=n1}
C {lab_pin.sym} 1220 2340 0 1 {name=l_MP3_3_G lab=inp}
C {lab_pin.sym} 1260 2370 0 0 {name=l_MP3_3_S lab=tl3}
C {lab_pin.sym} 1260 2340 0 0 {name=l_MP3_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2340 0 0 {name=MN3_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2310 0 0 {name=l_MN3_3_D lab=out}
C {lab_pin.sym} 1740 2340 0 1 {name=l_MN3_3_G lab=inn}
C {lab_pin.sym} 1780 2370 0 0 {name=l_MN3_3_S lab=tl3}
C {lab_pin.sym} 1780 2340 0 0 {name=l_MN3_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2600 0 0 {name=MP3_4 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l_MP3_4_D lab=n1}
C {lab_pin.sym} 180 2600 0 1 {name=l_MP3_4_G lab=inp}
C {lab_pin.sym} 220 2630 0 0 {name=l_MP3_4_S lab=tl3}
C {lab_pin.sym} 220 2600 0 0 {name=l_MP3_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2600 0 0 {name=MN3_4 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l_MN3_4_D lab=out}
C {lab_pin.sym} 700 2600 0 1 {name=l_MN3_4_G lab=inn}
C {lab_pin.sym} 740 2630 0 0 {name=l_MN3_4_S lab=tl3}
C {lab_pin.sym} 740 2600 0 0 {name=l_MN3_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2600 0 0 {name=MP3_5 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 0 {name=l_MP3_5_D lab=n1}
C {lab_pin.sym} 1220 2600 0 1 {name=l_MP3_5_G lab=inp}
C {lab_pin.sym} 1260 2630 0 0 {name=l_MP3_5_S lab=tl3}
C {lab_pin.sym} 1260 2600 0 0 {name=l_MP3_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2600 0 0 {name=MN3_5 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2570 0 0 {name=l_MN3_5_D lab=out}
C {lab_pin.sym} 1740 2600 0 1 {name=l_MN3_5_G lab=inn}
C {lab_pin.sym} 1780 2630 0 0 {name=l_MN3_5_S lab=tl3}
C {lab_pin.sym} 1780 2600 0 0 {name=l_MN3_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2860 0 0 {name=MP3_6 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l_MP3_6_D lab=n1}
C {lab_pin.sym} 180 2860 0 1 {name=l_MP3_6_G lab=inp}
C {lab_pin.sym} 220 2890 0 0 {name=l_MP3_6_S lab=tl3}
C {lab_pin.sym} 220 2860 0 0 {name=l_MP3_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2860 0 0 {name=MN3_6 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2830 0 0 {name=l_MN3_6_D lab=out}
C {lab_pin.sym} 700 2860 0 1 {name=l_MN3_6_G lab=inn}
C {lab_pin.sym} 740 2890 0 0 {name=l_MN3_6_S lab=tl3}
C {lab_pin.sym} 740 2860 0 0 {name=l_MN3_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 2860 0 0 {name=MP3_7 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 0 {name=l_MP3_7_D lab=n1}
C {lab_pin.sym} 1220 2860 0 1 {name=l_MP3_7_G lab=inp}
C {lab_pin.sym} 1260 2890 0 0 {name=l_MP3_7_S lab=tl3}
C {lab_pin.sym} 1260 2860 0 0 {name=l_MP3_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2860 0 0 {name=MN3_7 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2830 0 0 {name=l_MN3_7_D lab=out}
C {lab_pin.sym} 1740 2860 0 1 {name=l_MN3_7_G lab=inn}
C {lab_pin.sym} 1780 2890 0 0 {name=l_MN3_7_S lab=tl3}
C {lab_pin.sym} 1780 2860 0 0 {name=l_MN3_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3120 0 0 {name=MP4_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l_MP4_0_D lab=n1}
C {lab_pin.sym} 180 3120 0 1 {name=l_MP4_0_G lab=inp}
C {lab_pin.sym} 220 3150 0 0 {name=l_MP4_0_S lab=tl4}
C {lab_pin.sym} 220 3120 0 0 {name=l_MP4_0_B lab=vss}
T {group 4, 16 slices} 270 3075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3120 0 0 {name=MN4_0 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3090 0 0 {name=l_MN4_0_D lab=out}
C {lab_pin.sym} 700 3120 0 1 {name=l_MN4_0_G lab=inn}
C {lab_pin.sym} 740 3150 0 0 {name=l_MN4_0_S lab=tl4}
C {lab_pin.sym} 740 3120 0 0 {name=l_MN4_0_B lab=vss}
T {inn side of slice 4_0} 790 3075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 3120 0 0 {name=MP4_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 0 {name=l_MP4_1_D lab=n1}
C {lab_pin.sym} 1220 3120 0 1 {name=l_MP4_1_G lab=inp}
C {lab_pin.sym} 1260 3150 0 0 {name=l_MP4_1_S lab=tl4}
C {lab_pin.sym} 1260 3120 0 0 {name=l_MP4_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 3120 0 0 {name=MN4_1 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3090 0 0 {name=l_MN4_1_D lab=out}
C {lab_pin.sym} 1740 3120 0 1 {name=l_MN4_1_G lab=inn}
C {lab_pin.sym} 1780 3150 0 0 {name=l_MN4_1_S lab=tl4}
C {lab_pin.sym} 1780 3120 0 0 {name=l_MN4_1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3380 0 0 {name=MP4_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3350 0 0 {name=l_MP4_2_D lab=n1}
C {lab_pin.sym} 180 3380 0 1 {name=l_MP4_2_G lab=inp}
C {lab_pin.sym} 220 3410 0 0 {name=l_MP4_2_S lab=tl4}
C {lab_pin.sym} 220 3380 0 0 {name=l_MP4_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3380 0 0 {name=MN4_2 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3350 0 0 {name=l_MN4_2_D lab=out}
C {lab_pin.sym} 700 3380 0 1 {name=l_MN4_2_G lab=inn}
C {lab_pin.sym} 740 3410 0 0 {name=l_MN4_2_S lab=tl4}
C {lab_pin.sym} 740 3380 0 0 {name=l_MN4_2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 3380 0 0 {name=MP4_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 3350 0 0 {name=l_MP4_3_D lab=n1}
C {lab_pin.sym} 1220 3380 0 1 {name=l_MP4_3_G lab=inp}
C {lab_pin.sym} 1260 3410 0 0 {name=l_MP4_3_S lab=tl4}
C {lab_pin.sym} 1260 3380 0 0 {name=l_MP4_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 3380 0 0 {name=MN4_3 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3350 0 0 {name=l_MN4_3_D lab=out}
C {lab_pin.sym} 1740 3380 0 1 {name=l_MN4_3_G lab=inn}
C {lab_pin.sym} 1780 3410 0 0 {name=l_MN4_3_S lab=tl4}
C {lab_pin.sym} 1780 3380 0 0 {name=l_MN4_3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3640 0 0 {name=MP4_4 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3610 0 0 {name=l_MP4_4_D lab=n1}
C {lab_pin.sym} 180 3640 0 1 {name=l_MP4_4_G lab=inp}
C {lab_pin.sym} 220 3670 0 0 {name=l_MP4_4_S lab=tl4}
C {lab_pin.sym} 220 3640 0 0 {name=l_MP4_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3640 0 0 {name=MN4_4 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3610 0 0 {name=l_MN4_4_D lab=out}
C {lab_pin.sym} 700 3640 0 1 {name=l_MN4_4_G lab=inn}
C {lab_pin.sym} 740 3670 0 0 {name=l_MN4_4_S lab=tl4}
C {lab_pin.sym} 740 3640 0 0 {name=l_MN4_4_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 3640 0 0 {name=MP4_5 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 3610 0 0 {name=l_MP4_5_D lab=n1}
C {lab_pin.sym} 1220 3640 0 1 {name=l_MP4_5_G lab=inp}
C {lab_pin.sym} 1260 3670 0 0 {name=l_MP4_5_S lab=tl4}
C {lab_pin.sym} 1260 3640 0 0 {name=l_MP4_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 3640 0 0 {name=MN4_5 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3610 0 0 {name=l_MN4_5_D lab=out}
C {lab_pin.sym} 1740 3640 0 1 {name=l_MN4_5_G lab=inn}
C {lab_pin.sym} 1780 3670 0 0 {name=l_MN4_5_S lab=tl4}
C {lab_pin.sym} 1780 3640 0 0 {name=l_MN4_5_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3900 0 0 {name=MP4_6 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l_MP4_6_D lab=n1}
C {lab_pin.sym} 180 3900 0 1 {name=l_MP4_6_G lab=inp}
C {lab_pin.sym} 220 3930 0 0 {name=l_MP4_6_S lab=tl4}
C {lab_pin.sym} 220 3900 0 0 {name=l_MP4_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3900 0 0 {name=MN4_6 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3870 0 0 {name=l_MN4_6_D lab=out}
C {lab_pin.sym} 700 3900 0 1 {name=l_MN4_6_G lab=inn}
C {lab_pin.sym} 740 3930 0 0 {name=l_MN4_6_S lab=tl4}
C {lab_pin.sym} 740 3900 0 0 {name=l_MN4_6_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 3900 0 0 {name=MP4_7 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 3870 0 0 {name=l_MP4_7_D lab=n1}
C {lab_pin.sym} 1220 3900 0 1 {name=l_MP4_7_G lab=inp}
C {lab_pin.sym} 1260 3930 0 0 {name=l_MP4_7_S lab=tl4}
C {lab_pin.sym} 1260 3900 0 0 {name=l_MP4_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 3900 0 0 {name=MN4_7 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 3870 0 0 {name=l_MN4_7_D lab=out}
C {lab_pin.sym} 1740 3900 0 1 {name=l_MN4_7_G lab=inn}
C {lab_pin.sym} 1780 3930 0 0 {name=l_MN4_7_S lab=tl4}
C {lab_pin.sym} 1780 3900 0 0 {name=l_MN4_7_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4160 0 0 {name=MP4_8 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 4130 0 0 {name=l_MP4_8_D lab=n1}
C {lab_pin.sym} 180 4160 0 1 {name=l_MP4_8_G lab=inp}
C {lab_pin.sym} 220 4190 0 0 {name=l_MP4_8_S lab=tl4}
C {lab_pin.sym} 220 4160 0 0 {name=l_MP4_8_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 4160 0 0 {name=MN4_8 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 4130 0 0 {name=l_MN4_8_D lab=out}
C {lab_pin.sym} 700 4160 0 1 {name=l_MN4_8_G lab=inn}
C {lab_pin.sym} 740 4190 0 0 {name=l_MN4_8_S lab=tl4}
C {lab_pin.sym} 740 4160 0 0 {name=l_MN4_8_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 4160 0 0 {name=MP4_9 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 4130 0 0 {name=l_MP4_9_D lab=n1}
C {lab_pin.sym} 1220 4160 0 1 {name=l_MP4_9_G lab=inp}
C {lab_pin.sym} 1260 4190 0 0 {name=l_MP4_9_S lab=tl4}
C {lab_pin.sym} 1260 4160 0 0 {name=l_MP4_9_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 4160 0 0 {name=MN4_9 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 4130 0 0 {name=l_MN4_9_D lab=out}
C {lab_pin.sym} 1740 4160 0 1 {name=l_MN4_9_G lab=inn}
C {lab_pin.sym} 1780 4190 0 0 {name=l_MN4_9_S lab=tl4}
C {lab_pin.sym} 1780 4160 0 0 {name=l_MN4_9_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4420 0 0 {name=MP4_10 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 4390 0 0 {name=l_MP4_10_D lab=n1}
C {lab_pin.sym} 180 4420 0 1 {name=l_MP4_10_G lab=inp}
C {lab_pin.sym} 220 4450 0 0 {name=l_MP4_10_S lab=tl4}
C {lab_pin.sym} 220 4420 0 0 {name=l_MP4_10_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 4420 0 0 {name=MN4_10 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 4390 0 0 {name=l_MN4_10_D lab=out}
C {lab_pin.sym} 700 4420 0 1 {name=l_MN4_10_G lab=inn}
C {lab_pin.sym} 740 4450 0 0 {name=l_MN4_10_S lab=tl4}
C {lab_pin.sym} 740 4420 0 0 {name=l_MN4_10_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 4420 0 0 {name=MP4_11 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 4390 0 0 {name=l_MP4_11_D lab=n1}
C {lab_pin.sym} 1220 4420 0 1 {name=l_MP4_11_G lab=inp}
C {lab_pin.sym} 1260 4450 0 0 {name=l_MP4_11_S lab=tl4}
C {lab_pin.sym} 1260 4420 0 0 {name=l_MP4_11_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 4420 0 0 {name=MN4_11 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 4390 0 0 {name=l_MN4_11_D lab=out}
C {lab_pin.sym} 1740 4420 0 1 {name=l_MN4_11_G lab=inn}
C {lab_pin.sym} 1780 4450 0 0 {name=l_MN4_11_S lab=tl4}
C {lab_pin.sym} 1780 4420 0 0 {name=l_MN4_11_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4680 0 0 {name=MP4_12 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 4650 0 0 {name=l_MP4_12_D lab=n1}
C {lab_pin.sym} 180 4680 0 1 {name=l_MP4_12_G lab=inp}
C {lab_pin.sym} 220 4710 0 0 {name=l_MP4_12_S lab=tl4}
C {lab_pin.sym} 220 4680 0 0 {name=l_MP4_12_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 4680 0 0 {name=MN4_12 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 4650 0 0 {name=l_MN4_12_D lab=out}
C {lab_pin.sym} 700 4680 0 1 {name=l_MN4_12_G lab=inn}
C {lab_pin.sym} 740 4710 0 0 {name=l_MN4_12_S lab=tl4}
C {lab_pin.sym} 740 4680 0 0 {name=l_MN4_12_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 4680 0 0 {name=MP4_13 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 4650 0 0 {name=l_MP4_13_D lab=n1}
C {lab_pin.sym} 1220 4680 0 1 {name=l_MP4_13_G lab=inp}
C {lab_pin.sym} 1260 4710 0 0 {name=l_MP4_13_S lab=tl4}
C {lab_pin.sym} 1260 4680 0 0 {name=l_MP4_13_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 4680 0 0 {name=MN4_13 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 4650 0 0 {name=l_MN4_13_D lab=out}
C {lab_pin.sym} 1740 4680 0 1 {name=l_MN4_13_G lab=inn}
C {lab_pin.sym} 1780 4710 0 0 {name=l_MN4_13_S lab=tl4}
C {lab_pin.sym} 1780 4680 0 0 {name=l_MN4_13_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4940 0 0 {name=MP4_14 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 4910 0 0 {name=l_MP4_14_D lab=n1}
C {lab_pin.sym} 180 4940 0 1 {name=l_MP4_14_G lab=inp}
C {lab_pin.sym} 220 4970 0 0 {name=l_MP4_14_S lab=tl4}
C {lab_pin.sym} 220 4940 0 0 {name=l_MP4_14_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 4940 0 0 {name=MN4_14 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 4910 0 0 {name=l_MN4_14_D lab=out}
C {lab_pin.sym} 700 4940 0 1 {name=l_MN4_14_G lab=inn}
C {lab_pin.sym} 740 4970 0 0 {name=l_MN4_14_S lab=tl4}
C {lab_pin.sym} 740 4940 0 0 {name=l_MN4_14_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 4940 0 0 {name=MP4_15 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 4910 0 0 {name=l_MP4_15_D lab=n1}
C {lab_pin.sym} 1220 4940 0 1 {name=l_MP4_15_G lab=inp}
C {lab_pin.sym} 1260 4970 0 0 {name=l_MP4_15_S lab=tl4}
C {lab_pin.sym} 1260 4940 0 0 {name=l_MP4_15_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 4940 0 0 {name=MN4_15 W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 4910 0 0 {name=l_MN4_15_D lab=out}
C {lab_pin.sym} 1740 4940 0 1 {name=l_MN4_15_G lab=inn}
C {lab_pin.sym} 1780 4970 0 0 {name=l_MN4_15_S lab=tl4}
C {lab_pin.sym} 1780 4940 0 0 {name=l_MN4_15_B lab=vss}
