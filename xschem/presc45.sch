v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
presc45.sch: TSPC divide-by-4/5 prescaler
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
T {rst holds q2 and pck high. With mc high the prescaler then waits one ck edge
into a divide-by-5 cycle, so the first pck edge comes on the fourth ck edge after rst falls.} 0 -340 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {ipin.sym} 0 40 0 0 {name=p2 lab=mc}
C {ipin.sym} 0 80 0 0 {name=p3 lab=rst}
C {opin.sym} 0 120 0 0 {name=p4 lab=pck}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
T {inputs} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPi1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_MPi1_D lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l_MPi1_G lab=ck}
C {lab_pin.sym} 420 -30 0 1 {name=l_MPi1_S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l_MPi1_B lab=vdd}
T {input inverter kept minimum, it is the ring's load} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNi1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l_MNi1_D lab=ckb}
C {lab_pin.sym} 380 140 0 0 {name=l_MNi1_G lab=ck}
C {lab_pin.sym} 420 170 0 1 {name=l_MNi1_S lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l_MNi1_B lab=vss}
T {input inverter kept minimum, it is the ring's load} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=MPi2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l_MPi2_D lab=clk}
C {lab_pin.sym} 380 280 0 0 {name=l_MPi2_G lab=ckb}
C {lab_pin.sym} 420 250 0 1 {name=l_MPi2_S lab=vdd}
C {lab_pin.sym} 420 280 0 1 {name=l_MPi2_B lab=vdd}
T {clock driver, fan-out 2.5 into 12 clocked gates} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MNi2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l_MNi2_D lab=clk}
C {lab_pin.sym} 380 420 0 0 {name=l_MNi2_G lab=ckb}
C {lab_pin.sym} 420 450 0 1 {name=l_MNi2_S lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l_MNi2_B lab=vss}
T {clock driver, fan-out 2.5 into 12 clocked gates} 540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=MPmc L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l_MPmc_D lab=mcb}
C {lab_pin.sym} 380 560 0 0 {name=l_MPmc_G lab=mc}
C {lab_pin.sym} 420 530 0 1 {name=l_MPmc_S lab=vdd}
C {lab_pin.sym} 420 560 0 1 {name=l_MPmc_B lab=vdd}
T {mc is slow, minimum size} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNmc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l_MNmc_D lab=mcb}
C {lab_pin.sym} 380 700 0 0 {name=l_MNmc_G lab=mc}
C {lab_pin.sym} 420 730 0 1 {name=l_MNmc_S lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l_MNmc_B lab=vss}
T {mc is slow, minimum size} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=MPrs L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l_MPrs_D lab=rstb}
C {lab_pin.sym} 380 840 0 0 {name=l_MPrs_G lab=rst}
C {lab_pin.sym} 420 810 0 1 {name=l_MPrs_S lab=vdd}
C {lab_pin.sym} 420 840 0 1 {name=l_MPrs_B lab=vdd}
T {rst is static, minimum size} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=MNrs L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l_MNrs_D lab=rstb}
C {lab_pin.sym} 380 980 0 0 {name=l_MNrs_G lab=rst}
C {lab_pin.sym} 420 1010 0 1 {name=l_MNrs_S lab=vss}
C {lab_pin.sym} 420 980 0 1 {name=l_MNrs_B lab=vss}
T {rst is static, minimum size} 540 970 0 0 0.2 0.2 {}
T {flop 1} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1f0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_MP1f0_D lab=s10}
C {lab_pin.sym} 1180 0 0 0 {name=l_MP1f0_G lab=q2}
C {lab_pin.sym} 1220 -30 0 1 {name=l_MP1f0_S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_MP1f0_B lab=vdd}
T {series PMOS of NOR front, 3 high so widened} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MP1f1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_MP1f1_D lab=s11}
C {lab_pin.sym} 1180 140 0 0 {name=l_MP1f1_G lab=q3}
C {lab_pin.sym} 1220 110 0 1 {name=l_MP1f1_S lab=s10}
C {lab_pin.sym} 1220 140 0 1 {name=l_MP1f1_B lab=vdd}
T {series PMOS of NOR front, 3 high so widened} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MP1k1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l_MP1k1_D lab=x1}
C {lab_pin.sym} 1180 280 0 0 {name=l_MP1k1_G lab=clk}
C {lab_pin.sym} 1220 250 0 1 {name=l_MP1k1_S lab=s11}
C {lab_pin.sym} 1220 280 0 1 {name=l_MP1k1_B lab=vdd}
T {stage 1 clocked pull-up} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MN1f0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l_MN1f0_D lab=x1}
C {lab_pin.sym} 1180 420 0 0 {name=l_MN1f0_G lab=q2}
C {lab_pin.sym} 1220 450 0 1 {name=l_MN1f0_S lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l_MN1f0_B lab=vss}
T {stage 1 pull-down} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MN1f1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l_MN1f1_D lab=x1}
C {lab_pin.sym} 1180 560 0 0 {name=l_MN1f1_G lab=q3}
C {lab_pin.sym} 1220 590 0 1 {name=l_MN1f1_S lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l_MN1f1_B lab=vss}
T {stage 1 pull-down} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MP1k2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 730 0 1 {name=l_MP1k2_D lab=y1}
C {lab_pin.sym} 1180 700 0 0 {name=l_MP1k2_G lab=clk}
C {lab_pin.sym} 1220 670 0 1 {name=l_MP1k2_S lab=vdd}
C {lab_pin.sym} 1220 700 0 1 {name=l_MP1k2_B lab=vdd}
T {stage 2 precharge} 1340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MN1x L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l_MN1x_D lab=y1}
C {lab_pin.sym} 1180 840 0 0 {name=l_MN1x_G lab=x1}
C {lab_pin.sym} 1220 870 0 1 {name=l_MN1x_S lab=m1}
C {lab_pin.sym} 1220 840 0 1 {name=l_MN1x_B lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 1340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=MN1k2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l_MN1k2_D lab=m1}
C {lab_pin.sym} 1180 980 0 0 {name=l_MN1k2_G lab=clk}
C {lab_pin.sym} 1220 1010 0 1 {name=l_MN1k2_S lab=vss}
C {lab_pin.sym} 1220 980 0 1 {name=l_MN1k2_B lab=vss}
T {stage 2 clocked foot} 1340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MP1y L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 1 {name=l_MP1y_D lab=q1}
C {lab_pin.sym} 1180 1120 0 0 {name=l_MP1y_G lab=y1}
C {lab_pin.sym} 1220 1090 0 1 {name=l_MP1y_S lab=vdd}
C {lab_pin.sym} 1220 1120 0 1 {name=l_MP1y_B lab=vdd}
T {stage 3 pull-up, drives the output} 1340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1260 0 0 {name=MN1k3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l_MN1k3_D lab=q1}
C {lab_pin.sym} 1180 1260 0 0 {name=l_MN1k3_G lab=clk}
C {lab_pin.sym} 1220 1290 0 1 {name=l_MN1k3_S lab=o1}
C {lab_pin.sym} 1220 1260 0 1 {name=l_MN1k3_B lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 1340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN1y L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l_MN1y_D lab=o1}
C {lab_pin.sym} 1180 1400 0 0 {name=l_MN1y_G lab=y1}
C {lab_pin.sym} 1220 1430 0 1 {name=l_MN1y_S lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l_MN1y_B lab=vss}
T {stage 3 pull-down} 1340 1390 0 0 0.2 0.2 {}
T {flop 2} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2f0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_MP2f0_D lab=s20}
C {lab_pin.sym} 1980 0 0 0 {name=l_MP2f0_G lab=rst}
C {lab_pin.sym} 2020 -30 0 1 {name=l_MP2f0_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_MP2f0_B lab=vdd}
T {series PMOS of NOR front, rst holds q2 high} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 140 0 0 {name=MP2f1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l_MP2f1_D lab=s21}
C {lab_pin.sym} 1980 140 0 0 {name=l_MP2f1_G lab=q1}
C {lab_pin.sym} 2020 110 0 1 {name=l_MP2f1_S lab=s20}
C {lab_pin.sym} 2020 140 0 1 {name=l_MP2f1_B lab=vdd}
T {series PMOS of NOR front, rst holds q2 high} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MP2k1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 310 0 1 {name=l_MP2k1_D lab=x2}
C {lab_pin.sym} 1980 280 0 0 {name=l_MP2k1_G lab=clk}
C {lab_pin.sym} 2020 250 0 1 {name=l_MP2k1_S lab=s21}
C {lab_pin.sym} 2020 280 0 1 {name=l_MP2k1_B lab=vdd}
T {stage 1 clocked pull-up} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=MN2f0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l_MN2f0_D lab=x2}
C {lab_pin.sym} 1980 420 0 0 {name=l_MN2f0_G lab=rst}
C {lab_pin.sym} 2020 450 0 1 {name=l_MN2f0_S lab=vss}
C {lab_pin.sym} 2020 420 0 1 {name=l_MN2f0_B lab=vss}
T {stage 1 pull-down} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MN2f1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l_MN2f1_D lab=x2}
C {lab_pin.sym} 1980 560 0 0 {name=l_MN2f1_G lab=q1}
C {lab_pin.sym} 2020 590 0 1 {name=l_MN2f1_S lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l_MN2f1_B lab=vss}
T {stage 1 pull-down} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MP2k2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l_MP2k2_D lab=y2}
C {lab_pin.sym} 1980 700 0 0 {name=l_MP2k2_G lab=clk}
C {lab_pin.sym} 2020 670 0 1 {name=l_MP2k2_S lab=vdd}
C {lab_pin.sym} 2020 700 0 1 {name=l_MP2k2_B lab=vdd}
T {stage 2 precharge} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=MN2x L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l_MN2x_D lab=y2}
C {lab_pin.sym} 1980 840 0 0 {name=l_MN2x_G lab=x2}
C {lab_pin.sym} 2020 870 0 1 {name=l_MN2x_S lab=m2}
C {lab_pin.sym} 2020 840 0 1 {name=l_MN2x_B lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 2140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 980 0 0 {name=MN2k2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 950 0 1 {name=l_MN2k2_D lab=m2}
C {lab_pin.sym} 1980 980 0 0 {name=l_MN2k2_G lab=clk}
C {lab_pin.sym} 2020 1010 0 1 {name=l_MN2k2_S lab=vss}
C {lab_pin.sym} 2020 980 0 1 {name=l_MN2k2_B lab=vss}
T {stage 2 clocked foot} 2140 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1120 0 0 {name=MP2y L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1150 0 1 {name=l_MP2y_D lab=q2b}
C {lab_pin.sym} 1980 1120 0 0 {name=l_MP2y_G lab=y2}
C {lab_pin.sym} 2020 1090 0 1 {name=l_MP2y_S lab=vdd}
C {lab_pin.sym} 2020 1120 0 1 {name=l_MP2y_B lab=vdd}
T {stage 3 pull-up, drives the output} 2140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1260 0 0 {name=MN2k3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l_MN2k3_D lab=q2b}
C {lab_pin.sym} 1980 1260 0 0 {name=l_MN2k3_G lab=clk}
C {lab_pin.sym} 2020 1290 0 1 {name=l_MN2k3_S lab=o2}
C {lab_pin.sym} 2020 1260 0 1 {name=l_MN2k3_B lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 2140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MN2y L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l_MN2y_D lab=o2}
C {lab_pin.sym} 1980 1400 0 0 {name=l_MN2y_G lab=y2}
C {lab_pin.sym} 2020 1430 0 1 {name=l_MN2y_S lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l_MN2y_B lab=vss}
T {stage 3 pull-down} 2140 1390 0 0 0.2 0.2 {}
T {flop 3} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP3f0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l_MP3f0_D lab=s30}
C {lab_pin.sym} 2780 0 0 0 {name=l_MP3f0_G lab=q2b}
C {lab_pin.sym} 2820 -30 0 1 {name=l_MP3f0_S lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l_MP3f0_B lab=vdd}
T {series PMOS of NOR front, q3 = q2 and mc} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 140 0 0 {name=MP3f1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l_MP3f1_D lab=s31}
C {lab_pin.sym} 2780 140 0 0 {name=l_MP3f1_G lab=mcb}
C {lab_pin.sym} 2820 110 0 1 {name=l_MP3f1_S lab=s30}
C {lab_pin.sym} 2820 140 0 1 {name=l_MP3f1_B lab=vdd}
T {series PMOS of NOR front, q3 = q2 and mc} 2940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 280 0 0 {name=MP3k1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 310 0 1 {name=l_MP3k1_D lab=x3}
C {lab_pin.sym} 2780 280 0 0 {name=l_MP3k1_G lab=clk}
C {lab_pin.sym} 2820 250 0 1 {name=l_MP3k1_S lab=s31}
C {lab_pin.sym} 2820 280 0 1 {name=l_MP3k1_B lab=vdd}
T {stage 1 clocked pull-up} 2940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=MN3f0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l_MN3f0_D lab=x3}
C {lab_pin.sym} 2780 420 0 0 {name=l_MN3f0_G lab=q2b}
C {lab_pin.sym} 2820 450 0 1 {name=l_MN3f0_S lab=vss}
C {lab_pin.sym} 2820 420 0 1 {name=l_MN3f0_B lab=vss}
T {stage 1 pull-down} 2940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MN3f1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l_MN3f1_D lab=x3}
C {lab_pin.sym} 2780 560 0 0 {name=l_MN3f1_G lab=mcb}
C {lab_pin.sym} 2820 590 0 1 {name=l_MN3f1_S lab=vss}
C {lab_pin.sym} 2820 560 0 1 {name=l_MN3f1_B lab=vss}
T {stage 1 pull-down} 2940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=MP3k2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l_MP3k2_D lab=y3}
C {lab_pin.sym} 2780 700 0 0 {name=l_MP3k2_G lab=clk}
C {lab_pin.sym} 2820 670 0 1 {name=l_MP3k2_S lab=vdd}
C {lab_pin.sym} 2820 700 0 1 {name=l_MP3k2_B lab=vdd}
T {stage 2 precharge} 2940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MN3x L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l_MN3x_D lab=y3}
C {lab_pin.sym} 2780 840 0 0 {name=l_MN3x_G lab=x3}
C {lab_pin.sym} 2820 870 0 1 {name=l_MN3x_S lab=m3}
C {lab_pin.sym} 2820 840 0 1 {name=l_MN3x_B lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 2940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 980 0 0 {name=MN3k2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l_MN3k2_D lab=m3}
C {lab_pin.sym} 2780 980 0 0 {name=l_MN3k2_G lab=clk}
C {lab_pin.sym} 2820 1010 0 1 {name=l_MN3k2_S lab=vss}
C {lab_pin.sym} 2820 980 0 1 {name=l_MN3k2_B lab=vss}
T {stage 2 clocked foot} 2940 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1120 0 0 {name=MP3y L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1150 0 1 {name=l_MP3y_D lab=q3}
C {lab_pin.sym} 2780 1120 0 0 {name=l_MP3y_G lab=y3}
C {lab_pin.sym} 2820 1090 0 1 {name=l_MP3y_S lab=vdd}
C {lab_pin.sym} 2820 1120 0 1 {name=l_MP3y_B lab=vdd}
T {stage 3 pull-up, drives the output} 2940 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1260 0 0 {name=MN3k3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l_MN3k3_D lab=q3}
C {lab_pin.sym} 2780 1260 0 0 {name=l_MN3k3_G lab=clk}
C {lab_pin.sym} 2820 1290 0 1 {name=l_MN3k3_S lab=o3}
C {lab_pin.sym} 2820 1260 0 1 {name=l_MN3k3_B lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 2940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MN3y L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l_MN3y_D lab=o3}
C {lab_pin.sym} 2780 1400 0 0 {name=l_MN3y_G lab=y3}
C {lab_pin.sym} 2820 1430 0 1 {name=l_MN3y_S lab=vss}
C {lab_pin.sym} 2820 1400 0 1 {name=l_MN3y_B lab=vss}
T {stage 3 pull-down} 2940 1390 0 0 0.2 0.2 {}
T {output} 3600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPq2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l_MPq2_D lab=q2}
C {lab_pin.sym} 3580 0 0 0 {name=l_MPq2_G lab=q2b}
C {lab_pin.sym} 3620 -30 0 1 {name=l_MPq2_S lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l_MPq2_B lab=vdd}
T {internal q2 into flop 1, keeps pck load off the loop} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 140 0 0 {name=MNq2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 110 0 1 {name=l_MNq2_D lab=q2}
C {lab_pin.sym} 3580 140 0 0 {name=l_MNq2_G lab=q2b}
C {lab_pin.sym} 3620 170 0 1 {name=l_MNq2_S lab=vss}
C {lab_pin.sym} 3620 140 0 1 {name=l_MNq2_B lab=vss}
T {internal q2 into flop 1, keeps pck load off the loop} 3740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 280 0 0 {name=MPpka L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 310 0 1 {name=l_MPpka_D lab=pck}
C {lab_pin.sym} 3580 280 0 0 {name=l_MPpka_G lab=q2b}
C {lab_pin.sym} 3620 250 0 1 {name=l_MPpka_S lab=vdd}
C {lab_pin.sym} 3620 280 0 1 {name=l_MPpka_B lab=vdd}
T {drives 7 counter flops and the route} 3740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 420 0 0 {name=MPpkb L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 450 0 1 {name=l_MPpkb_D lab=pck}
C {lab_pin.sym} 3580 420 0 0 {name=l_MPpkb_G lab=rstb}
C {lab_pin.sym} 3620 390 0 1 {name=l_MPpkb_S lab=vdd}
C {lab_pin.sym} 3620 420 0 1 {name=l_MPpkb_B lab=vdd}
T {drives 7 counter flops and the route} 3740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 560 0 0 {name=MNpka L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 530 0 1 {name=l_MNpka_D lab=pck}
C {lab_pin.sym} 3580 560 0 0 {name=l_MNpka_G lab=q2b}
C {lab_pin.sym} 3620 590 0 1 {name=l_MNpka_S lab=npk}
C {lab_pin.sym} 3620 560 0 1 {name=l_MNpka_B lab=vss}
T {drives 7 counter flops and the route} 3740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MNpkb L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l_MNpkb_D lab=npk}
C {lab_pin.sym} 3580 700 0 0 {name=l_MNpkb_G lab=rstb}
C {lab_pin.sym} 3620 730 0 1 {name=l_MNpkb_S lab=vss}
C {lab_pin.sym} 3620 700 0 1 {name=l_MNpkb_B lab=vss}
T {drives 7 counter flops and the route} 3740 690 0 0 0.2 0.2 {}
C {capa.sym} 3600 840 0 0 {name=Cpck m=1 value=5f}
C {lab_pin.sym} 3600 810 1 0 {name=l_Cpck_p lab=pck}
C {lab_pin.sym} 3600 870 3 0 {name=l_Cpck_m lab=vss}
T {pck wire to both counters, short route} 3740 830 0 0 0.2 0.2 {}
