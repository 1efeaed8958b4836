v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 80 0 0 {name=p3 lab=ref1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=nb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RF W=1 L=300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_RF_P lab=vref}
C {lab_pin.sym} 200 30 0 0 {name=l_RF_M lab=vf}
C {lab_pin.sym} 180 0 0 1 {name=l_RF_B lab=vss}
T {input filter: 300 squares (~98 kohm) with CF (13 pF): pole ~110 kHz; the 10 kohm's 13 nV/rtHz < 0.3 nV at 12 MHz} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MCF1 W=40 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l_MCF1_D lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l_MCF1_G lab=vf}
C {lab_pin.sym} 740 30 0 0 {name=l_MCF1_S lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l_MCF1_B lab=vss}
T {CF: two nfet MOS caps, W 40 L 20 each (~6.7 pF)} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MCF2 W=40 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MCF2_D lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l_MCF2_G lab=vf}
C {lab_pin.sym} 1260 30 0 0 {name=l_MCF2_S lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l_MCF2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MNL W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MNL_D lab=pbl}
C {lab_pin.sym} 1740 0 0 1 {name=l_MNL_G lab=nb}
C {lab_pin.sym} 1780 30 0 0 {name=l_MNL_S lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l_MNL_B lab=vss}
T {local pfet bias: an nb unit into a pfet unit diode (no pb port)} 1830 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPL W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_MPL_D lab=pbl}
C {lab_pin.sym} 180 260 0 1 {name=l_MPL_G lab=pbl}
C {lab_pin.sym} 220 230 0 0 {name=l_MPL_S lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l_MPL_B lab=vdd}
T {pfet unit W 20 L 1 nf 2 as a diode} 270 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=RPB W=0.35 L=1000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l_RPB_P lab=pbl}
C {lab_pin.sym} 720 290 0 0 {name=l_RPB_M lab=pbf}
C {lab_pin.sym} 700 260 0 1 {name=l_RPB_B lab=vss}
T {gate-line filter, 0.35 x 1000 um (~0.93 Mohm): the bias chain's noise, x20 in M1S, stays off vcm} 790 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MCPB W=40 L=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l_MCPB_D lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l_MCPB_G lab=pbf}
C {lab_pin.sym} 1260 230 0 0 {name=l_MCPB_S lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l_MCPB_B lab=vdd}
T {with two pfet MOS caps W 40 L 20 (~13 pF): pole ~13 kHz} 1310 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MOA W=20.0 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l_MOA_D lab=oa}
C {lab_pin.sym} 1740 260 0 1 {name=l_MOA_G lab=vf}
C {lab_pin.sym} 1780 290 0 0 {name=l_MOA_S lab=ot}
C {lab_pin.sym} 1780 260 0 0 {name=l_MOA_B lab=vss}
T {servo OTA pair (vf side): nfet 20/4 (4x the area of 20/1: half the flicker, lower gm, less noise current into g1), compares vf with vcm, so vcm = vf within the pair's offset} 1830 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MOB W=20.0 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MOB_D lab=g1}
C {lab_pin.sym} 180 520 0 1 {name=l_MOB_G lab=vcm}
C {lab_pin.sym} 220 550 0 0 {name=l_MOB_S lab=ot}
C {lab_pin.sym} 220 520 0 0 {name=l_MOB_B lab=vss}
T {pair (vcm side): output g1 rises when vcm falls} 270 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MOT W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l_MOT_D lab=ot}
C {lab_pin.sym} 700 520 0 1 {name=l_MOT_G lab=nb}
C {lab_pin.sym} 740 550 0 0 {name=l_MOT_S lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l_MOT_B lab=vss}
T {pair tail: one nb unit, 10 uA} 790 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=MOLA W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 0 {name=l_MOLA_D lab=oa}
C {lab_pin.sym} 1220 520 0 1 {name=l_MOLA_G lab=oa}
C {lab_pin.sym} 1260 490 0 0 {name=l_MOLA_S lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l_MOLA_B lab=vdd}
T {mirror load: pfet units (W 20 L 1 nf 2), 5 uA each} 1310 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 520 0 0 {name=MOLB W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=l_MOLB_D lab=g1}
C {lab_pin.sym} 1740 520 0 1 {name=l_MOLB_G lab=oa}
C {lab_pin.sym} 1780 490 0 0 {name=l_MOLB_S lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l_MOLB_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MCLS W=40 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_MCLS_D lab=vss}
C {lab_pin.sym} 180 780 0 1 {name=l_MCLS_G lab=g1}
C {lab_pin.sym} 220 810 0 0 {name=l_MCLS_S lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l_MCLS_B lab=vss}
T {servo compensation: 8 nfet MOS caps W 40 L 20 (~54 pF) on g1, the servo's dominant pole (a few 100 kHz); its noise at 12 MHz is filtered} 270 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 780 0 0 {name=M1 W=320.0 L=0.5 nf=64 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l_M1_D lab=a}
C {lab_pin.sym} 700 780 0 1 {name=l_M1_G lab=g1m}
C {lab_pin.sym} 740 810 0 0 {name=l_M1_S lab=vcm}
C {lab_pin.sym} 740 780 0 0 {name=l_M1_B lab=vcm}
T {FVF follower: lvt 320/0.5, body to source (deep n-well), weak inversion at 200 uA: its noise (4kT/gm) is the largest share of vcm: the output pole gm / C(vcm) sets Zo} 790 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 780 0 0 {name=M1S W=20 L=1 nf=2 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 0 {name=l_M1S_D lab=a}
C {lab_pin.sym} 1220 780 0 1 {name=l_M1S_G lab=pbf}
C {lab_pin.sym} 1260 750 0 0 {name=l_M1S_S lab=vdd}
C {lab_pin.sym} 1260 780 0 0 {name=l_M1S_B lab=vdd}
T {its current: 20 pfet units (long L: little noise; 20 not 15 for the gm of M1)} 1310 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 780 0 0 {name=RS W=40 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 750 0 0 {name=l_RS_P lab=vcm}
C {lab_pin.sym} 1760 810 0 0 {name=l_RS_M lab=sn}
C {lab_pin.sym} 1740 780 0 1 {name=l_RS_B lab=vss}
T {snubber resistor W 40 L 1 (~19 ohm with its heads): about 1.2 sqrt(L/CS) of the follower's inductive Zo (~17 nH), which puts the zero R C below the follower loop's unity frequency (~50 deg)} 1830 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=CD W=240 L=5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_CD_D lab=vss}
C {lab_pin.sym} 180 1560 0 1 {name=l_CD_G lab=vcm}
C {lab_pin.sym} 220 1590 0 0 {name=l_CD_S lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l_CD_B lab=vss}
T {direct decoupling, nfet MOS cap W 240 L 5 (~10 pF): takes vcm above ~800 MHz, where RS alone would leave ~19 ohm; more of it pulls the follower margin under 45 deg} 270 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=CS W=2400 L=5 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l_CS_D lab=vss}
C {lab_pin.sym} 700 1560 0 1 {name=l_CS_G lab=sn}
C {lab_pin.sym} 740 1590 0 0 {name=l_CS_S lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=l_CS_B lab=vss}
T {snubber capacitor: nfet MOS cap W 2400 L 5 in 240 fingers (~100 pF, inverted at 0.9 V; L 5 keeps its channel near 2 ohm): vcm's AC ground from ~100 MHz, where the follower's loop has run out} 790 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1040 0 0 {name=M3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_M3_D lab=vdd}
C {lab_pin.sym} 180 1040 0 1 {name=l_M3_G lab=a}
C {lab_pin.sym} 220 1070 0 0 {name=l_M3_S lab=g2}
C {lab_pin.sym} 220 1040 0 0 {name=l_M3_B lab=vss}
T {level shift down: lets a sit a Vgs above g2, so M1 stays saturated} 270 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M3S W=40 L=1 nf=4 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l_M3S_D lab=g2}
C {lab_pin.sym} 700 1040 0 1 {name=l_M3S_G lab=nb}
C {lab_pin.sym} 740 1070 0 0 {name=l_M3S_S lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l_M3S_B lab=vss}
T {its sink: 4 nb units (40 uA): a faster level shift into the M2 gate, for Zo at 12 to 40 MHz} 790 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1040 0 0 {name=M2 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l_M2_D lab=vcm}
C {lab_pin.sym} 1220 1040 0 1 {name=l_M2_G lab=g2m}
C {lab_pin.sym} 1260 1070 0 0 {name=l_M2_S lab=vss}
C {lab_pin.sym} 1260 1040 0 0 {name=l_M2_B lab=vss}
T {FVF shunt device, lvt 80/0.15: sinks the quiescent 250 uA plus any current pushed into vcm; its gm (~5 mS) with M1 sets the follower inductance} 1310 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=M2S W=20 L=1 nf=2 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 0 {name=l_M2S_D lab=vcm}
C {lab_pin.sym} 1740 1040 0 1 {name=l_M2S_G lab=pbf}
C {lab_pin.sym} 1780 1010 0 0 {name=l_M2S_S lab=vdd}
C {lab_pin.sym} 1780 1040 0 0 {name=l_M2S_B lab=vdd}
T {pull-up: 5 pfet units; M2 idles at M1 + this (250 uA: its gm sets Zo, <= 11 ohm at 12 MHz at every corner), which is what vcm can source} 1830 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MR1 W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l_MR1_D lab=ref1}
C {lab_pin.sym} 180 1300 0 1 {name=l_MR1_G lab=pbr}
C {lab_pin.sym} 220 1270 0 0 {name=l_MR1_S lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l_MR1_B lab=vdd}
T {ref1: one pfet unit (10 uA) through RR, on its own gate line} 270 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1300 0 0 {name=RR W=1 L=60 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l_RR_P lab=ref1}
C {lab_pin.sym} 720 1330 0 0 {name=l_RR_M lab=vcm}
C {lab_pin.sym} 700 1300 0 1 {name=l_RR_B lab=vss}
T {RR 60 squares ~19.5 kohm: ref1 = vcm + 10 uA x RR, ~0.2 V; 68 squares left gm1 35 mV short of saturation at the THD peak, ss_hot} 790 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1300 0 0 {name=CR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 1270 0 0 {name=l_CR_c0 lab=ref1}
C {lab_pin.sym} 1240 1330 0 0 {name=l_CR_c1 lab=vcm}
T {ref1 tied to vcm at high frequency (~0.8 pF MIM); a 34 kHz RC filter here (0.93 Mohm, 5 pF) cut 70 uV of noise but raised f0_vs_is2 from 1.7 to 4.3 %: not used} 1310 1255 0 0 0.2 0.2 {}
C {vsource.sym} 1240 1560 0 0 {name=VPF value=0}
C {lab_pin.sym} 1240 1530 0 0 {name=l_VPF_P lab=g2m}
C {lab_pin.sym} 1240 1590 0 0 {name=l_VPF_M lab=g2}
T {loop probe, 0 V: the follower loop broken at M2's gate for the stability bench (double injection)} 1310 1515 0 0 0.2 0.2 {}
C {vsource.sym} 1760 1560 0 0 {name=VPS value=0}
C {lab_pin.sym} 1760 1530 0 0 {name=l_VPS_P lab=g1m}
C {lab_pin.sym} 1760 1590 0 0 {name=l_VPS_M lab=g1}
T {loop probe, 0 V: the servo loop broken at M1's gate} 1830 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 1300 0 0 {name=RPR W=0.35 L=1000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 1270 0 0 {name=l_RPR_P lab=pbl}
C {lab_pin.sym} 1760 1330 0 0 {name=l_RPR_M lab=pbr}
C {lab_pin.sym} 1740 1300 0 1 {name=l_RPR_B lab=vdd}
T {pbr: ref1 moves gm RR (~6x) with any Vsg error of MR1, so its line carries no other gate and its resistor sits on vdd (pbf tracked vdd 0.5 % short: ref1 -36 dB)} 1830 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1820 0 0 {name=MCPR W=40 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l_MCPR_D lab=vdd}
C {lab_pin.sym} 180 1820 0 1 {name=l_MCPR_G lab=pbr}
C {lab_pin.sym} 220 1790 0 0 {name=l_MCPR_S lab=vdd}
C {lab_pin.sym} 220 1820 0 0 {name=l_MCPR_B lab=vdd}
T {pbr to vdd, pfet MOS cap W 40 L 20} 270 1775 0 0 0.2 0.2 {}
T {vcm buffer: vref filtered on chip (RF, CF); a slow servo OTA sets the gate g1 of a flipped-voltage follower} -400 1920 0 0 0.25 0.25 {}
T {(M1, M2, level shift M3) so that vcm = vref; the FVF gives the low Zo to ~100 MHz and the damped snubber (RS, CS) and CD above. ref1 = vcm + 10 uA x RR, gates only.} -400 1950 0 0 0.25 0.25 {}
