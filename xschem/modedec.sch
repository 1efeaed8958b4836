v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=m1}
C {ipin.sym} -400 40 0 0 {name=p2 lab=m0}
C {opin.sym} -400 80 0 0 {name=p3 lab=s1}
C {opin.sym} -400 120 0 0 {name=p4 lab=s1b}
C {opin.sym} -400 160 0 0 {name=p5 lab=s2}
C {opin.sym} -400 200 0 0 {name=p6 lab=s2b}
C {opin.sym} -400 240 0 0 {name=p7 lab=s3}
C {opin.sym} -400 280 0 0 {name=p8 lab=s3b}
C {opin.sym} -400 320 0 0 {name=p9 lab=sz1}
C {opin.sym} -400 360 0 0 {name=p10 lab=sz1b}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MN1_D lab=m1b}
C {lab_pin.sym} 180 0 0 1 {name=l_MN1_G lab=m1}
C {lab_pin.sym} 220 30 0 0 {name=l_MN1_S lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_MN1_B lab=vss}
T {input inverters: W 1/2 um, L 0.15 (static levels, speed irrelevant)} 270 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l_MP1_D lab=m1b}
C {lab_pin.sym} 700 0 0 1 {name=l_MP1_G lab=m1}
C {lab_pin.sym} 740 -30 0 0 {name=l_MP1_S lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l_MP1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_MN0_D lab=m0b}
C {lab_pin.sym} 1220 0 0 1 {name=l_MN0_G lab=m0}
C {lab_pin.sym} 1260 30 0 0 {name=l_MN0_S lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l_MN0_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 0 {name=l_MP0_D lab=m0b}
C {lab_pin.sym} 1740 0 0 1 {name=l_MP0_G lab=m0}
C {lab_pin.sym} 1780 -30 0 0 {name=l_MP0_S lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP0_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MNaa W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l_MNaa_D lab=s1b}
C {lab_pin.sym} 180 260 0 1 {name=l_MNaa_G lab=m1b}
C {lab_pin.sym} 220 290 0 0 {name=l_MNaa_S lab=xa}
C {lab_pin.sym} 220 260 0 0 {name=l_MNaa_B lab=vss}
T {s1b = nand(!m1, m0): series nfet 2x wide} 270 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNab W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l_MNab_D lab=xa}
C {lab_pin.sym} 700 260 0 1 {name=l_MNab_G lab=m0}
C {lab_pin.sym} 740 290 0 0 {name=l_MNab_S lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l_MNab_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=MPaa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l_MPaa_D lab=s1b}
C {lab_pin.sym} 1220 260 0 1 {name=l_MPaa_G lab=m1b}
C {lab_pin.sym} 1260 230 0 0 {name=l_MPaa_S lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l_MPaa_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 260 0 0 {name=MPab W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l_MPab_D lab=s1b}
C {lab_pin.sym} 1740 260 0 1 {name=l_MPab_G lab=m0}
C {lab_pin.sym} 1780 230 0 0 {name=l_MPab_S lab=vdd}
C {lab_pin.sym} 1780 260 0 0 {name=l_MPab_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNa W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l_MNa_D lab=s1}
C {lab_pin.sym} 180 520 0 1 {name=l_MNa_G lab=s1b}
C {lab_pin.sym} 220 550 0 0 {name=l_MNa_S lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l_MNa_B lab=vss}
T {s1 out: 2/4 um, drives the inroute TG gate line} 270 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MPa W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l_MPa_D lab=s1}
C {lab_pin.sym} 700 520 0 1 {name=l_MPa_G lab=s1b}
C {lab_pin.sym} 740 490 0 0 {name=l_MPa_S lab=vdd}
C {lab_pin.sym} 740 520 0 0 {name=l_MPa_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=MNba W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l_MNba_D lab=s3b}
C {lab_pin.sym} 1220 520 0 1 {name=l_MNba_G lab=m1}
C {lab_pin.sym} 1260 550 0 0 {name=l_MNba_S lab=xb}
C {lab_pin.sym} 1260 520 0 0 {name=l_MNba_B lab=vss}
T {s3b = nand(m1, !m0)} 1310 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=MNbb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l_MNbb_D lab=xb}
C {lab_pin.sym} 1740 520 0 1 {name=l_MNbb_G lab=m0b}
C {lab_pin.sym} 1780 550 0 0 {name=l_MNbb_S lab=vss}
C {lab_pin.sym} 1780 520 0 0 {name=l_MNbb_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MPba W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l_MPba_D lab=s3b}
C {lab_pin.sym} 180 780 0 1 {name=l_MPba_G lab=m1}
C {lab_pin.sym} 220 750 0 0 {name=l_MPba_S lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l_MPba_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=MPbb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l_MPbb_D lab=s3b}
C {lab_pin.sym} 700 780 0 1 {name=l_MPbb_G lab=m0b}
C {lab_pin.sym} 740 750 0 0 {name=l_MPbb_S lab=vdd}
C {lab_pin.sym} 740 780 0 0 {name=l_MPbb_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=MNb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l_MNb_D lab=s3}
C {lab_pin.sym} 1220 780 0 1 {name=l_MNb_G lab=s3b}
C {lab_pin.sym} 1260 810 0 0 {name=l_MNb_S lab=vss}
C {lab_pin.sym} 1260 780 0 0 {name=l_MNb_B lab=vss}
T {s3 out} 1310 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 780 0 0 {name=MPb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 810 0 0 {name=l_MPb_D lab=s3}
C {lab_pin.sym} 1740 780 0 1 {name=l_MPb_G lab=s3b}
C {lab_pin.sym} 1780 750 0 0 {name=l_MPb_S lab=vdd}
C {lab_pin.sym} 1780 780 0 0 {name=l_MPb_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNca W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l_MNca_D lab=s2b}
C {lab_pin.sym} 180 1040 0 1 {name=l_MNca_G lab=s1b}
C {lab_pin.sym} 220 1070 0 0 {name=l_MNca_S lab=xc}
C {lab_pin.sym} 220 1040 0 0 {name=l_MNca_B lab=vss}
T {s2b = s1 | s3 = m1 xor m0 = nand(s1b, s3b)} 270 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MNcb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l_MNcb_D lab=xc}
C {lab_pin.sym} 700 1040 0 1 {name=l_MNcb_G lab=s3b}
C {lab_pin.sym} 740 1070 0 0 {name=l_MNcb_S lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l_MNcb_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1040 0 0 {name=MPca W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l_MPca_D lab=s2b}
C {lab_pin.sym} 1220 1040 0 1 {name=l_MPca_G lab=s1b}
C {lab_pin.sym} 1260 1010 0 0 {name=l_MPca_S lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l_MPca_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1040 0 0 {name=MPcb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 0 {name=l_MPcb_D lab=s2b}
C {lab_pin.sym} 1740 1040 0 1 {name=l_MPcb_G lab=s3b}
C {lab_pin.sym} 1780 1010 0 0 {name=l_MPcb_S lab=vdd}
C {lab_pin.sym} 1780 1040 0 0 {name=l_MPcb_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNc W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l_MNc_D lab=s2}
C {lab_pin.sym} 180 1300 0 1 {name=l_MNc_G lab=s2b}
C {lab_pin.sym} 220 1330 0 0 {name=l_MNc_S lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l_MNc_B lab=vss}
T {s2 = m1 xnor m0 (LP, notch)} 270 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MPc W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1330 0 0 {name=l_MPc_D lab=s2}
C {lab_pin.sym} 700 1300 0 1 {name=l_MPc_G lab=s2b}
C {lab_pin.sym} 740 1270 0 0 {name=l_MPc_S lab=vdd}
C {lab_pin.sym} 740 1300 0 0 {name=l_MPc_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MNda W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l_MNda_D lab=sz1}
C {lab_pin.sym} 1220 1300 0 1 {name=l_MNda_G lab=m1}
C {lab_pin.sym} 1260 1330 0 0 {name=l_MNda_S lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l_MNda_B lab=vss}
T {sz1 = nor(m1, m0) (LP): series pfet 2x wide} 1310 1255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1300 0 0 {name=MNdb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 0 {name=l_MNdb_D lab=sz1}
C {lab_pin.sym} 1740 1300 0 1 {name=l_MNdb_G lab=m0}
C {lab_pin.sym} 1780 1330 0 0 {name=l_MNdb_S lab=vss}
C {lab_pin.sym} 1780 1300 0 0 {name=l_MNdb_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=MPda W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l_MPda_D lab=sz1}
C {lab_pin.sym} 180 1560 0 1 {name=l_MPda_G lab=m1}
C {lab_pin.sym} 220 1530 0 0 {name=l_MPda_S lab=xd}
C {lab_pin.sym} 220 1560 0 0 {name=l_MPda_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1560 0 0 {name=MPdb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1590 0 0 {name=l_MPdb_D lab=xd}
C {lab_pin.sym} 700 1560 0 1 {name=l_MPdb_G lab=m0}
C {lab_pin.sym} 740 1530 0 0 {name=l_MPdb_S lab=vdd}
C {lab_pin.sym} 740 1560 0 0 {name=l_MPdb_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1560 0 0 {name=MNd W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 0 {name=l_MNd_D lab=sz1b}
C {lab_pin.sym} 1220 1560 0 1 {name=l_MNd_G lab=sz1}
C {lab_pin.sym} 1260 1590 0 0 {name=l_MNd_S lab=vss}
C {lab_pin.sym} 1260 1560 0 0 {name=l_MNd_B lab=vss}
T {sz1b} 1310 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1560 0 0 {name=MPd W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1590 0 0 {name=l_MPd_D lab=sz1b}
C {lab_pin.sym} 1740 1560 0 1 {name=l_MPd_G lab=sz1}
C {lab_pin.sym} 1780 1530 0 0 {name=l_MPd_S lab=vdd}
C {lab_pin.sym} 1780 1560 0 0 {name=l_MPd_B lab=vdd}
T {Mode decoder, static CMOS: 00 LP, 01 BP, 10 HP, 11 notch.} -400 1860 0 0 0.25 0.25 {}
T {s1 = !m1 & m0, s2 = m1 xnor m0, s3 = m1 & !m0, sz1 = !m1 & !m0, each with its complement.} -400 1890 0 0 0.25 0.25 {}
