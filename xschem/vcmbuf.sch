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
C {ipin.sym} -400 200 0 0 {name=p6 lab=pdb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RF W=1 L=300 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_RF_P lab=vref}
C {lab_pin.sym} 200 30 0 0 {name=l_RF_M lab=vf}
C {lab_pin.sym} 180 0 0 1 {name=l_RF_B lab=vss}
T {vref filter, ~110 kHz pole} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MCF1 W=40 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l_MCF1_D lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l_MCF1_G lab=vf}
C {lab_pin.sym} 740 30 0 0 {name=l_MCF1_S lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l_MCF1_B lab=vss}
T {cf, ~13 pF with MCF2} 790 -45 0 0 0.2 0.2 {}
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
T {pbl bias, one nb unit} 1830 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPL W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l_MPL_D lab=pbl}
C {lab_pin.sym} 180 260 0 1 {name=l_MPL_G lab=pbl}
C {lab_pin.sym} 220 230 0 0 {name=l_MPL_S lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l_MPL_B lab=vdd}
T {pfet unit diode} 270 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=RPB W=0.35 L=1000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l_RPB_P lab=pbs}
C {lab_pin.sym} 720 290 0 0 {name=l_RPB_M lab=pbf}
C {lab_pin.sym} 700 260 0 1 {name=l_RPB_B lab=vss}
T {pbf filter: bias noise off vcm} 790 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MCPB W=40 L=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l_MCPB_D lab=vdd}
C {lab_pin.sym} 1220 260 0 1 {name=l_MCPB_G lab=pbf}
C {lab_pin.sym} 1260 230 0 0 {name=l_MCPB_S lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l_MCPB_B lab=vdd}
T {pbf cap, ~13 pF} 1310 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MOA W=20.0 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l_MOA_D lab=oa}
C {lab_pin.sym} 1740 260 0 1 {name=l_MOA_G lab=vf}
C {lab_pin.sym} 1780 290 0 0 {name=l_MOA_S lab=ot}
C {lab_pin.sym} 1780 260 0 0 {name=l_MOA_B lab=vss}
T {servo pair, L 4 for flicker} 1830 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MOB W=20.0 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MOB_D lab=g1o}
C {lab_pin.sym} 180 520 0 1 {name=l_MOB_G lab=vcm}
C {lab_pin.sym} 220 550 0 0 {name=l_MOB_S lab=ot}
C {lab_pin.sym} 220 520 0 0 {name=l_MOB_B lab=vss}
T {servo pair, vcm side} 270 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MOT W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l_MOT_D lab=ot}
C {lab_pin.sym} 700 520 0 1 {name=l_MOT_G lab=nb}
C {lab_pin.sym} 740 550 0 0 {name=l_MOT_S lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l_MOT_B lab=vss}
T {servo tail, 10 uA} 790 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 520 0 0 {name=MOLA W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 550 0 0 {name=l_MOLA_D lab=oa}
C {lab_pin.sym} 1220 520 0 1 {name=l_MOLA_G lab=oa}
C {lab_pin.sym} 1260 490 0 0 {name=l_MOLA_S lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l_MOLA_B lab=vdd}
T {mirror load} 1310 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 520 0 0 {name=MOLB W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 550 0 0 {name=l_MOLB_D lab=g1o}
C {lab_pin.sym} 1740 520 0 1 {name=l_MOLB_G lab=oa}
C {lab_pin.sym} 1780 490 0 0 {name=l_MOLB_S lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l_MOLB_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MCLS W=40 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l_MCLS_D lab=vss}
C {lab_pin.sym} 180 780 0 1 {name=l_MCLS_G lab=g1}
C {lab_pin.sym} 220 810 0 0 {name=l_MCLS_S lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l_MCLS_B lab=vss}
T {servo dominant pole, ~54 pF} 270 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 780 0 0 {name=M1 W=320.0 L=0.5 nf=64 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l_M1_D lab=a}
C {lab_pin.sym} 700 780 0 1 {name=l_M1_G lab=g1m}
C {lab_pin.sym} 740 810 0 0 {name=l_M1_S lab=vcm}
C {lab_pin.sym} 740 780 0 0 {name=l_M1_B lab=vcm}
T {fvf follower, lvt in deep n-well} 790 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 780 0 0 {name=M1S W=20 L=1 nf=2 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 810 0 0 {name=l_M1S_D lab=a1}
C {lab_pin.sym} 1220 780 0 1 {name=l_M1S_G lab=pbf}
C {lab_pin.sym} 1260 750 0 0 {name=l_M1S_S lab=vdd}
C {lab_pin.sym} 1260 780 0 0 {name=l_M1S_B lab=vdd}
T {follower current, 200 uA} 1310 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 780 0 0 {name=RS W=40 L=1 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 750 0 0 {name=l_RS_P lab=vcm}
C {lab_pin.sym} 1760 810 0 0 {name=l_RS_M lab=sn}
C {lab_pin.sym} 1740 780 0 1 {name=l_RS_B lab=vss}
T {snubber, ~19 ohm} 1830 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1040 0 0 {name=M3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_M3_D lab=d3}
C {lab_pin.sym} 180 1040 0 1 {name=l_M3_G lab=a}
C {lab_pin.sym} 220 1070 0 0 {name=l_M3_S lab=g2}
C {lab_pin.sym} 220 1040 0 0 {name=l_M3_B lab=vss}
T {level shift: m1 saturated} 270 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M3S W=40 L=1 nf=4 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l_M3S_D lab=g2}
C {lab_pin.sym} 700 1040 0 1 {name=l_M3S_G lab=nb}
C {lab_pin.sym} 740 1070 0 0 {name=l_M3S_S lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l_M3S_B lab=vss}
T {level-shift sink, 40 uA} 790 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1040 0 0 {name=M2 W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l_M2_D lab=vcm}
C {lab_pin.sym} 1220 1040 0 1 {name=l_M2_G lab=g2m}
C {lab_pin.sym} 1260 1070 0 0 {name=l_M2_S lab=vss}
C {lab_pin.sym} 1260 1040 0 0 {name=l_M2_B lab=vss}
T {fvf shunt, sets zo} 1310 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=M2S W=20 L=1 nf=2 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 0 {name=l_M2S_D lab=v2s}
C {lab_pin.sym} 1740 1040 0 1 {name=l_M2S_G lab=pbf}
C {lab_pin.sym} 1780 1010 0 0 {name=l_M2S_S lab=vdd}
C {lab_pin.sym} 1780 1040 0 0 {name=l_M2S_B lab=vdd}
T {pull-up, 50 uA} 1830 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MR1 W=20 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l_MR1_D lab=r1s}
C {lab_pin.sym} 180 1300 0 1 {name=l_MR1_G lab=pbr}
C {lab_pin.sym} 220 1270 0 0 {name=l_MR1_S lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l_MR1_B lab=vdd}
T {ref1 current, 10 uA} 270 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1300 0 0 {name=RR W=1 L=60 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 720 1270 0 0 {name=l_RR_P lab=ref1}
C {lab_pin.sym} 720 1330 0 0 {name=l_RR_M lab=vcm}
C {lab_pin.sym} 700 1300 0 1 {name=l_RR_B lab=vss}
T {ref1 = vcm + ~0.2 V} 790 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1300 0 0 {name=CR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1240 1270 0 0 {name=l_CR_c0 lab=ref1}
C {lab_pin.sym} 1240 1330 0 0 {name=l_CR_c1 lab=vcm}
T {ref1 to vcm at hf} 1310 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 1300 0 0 {name=RPR W=0.35 L=1000 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1760 1270 0 0 {name=l_RPR_P lab=prs}
C {lab_pin.sym} 1760 1330 0 0 {name=l_RPR_M lab=pbr}
C {lab_pin.sym} 1740 1300 0 1 {name=l_RPR_B lab=vdd}
T {pbr filter, own line: supply rejection} 1830 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=CD W=240 L=5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l_CD_D lab=vss}
C {lab_pin.sym} 180 1560 0 1 {name=l_CD_G lab=vcm}
C {lab_pin.sym} 220 1590 0 0 {name=l_CD_S lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l_CD_B lab=vss}
T {vcm decoupling, ~10 pF} 270 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=CS W=2400 L=5 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l_CS_D lab=vss}
C {lab_pin.sym} 700 1560 0 1 {name=l_CS_G lab=sn}
C {lab_pin.sym} 740 1590 0 0 {name=l_CS_S lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=l_CS_B lab=vss}
T {snubber cap, ~100 pF} 790 1515 0 0 0.2 0.2 {}
C {vsource.sym} 1240 1560 0 0 {name=VPF value=0}
C {lab_pin.sym} 1240 1530 0 0 {name=l_VPF_P lab=g2m}
C {lab_pin.sym} 1240 1590 0 0 {name=l_VPF_M lab=g2}
T {fvf loop probe} 1310 1515 0 0 0.2 0.2 {}
C {vsource.sym} 1760 1560 0 0 {name=VPS value=0}
C {lab_pin.sym} 1760 1530 0 0 {name=l_VPS_P lab=g1m}
C {lab_pin.sym} 1760 1590 0 0 {name=l_VPS_M lab=g1}
T {servo loop probe} 1830 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1820 0 0 {name=MCPR W=40 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l_MCPR_D lab=vdd}
C {lab_pin.sym} 180 1820 0 1 {name=l_MCPR_G lab=pbr}
C {lab_pin.sym} 220 1790 0 0 {name=l_MCPR_S lab=vdd}
C {lab_pin.sym} 220 1820 0 0 {name=l_MCPR_B lab=vdd}
T {pbr cap to vdd} 270 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1820 0 0 {name=MSPB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1850 0 0 {name=l_MSPB_D lab=pbs}
C {lab_pin.sym} 700 1820 0 1 {name=l_MSPB_G lab=pdh}
C {lab_pin.sym} 740 1790 0 0 {name=l_MSPB_S lab=pbl}
C {lab_pin.sym} 740 1820 0 0 {name=l_MSPB_B lab=vdd}
T {holds pbf in standby} 790 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1820 0 0 {name=MSPR W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1850 0 0 {name=l_MSPR_D lab=prs}
C {lab_pin.sym} 1220 1820 0 1 {name=l_MSPR_G lab=pdh}
C {lab_pin.sym} 1260 1790 0 0 {name=l_MSPR_S lab=pbl}
C {lab_pin.sym} 1260 1820 0 0 {name=l_MSPR_B lab=vdd}
T {holds pbr in standby} 1310 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1820 0 0 {name=MSG1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1850 0 0 {name=l_MSG1_D lab=g1}
C {lab_pin.sym} 1740 1820 0 1 {name=l_MSG1_G lab=pdh}
C {lab_pin.sym} 1780 1790 0 0 {name=l_MSG1_S lab=g1o}
C {lab_pin.sym} 1780 1820 0 0 {name=l_MSG1_B lab=vdd}
T {holds g1 in standby} 1830 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=M1X W=20 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l_M1X_D lab=a}
C {lab_pin.sym} 180 2080 0 1 {name=l_M1X_G lab=pdh}
C {lab_pin.sym} 220 2050 0 0 {name=l_M1X_S lab=a1}
C {lab_pin.sym} 220 2080 0 0 {name=l_M1X_B lab=vdd}
T {standby cut, 60-90 mV drop} 270 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2080 0 0 {name=M2X W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2110 0 0 {name=l_M2X_D lab=vcm}
C {lab_pin.sym} 700 2080 0 1 {name=l_M2X_G lab=pdh}
C {lab_pin.sym} 740 2050 0 0 {name=l_M2X_S lab=v2s}
C {lab_pin.sym} 740 2080 0 0 {name=l_M2X_B lab=vdd}
T {standby cut, 4-34 mV drop} 790 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 2860 0 0 {name=M2XN W=20 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2830 0 0 {name=l_M2XN_D lab=vcm}
C {lab_pin.sym} 1740 2860 0 1 {name=l_M2XN_G lab=pdx}
C {lab_pin.sym} 1780 2890 0 0 {name=l_M2XN_S lab=v2s}
C {lab_pin.sym} 1780 2860 0 0 {name=l_M2XN_B lab=vss}
T {with m2x, for ss} 1830 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2080 0 0 {name=MRX W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2110 0 0 {name=l_MRX_D lab=ref1}
C {lab_pin.sym} 1220 2080 0 1 {name=l_MRX_G lab=pdh}
C {lab_pin.sym} 1260 2050 0 0 {name=l_MRX_S lab=r1s}
C {lab_pin.sym} 1260 2080 0 0 {name=l_MRX_B lab=vdd}
T {standby cut, 12-32 mV drop} 1310 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2080 0 0 {name=M3X W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2110 0 0 {name=l_M3X_D lab=d3}
C {lab_pin.sym} 1740 2080 0 1 {name=l_M3X_G lab=pdh}
C {lab_pin.sym} 1780 2050 0 0 {name=l_M3X_S lab=vdd}
C {lab_pin.sym} 1780 2080 0 0 {name=l_M3X_B lab=vdd}
T {standby cut} 1830 2035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l_MG2_D lab=g2}
C {lab_pin.sym} 180 2340 0 1 {name=l_MG2_G lab=pdh}
C {lab_pin.sym} 220 2370 0 0 {name=l_MG2_S lab=vss}
C {lab_pin.sym} 220 2340 0 0 {name=l_MG2_B lab=vss}
T {m2 off in standby} 270 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2340 0 0 {name=MVH W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2310 0 0 {name=l_MVH_D lab=vcm}
C {lab_pin.sym} 700 2340 0 1 {name=l_MVH_G lab=pdh}
C {lab_pin.sym} 740 2370 0 0 {name=l_MVH_S lab=vref}
C {lab_pin.sym} 740 2340 0 0 {name=l_MVH_B lab=vss}
T {vcm on vref in standby} 790 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2340 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 0 {name=l_MDP_D lab=pds}
C {lab_pin.sym} 1220 2340 0 1 {name=l_MDP_G lab=pdb}
C {lab_pin.sym} 1260 2310 0 0 {name=l_MDP_S lab=vdd}
C {lab_pin.sym} 1260 2340 0 0 {name=l_MDP_B lab=vdd}
T {standby at once} 1310 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2340 0 0 {name=MDN W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2310 0 0 {name=l_MDN_D lab=pds}
C {lab_pin.sym} 1740 2340 0 1 {name=l_MDN_G lab=nb}
C {lab_pin.sym} 1780 2370 0 0 {name=l_MDN_S lab=vss}
C {lab_pin.sym} 1780 2340 0 0 {name=l_MDN_B lab=vss}
T {release once nb is back} 1830 2295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MCD W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l_MCD_D lab=vss}
C {lab_pin.sym} 180 2600 0 1 {name=l_MCD_G lab=pds}
C {lab_pin.sym} 220 2630 0 0 {name=l_MCD_S lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l_MCD_B lab=vss}
T {release delay} 270 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l_MI1N_D lab=pdx}
C {lab_pin.sym} 700 2600 0 1 {name=l_MI1N_G lab=pds}
C {lab_pin.sym} 740 2630 0 0 {name=l_MI1N_S lab=vss}
C {lab_pin.sym} 740 2600 0 0 {name=l_MI1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2600 0 0 {name=MI1P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2630 0 0 {name=l_MI1P_D lab=pdx}
C {lab_pin.sym} 1220 2600 0 1 {name=l_MI1P_G lab=pds}
C {lab_pin.sym} 1260 2570 0 0 {name=l_MI1P_S lab=vdd}
C {lab_pin.sym} 1260 2600 0 0 {name=l_MI1P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2600 0 0 {name=MI2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2570 0 0 {name=l_MI2N_D lab=pdh}
C {lab_pin.sym} 1740 2600 0 1 {name=l_MI2N_G lab=pdx}
C {lab_pin.sym} 1780 2630 0 0 {name=l_MI2N_S lab=vss}
C {lab_pin.sym} 1780 2600 0 0 {name=l_MI2N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2860 0 0 {name=MI2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l_MI2P_D lab=pdh}
C {lab_pin.sym} 180 2860 0 1 {name=l_MI2P_G lab=pdx}
C {lab_pin.sym} 220 2830 0 0 {name=l_MI2P_S lab=vdd}
C {lab_pin.sym} 220 2860 0 0 {name=l_MI2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2860 0 0 {name=MSPBN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2830 0 0 {name=l_MSPBN_D lab=pbs}
C {lab_pin.sym} 700 2860 0 1 {name=l_MSPBN_G lab=pdx}
C {lab_pin.sym} 740 2890 0 0 {name=l_MSPBN_S lab=pbl}
C {lab_pin.sym} 740 2860 0 0 {name=l_MSPBN_B lab=vss}
T {passes pbl at ss} 790 2815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2860 0 0 {name=MSPRN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 0 {name=l_MSPRN_D lab=prs}
C {lab_pin.sym} 1220 2860 0 1 {name=l_MSPRN_G lab=pdx}
C {lab_pin.sym} 1260 2890 0 0 {name=l_MSPRN_S lab=pbl}
C {lab_pin.sym} 1260 2860 0 0 {name=l_MSPRN_B lab=vss}
T {passes pbl at ss} 1310 2815 0 0 0.2 0.2 {}
