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
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 W=14.0 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN1_D lab=y}
C {lab_pin.sym} 180 0 0 1 {name=l_MN1_G lab=sz1}
C {lab_pin.sym} 220 30 0 0 {name=l_MN1_S lab=z1}
C {lab_pin.sym} 220 0 0 0 {name=l_MN1_B lab=vss}
T {z1 side nfet lvt 14/0.15 nf 2: with MP1, ~90 fF on z1 (< 100 fF); its Ron thermal noise rides into the buffer gate} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MP1 W=8.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MP1_D lab=y}
C {lab_pin.sym} 700 0 0 1 {name=l_MP1_G lab=sz1b}
C {lab_pin.sym} 740 -30 0 0 {name=l_MP1_S lab=z1}
C {lab_pin.sym} 740 0 0 0 {name=l_MP1_B lab=vdd}
T {pfet lvt 8/0.35 (lvt pfet L >= 0.35): carries z1 at ~1.1 V where the nfet is weak} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MN2 W=27.0 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MN2_D lab=y}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN2_G lab=sz1b}
C {lab_pin.sym} 1260 30 0 0 {name=l_MN2_S lab=z2}
C {lab_pin.sym} 1260 0 0 0 {name=l_MN2_B lab=vss}
T {z2 side nfet lvt 27/0.15 nf 6: z2 sits at 0.9 V where the nfet carries most; ~12 uV of switch noise at out, 92 fF on z2 (< 100 fF)} 1310 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MP2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {z2 side pfet lvt 2/0.35: only keeps the gate a transmission gate at the top of the swing; its cap would cost more than its Ron gives}  1830 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 30 0 0 {name=l_MP2_D lab=y}
C {lab_pin.sym} 1740 0 0 1 {name=l_MP2_G lab=sz1}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MP2_S lab=z2}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP2_B lab=vdd}
T {Output select: one SPDT lvt transmission gate, y = z1 when sz1 = 1 (low-pass), else z2.} -400 300 0 0 0.25 0.25 {}
T {The switch thermal noise reaches the buffer gate unfiltered to 100 MHz: Ron is made as low as < 100 fF on z1 and z2 allows.} -400 330 0 0 0.25 0.25 {}
