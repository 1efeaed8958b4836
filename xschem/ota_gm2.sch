v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm2: 500 uS at IS2 ~117 uA (tt); current flows into out when inp > inn} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=2
W=19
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=tail}
T {inp side, body on the tail: 19/2 for HD3 and tail room at ss} 70 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M2
L=2
W=19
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {inn side, as m1} 870 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M3
L=1
W=12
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l11 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {mirror load diode, pole well above 12 MHz} 1670 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M4
L=1
W=12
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
C {devices/lab_pin.sym} 2420 30 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror output} 2470 45 0 0 0.2 0.2 {}
