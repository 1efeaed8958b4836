v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MSF W=80.0 L=0.25 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MSF_D lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l_MSF_G lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l_MSF_S lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l_MSF_B lab=out}
T {follower, lvt in deep n-well; L 0.25 for gain at ff} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MSK W=40 L=1 nf=4 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l_MSK_D lab=out}
C {lab_pin.sym} 700 0 0 1 {name=l_MSK_G lab=nb}
C {lab_pin.sym} 740 30 0 0 {name=l_MSK_S lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l_MSK_B lab=vss}
T {sink, 30 nb units (300 uA)} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MPO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MPO_D lab=out}
C {lab_pin.sym} 1740 0 0 1 {name=l_MPO_G lab=pd}
C {lab_pin.sym} 1780 30 0 0 {name=l_MPO_S lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l_MPO_B lab=vss}
T {out low in standby} 1830 -45 0 0 0.2 0.2 {}
