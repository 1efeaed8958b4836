v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCII: diff-pair follower Y->X (lvt pair, PMOS-lvt mirror) driving an NMOS class-A X stage; Z1..Z3 are cascoded CCII+ copies on the same gate g} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=y}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=x}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=z1}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=z2}
C {devices/opin.sym} -300 160 0 0 {name=p4 lab=z3}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=pb}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mt
L=1
W=40
nf=4
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower tail: 8 x the nb unit (W=40 L=1, 10 uA each) = 80
uA, vdsat ~60 mV} 70 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1
L=1
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {follower pair, X side: lvt W/L=40/1, Vov ~0.1 V at 50 uA; L
= 1 for flicker; W kept small, its gate loads X (loop pole)} 870 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M2
L=1
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l10 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {follower pair, Y side: matched to M1 (separate instance)} 1670 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M3
L=1
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {load diode: lvt PMOS W/L=16/1, sits near 1.0 V (pair drains
well above the tail), small gate C keeps the mirror pole
high} 2470 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=M4
L=1
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 480 0 1 {name=l17 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 420 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l19 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {load mirror, drives the shared X/Z gate g} 70 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=Mbn1
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 420 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 480 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 450 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NMOS cascode bias diode W/L=1/4: ~1.2 V at 10 uA, so the
sinks keep Vds ~0.3 V} 870 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=Mbn2
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA pb unit into vcn} 1670 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=Mbp1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS cascode bias diode W/L=4/2: vcp ~0.3 V, sources keep
Vsd ~0.2 V} 2470 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mbp2
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l33 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l36 sig_type=std_logic lab=vss}
T {10 uA nb unit out of vcp} 70 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mnx
L=1
W=70
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 870 0 1 {name=l37 sig_type=std_logic lab=ax}
C {devices/lab_pin.sym} 820 930 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l39 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 820 900 0 1 {name=l40 sig_type=std_logic lab=vss}
T {X sink on gate g, W/L=70/1: Vov ~0.2 V at 100 uA; copies
matched (separate instances) set alpha; L = 1 for flicker;
its gate C is the loop's dominant pole} 870 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mncx
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l42 sig_type=std_logic lab=ax}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l43 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l44 sig_type=std_logic lab=vss}
T {X NMOS cascode W/L=12/0.5: Rz, and equal sink Vds in all
copies} 1670 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=Mpx
L=1
W=20
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l45 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l47 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {X bias source: 10 pb units = 100 uA (2x the 50 uA peak)} 2470 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=Mpcx
L=0.5
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l50 sig_type=std_logic lab=bx}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {X PMOS cascode W/L=40/0.5: node swings 0.9 +- 0.13 V only;
small drain C at X keeps the loop pole high} 70 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=Mn1
L=1
W=70
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l53 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 820 1380 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l55 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Z1 sink on gate g, W/L=70/1: Vov ~0.2 V at 100 uA; copies
matched (separate instances) set alpha; L = 1 for flicker;
its gate C is the loop's dominant pole} 870 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1350 0 0 {name=Mnc1
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1320 0 1 {name=l57 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l58 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l59 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Z1 NMOS cascode W/L=12/0.5: Rz, and equal sink Vds in all
copies} 1670 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1350 0 0 {name=Mp1
L=1
W=20
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1380 0 1 {name=l61 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2420 1320 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1350 0 0 {name=l63 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2420 1350 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {Z1 bias source: 10 pb units = 100 uA (2x the 50 uA peak)} 2470 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mpc1
L=0.5
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l65 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l66 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {Z1 PMOS cascode W/L=80/0.5: wide for low vdsat, Z1 peaks at
1.28 V at ss (ref1 + 0.18 V); carries bias only, so it need
not match} 70 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=Mn2
L=1
W=70
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l69 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l71 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Z2 sink on gate g, W/L=70/1: Vov ~0.2 V at 100 uA; copies
matched (separate instances) set alpha; L = 1 for flicker;
its gate C is the loop's dominant pole} 870 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=Mnc2
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l73 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l74 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l75 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Z2 NMOS cascode W/L=12/0.5: Rz, and equal sink Vds in all
copies} 1670 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=Mp2
L=1
W=20
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l77 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {Z2 bias source: 10 pb units = 100 uA (2x the 50 uA peak)} 2470 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=Mpc2
L=0.5
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l81 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l82 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l83 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Z2 PMOS cascode W/L=40/0.5: node swings 0.9 +- 0.13 V only;
small drain C at X keeps the loop pole high} 70 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2250 0 0 {name=Mn3
L=1
W=70
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l85 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l87 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l88 sig_type=std_logic lab=vss}
T {Z3 sink on gate g, W/L=70/1: Vov ~0.2 V at 100 uA; copies
matched (separate instances) set alpha; L = 1 for flicker;
its gate C is the loop's dominant pole} 870 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2250 0 0 {name=Mnc3
L=0.5
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2220 0 1 {name=l89 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l90 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l91 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Z3 NMOS cascode W/L=12/0.5: Rz, and equal sink Vds in all
copies} 1670 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2250 0 0 {name=Mp3
L=1
W=20
nf=2
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 2280 0 1 {name=l93 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2420 2220 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 2250 0 0 {name=l95 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2420 2250 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {Z3 bias source: 10 pb units = 100 uA (2x the 50 uA peak)} 2470 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=Mpc3
L=0.5
W=40
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l97 sig_type=std_logic lab=z3}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l98 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l99 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {Z3 PMOS cascode W/L=40/0.5: node swings 0.9 +- 0.13 V only;
small drain C at X keeps the loop pole high} 70 2745 0 0 0.2 0.2 {}
