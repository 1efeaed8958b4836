v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MSF W=80.0 L=0.25 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MSF_D lab=vdd}
C {lab_pin.sym} 180 0 0 1 {name=l_MSF_G lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l_MSF_S lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l_MSF_B lab=out}
T {follower: lvt 80/0.25, body to source (deep n-well); L 0.18 lowered the gain at ff below 0.9 (short-channel ro), W kept for < 100 fF on z1/z2} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MSK W=40 L=1 nf=4 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l_MSK_D lab=out}
C {lab_pin.sym} 700 0 0 1 {name=l_MSK_G lab=nb}
C {lab_pin.sym} 740 30 0 0 {name=l_MSK_S lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l_MSK_B lab=vss}
T {sink: 30 x the nb unit (W 40 L 1 nf 4), 300 uA: more gm for the follower noise and the sink noise / gm; 40 units met 30 uV but pushed HD3 at ss over 0.3 %; m: its ratio needs no matching} 790 -45 0 0 0.2 0.2 {}
T {Output buffer: lvt NMOS source follower with its body tied to its source (no body effect; gain 0.925 at 12 MHz into 2 pF, blk_outbuf at tt),} -400 300 0 0 0.25 0.25 {}
T {a 300 uA sink mirrored from nb, driving 2 pF at `out`.} -400 330 0 0 0.25 0.25 {}
