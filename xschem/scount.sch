v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
scount.sch: TSPC swallow counter driving the modulus
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
T {While rst is high the count is forced to 1, so mc is high for the first
prescaler cycle after release, which makes the first fdiv edge exactly N ck edges late.} 0 -340 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=pck}
C {ipin.sym} 0 40 0 0 {name=p2 lab=s[1:0]}
C {ipin.sym} 0 80 0 0 {name=p3 lab=load}
C {ipin.sym} 0 120 0 0 {name=p4 lab=rst}
C {opin.sym} 0 160 0 0 {name=p5 lab=mc}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
T {inputs} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPrs L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_MPrs_D lab=rstb}
C {lab_pin.sym} 380 0 0 0 {name=l_MPrs_G lab=rst}
C {lab_pin.sym} 420 -30 0 1 {name=l_MPrs_S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l_MPrs_B lab=vdd}
T {rst is static, minimum size} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MNrs L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l_MNrs_D lab=rstb}
C {lab_pin.sym} 380 140 0 0 {name=l_MNrs_G lab=rst}
C {lab_pin.sym} 420 170 0 1 {name=l_MNrs_S lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l_MNrs_B lab=vss}
T {rst is static, minimum size} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=MPlb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l_MPlb_D lab=loadb}
C {lab_pin.sym} 380 280 0 0 {name=l_MPlb_G lab=load}
C {lab_pin.sym} 420 250 0 1 {name=l_MPlb_S lab=vdd}
C {lab_pin.sym} 420 280 0 1 {name=l_MPlb_B lab=vdd}
T {complement for the reload gates} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MNlb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l_MNlb_D lab=loadb}
C {lab_pin.sym} 380 420 0 0 {name=l_MNlb_G lab=load}
C {lab_pin.sym} 420 450 0 1 {name=l_MNlb_S lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l_MNlb_B lab=vss}
T {complement for the reload gates} 540 410 0 0 0.2 0.2 {}
T {flop c0} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPc0f0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_MPc0f0_D lab=sc00}
C {lab_pin.sym} 1180 0 0 0 {name=l_MPc0f0_G lab=d0}
C {lab_pin.sym} 1220 -30 0 1 {name=l_MPc0f0_S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_MPc0f0_B lab=vdd}
T {stage 1, 275 MHz needs little} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MPc0k1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_MPc0k1_D lab=xc0}
C {lab_pin.sym} 1180 140 0 0 {name=l_MPc0k1_G lab=pck}
C {lab_pin.sym} 1220 110 0 1 {name=l_MPc0k1_S lab=sc00}
C {lab_pin.sym} 1220 140 0 1 {name=l_MPc0k1_B lab=vdd}
T {stage 1 clocked pull-up} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MNc0f0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l_MNc0f0_D lab=xc0}
C {lab_pin.sym} 1180 280 0 0 {name=l_MNc0f0_G lab=d0}
C {lab_pin.sym} 1220 310 0 1 {name=l_MNc0f0_S lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l_MNc0f0_B lab=vss}
T {stage 1 pull-down} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MPc0k2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l_MPc0k2_D lab=yc0}
C {lab_pin.sym} 1180 420 0 0 {name=l_MPc0k2_G lab=pck}
C {lab_pin.sym} 1220 390 0 1 {name=l_MPc0k2_S lab=vdd}
C {lab_pin.sym} 1220 420 0 1 {name=l_MPc0k2_B lab=vdd}
T {stage 2 precharge} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MNc0x L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l_MNc0x_D lab=yc0}
C {lab_pin.sym} 1180 560 0 0 {name=l_MNc0x_G lab=xc0}
C {lab_pin.sym} 1220 590 0 1 {name=l_MNc0x_S lab=mc0}
C {lab_pin.sym} 1220 560 0 1 {name=l_MNc0x_B lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNc0k2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l_MNc0k2_D lab=mc0}
C {lab_pin.sym} 1180 700 0 0 {name=l_MNc0k2_G lab=pck}
C {lab_pin.sym} 1220 730 0 1 {name=l_MNc0k2_S lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l_MNc0k2_B lab=vss}
T {stage 2 clocked foot} 1340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=MPc0y L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_MPc0y_D lab=c0}
C {lab_pin.sym} 1180 840 0 0 {name=l_MPc0y_G lab=yc0}
C {lab_pin.sym} 1220 810 0 1 {name=l_MPc0y_S lab=vdd}
C {lab_pin.sym} 1220 840 0 1 {name=l_MPc0y_B lab=vdd}
T {stage 3 pull-up, drives the output} 1340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=MNc0k3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l_MNc0k3_D lab=c0}
C {lab_pin.sym} 1180 980 0 0 {name=l_MNc0k3_G lab=pck}
C {lab_pin.sym} 1220 1010 0 1 {name=l_MNc0k3_S lab=oc0}
C {lab_pin.sym} 1220 980 0 1 {name=l_MNc0k3_B lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 1340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MNc0y L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l_MNc0y_D lab=oc0}
C {lab_pin.sym} 1180 1120 0 0 {name=l_MNc0y_G lab=yc0}
C {lab_pin.sym} 1220 1150 0 1 {name=l_MNc0y_S lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l_MNc0y_B lab=vss}
T {stage 3 pull-down} 1340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1260 0 0 {name=MNc0r L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l_MNc0r_D lab=yc0}
C {lab_pin.sym} 1180 1260 0 0 {name=l_MNc0r_G lab=rst}
C {lab_pin.sym} 1220 1290 0 1 {name=l_MNc0r_S lab=vss}
C {lab_pin.sym} 1220 1260 0 1 {name=l_MNc0r_B lab=vss}
T {reset to 1, clk is held high so no fight} 1340 1250 0 0 0.2 0.2 {}
T {flop c1} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPc1f0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_MPc1f0_D lab=sc10}
C {lab_pin.sym} 1980 0 0 0 {name=l_MPc1f0_G lab=d1}
C {lab_pin.sym} 2020 -30 0 1 {name=l_MPc1f0_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_MPc1f0_B lab=vdd}
T {stage 1, 275 MHz needs little} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 140 0 0 {name=MPc1k1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l_MPc1k1_D lab=xc1}
C {lab_pin.sym} 1980 140 0 0 {name=l_MPc1k1_G lab=pck}
C {lab_pin.sym} 2020 110 0 1 {name=l_MPc1k1_S lab=sc10}
C {lab_pin.sym} 2020 140 0 1 {name=l_MPc1k1_B lab=vdd}
T {stage 1 clocked pull-up} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=MNc1f0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l_MNc1f0_D lab=xc1}
C {lab_pin.sym} 1980 280 0 0 {name=l_MNc1f0_G lab=d1}
C {lab_pin.sym} 2020 310 0 1 {name=l_MNc1f0_S lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=l_MNc1f0_B lab=vss}
T {stage 1 pull-down} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 420 0 0 {name=MPc1k2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l_MPc1k2_D lab=yc1}
C {lab_pin.sym} 1980 420 0 0 {name=l_MPc1k2_G lab=pck}
C {lab_pin.sym} 2020 390 0 1 {name=l_MPc1k2_S lab=vdd}
C {lab_pin.sym} 2020 420 0 1 {name=l_MPc1k2_B lab=vdd}
T {stage 2 precharge} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MNc1x L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l_MNc1x_D lab=yc1}
C {lab_pin.sym} 1980 560 0 0 {name=l_MNc1x_G lab=xc1}
C {lab_pin.sym} 2020 590 0 1 {name=l_MNc1x_S lab=mc1}
C {lab_pin.sym} 2020 560 0 1 {name=l_MNc1x_B lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MNc1k2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l_MNc1k2_D lab=mc1}
C {lab_pin.sym} 1980 700 0 0 {name=l_MNc1k2_G lab=pck}
C {lab_pin.sym} 2020 730 0 1 {name=l_MNc1k2_S lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l_MNc1k2_B lab=vss}
T {stage 2 clocked foot} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 840 0 0 {name=MPc1y L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l_MPc1y_D lab=c1}
C {lab_pin.sym} 1980 840 0 0 {name=l_MPc1y_G lab=yc1}
C {lab_pin.sym} 2020 810 0 1 {name=l_MPc1y_S lab=vdd}
C {lab_pin.sym} 2020 840 0 1 {name=l_MPc1y_B lab=vdd}
T {stage 3 pull-up, drives the output} 2140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 980 0 0 {name=MNc1k3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 950 0 1 {name=l_MNc1k3_D lab=c1}
C {lab_pin.sym} 1980 980 0 0 {name=l_MNc1k3_G lab=pck}
C {lab_pin.sym} 2020 1010 0 1 {name=l_MNc1k3_S lab=oc1}
C {lab_pin.sym} 2020 980 0 1 {name=l_MNc1k3_B lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 2140 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MNc1y L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l_MNc1y_D lab=oc1}
C {lab_pin.sym} 1980 1120 0 0 {name=l_MNc1y_G lab=yc1}
C {lab_pin.sym} 2020 1150 0 1 {name=l_MNc1y_S lab=vss}
C {lab_pin.sym} 2020 1120 0 1 {name=l_MNc1y_B lab=vss}
T {stage 3 pull-down} 2140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1260 0 0 {name=MNc1r L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l_MNc1r_D lab=xc1}
C {lab_pin.sym} 1980 1260 0 0 {name=l_MNc1r_G lab=rst}
C {lab_pin.sym} 2020 1290 0 1 {name=l_MNc1r_S lab=vss}
C {lab_pin.sym} 2020 1260 0 1 {name=l_MNc1r_B lab=vss}
T {reset to 0, clears X while clk is held high} 2140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPc1r L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l_MPc1r_D lab=yc1}
C {lab_pin.sym} 1980 1400 0 0 {name=l_MPc1r_G lab=rstb}
C {lab_pin.sym} 2020 1370 0 1 {name=l_MPc1r_S lab=vdd}
C {lab_pin.sym} 2020 1400 0 1 {name=l_MPc1r_B lab=vdd}
T {reset to 0, holds Y high} 2140 1390 0 0 0.2 0.2 {}
T {bit complements} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPc0b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l_MPc0b_D lab=c0b}
C {lab_pin.sym} 2780 0 0 0 {name=l_MPc0b_G lab=c0}
C {lab_pin.sym} 2820 -30 0 1 {name=l_MPc0b_S lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l_MPc0b_B lab=vdd}
T {bit complement} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=MNc0b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l_MNc0b_D lab=c0b}
C {lab_pin.sym} 2780 140 0 0 {name=l_MNc0b_G lab=c0}
C {lab_pin.sym} 2820 170 0 1 {name=l_MNc0b_S lab=vss}
C {lab_pin.sym} 2820 140 0 1 {name=l_MNc0b_B lab=vss}
T {bit complement} 2940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 280 0 0 {name=MPc1b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 310 0 1 {name=l_MPc1b_D lab=c1b}
C {lab_pin.sym} 2780 280 0 0 {name=l_MPc1b_G lab=c1}
C {lab_pin.sym} 2820 250 0 1 {name=l_MPc1b_S lab=vdd}
C {lab_pin.sym} 2820 280 0 1 {name=l_MPc1b_B lab=vdd}
T {bit complement} 2940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=MNc1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l_MNc1b_D lab=c1b}
C {lab_pin.sym} 2780 420 0 0 {name=l_MNc1b_G lab=c1}
C {lab_pin.sym} 2820 450 0 1 {name=l_MNc1b_S lab=vss}
C {lab_pin.sym} 2820 420 0 1 {name=l_MNc1b_B lab=vss}
T {bit complement} 2940 410 0 0 0.2 0.2 {}
T {count and modulus} 3600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPm1a L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l_MPm1a_D lab=nm1p}
C {lab_pin.sym} 3580 0 0 0 {name=l_MPm1a_G lab=load}
C {lab_pin.sym} 3620 -30 0 1 {name=l_MPm1a_S lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l_MPm1a_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 140 0 0 {name=MPm1b L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l_MPm1b_D lab=nm1p}
C {lab_pin.sym} 3580 140 0 0 {name=l_MPm1b_G lab=s[1]}
C {lab_pin.sym} 3620 110 0 1 {name=l_MPm1b_S lab=vdd}
C {lab_pin.sym} 3620 140 0 1 {name=l_MPm1b_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 280 0 0 {name=MPm1c L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 310 0 1 {name=l_MPm1c_D lab=d1}
C {lab_pin.sym} 3580 280 0 0 {name=l_MPm1c_G lab=loadb}
C {lab_pin.sym} 3620 250 0 1 {name=l_MPm1c_S lab=nm1p}
C {lab_pin.sym} 3620 280 0 1 {name=l_MPm1c_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 420 0 0 {name=MPm1d L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 450 0 1 {name=l_MPm1d_D lab=d1}
C {lab_pin.sym} 3580 420 0 0 {name=l_MPm1d_G lab=c1}
C {lab_pin.sym} 3620 390 0 1 {name=l_MPm1d_S lab=nm1p}
C {lab_pin.sym} 3620 420 0 1 {name=l_MPm1d_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 560 0 0 {name=MPm1e L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 590 0 1 {name=l_MPm1e_D lab=d1}
C {lab_pin.sym} 3580 560 0 0 {name=l_MPm1e_G lab=c0}
C {lab_pin.sym} 3620 530 0 1 {name=l_MPm1e_S lab=nm1p}
C {lab_pin.sym} 3620 560 0 1 {name=l_MPm1e_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MNm1a L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l_MNm1a_D lab=d1}
C {lab_pin.sym} 3580 700 0 0 {name=l_MNm1a_G lab=load}
C {lab_pin.sym} 3620 730 0 1 {name=l_MNm1a_S lab=nm11}
C {lab_pin.sym} 3620 700 0 1 {name=l_MNm1a_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=MNm1b L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 810 0 1 {name=l_MNm1b_D lab=nm11}
C {lab_pin.sym} 3580 840 0 0 {name=l_MNm1b_G lab=s[1]}
C {lab_pin.sym} 3620 870 0 1 {name=l_MNm1b_S lab=vss}
C {lab_pin.sym} 3620 840 0 1 {name=l_MNm1b_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 980 0 0 {name=MNm1c L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 950 0 1 {name=l_MNm1c_D lab=d1}
C {lab_pin.sym} 3580 980 0 0 {name=l_MNm1c_G lab=loadb}
C {lab_pin.sym} 3620 1010 0 1 {name=l_MNm1c_S lab=nm12}
C {lab_pin.sym} 3620 980 0 1 {name=l_MNm1c_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1120 0 0 {name=MNm1d L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1090 0 1 {name=l_MNm1d_D lab=nm12}
C {lab_pin.sym} 3580 1120 0 0 {name=l_MNm1d_G lab=c1}
C {lab_pin.sym} 3620 1150 0 1 {name=l_MNm1d_S lab=nm13}
C {lab_pin.sym} 3620 1120 0 1 {name=l_MNm1d_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1260 0 0 {name=MNm1e L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 1 {name=l_MNm1e_D lab=nm13}
C {lab_pin.sym} 3580 1260 0 0 {name=l_MNm1e_G lab=c0}
C {lab_pin.sym} 3620 1290 0 1 {name=l_MNm1e_S lab=vss}
C {lab_pin.sym} 3620 1260 0 1 {name=l_MNm1e_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1400 0 0 {name=MPm0a L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1430 0 1 {name=l_MPm0a_D lab=nm0p}
C {lab_pin.sym} 3580 1400 0 0 {name=l_MPm0a_G lab=load}
C {lab_pin.sym} 3620 1370 0 1 {name=l_MPm0a_S lab=vdd}
C {lab_pin.sym} 3620 1400 0 1 {name=l_MPm0a_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1540 0 0 {name=MPm0b L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=l_MPm0b_D lab=nm0p}
C {lab_pin.sym} 3580 1540 0 0 {name=l_MPm0b_G lab=s[0]}
C {lab_pin.sym} 3620 1510 0 1 {name=l_MPm0b_S lab=vdd}
C {lab_pin.sym} 3620 1540 0 1 {name=l_MPm0b_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 3740 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MPm0c L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 30 0 1 {name=l_MPm0c_D lab=d0}
C {lab_pin.sym} 4380 0 0 0 {name=l_MPm0c_G lab=loadb}
C {lab_pin.sym} 4420 -30 0 1 {name=l_MPm0c_S lab=nm0p}
C {lab_pin.sym} 4420 0 0 1 {name=l_MPm0c_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 140 0 0 {name=MPm0d L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 170 0 1 {name=l_MPm0d_D lab=d0}
C {lab_pin.sym} 4380 140 0 0 {name=l_MPm0d_G lab=c1}
C {lab_pin.sym} 4420 110 0 1 {name=l_MPm0d_S lab=nm0p}
C {lab_pin.sym} 4420 140 0 1 {name=l_MPm0d_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 280 0 0 {name=MPm0e L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 310 0 1 {name=l_MPm0e_D lab=d0}
C {lab_pin.sym} 4380 280 0 0 {name=l_MPm0e_G lab=c0b}
C {lab_pin.sym} 4420 250 0 1 {name=l_MPm0e_S lab=nm0p}
C {lab_pin.sym} 4420 280 0 1 {name=l_MPm0e_B lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 420 0 0 {name=MNm0a L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 390 0 1 {name=l_MNm0a_D lab=d0}
C {lab_pin.sym} 4380 420 0 0 {name=l_MNm0a_G lab=load}
C {lab_pin.sym} 4420 450 0 1 {name=l_MNm0a_S lab=nm01}
C {lab_pin.sym} 4420 420 0 1 {name=l_MNm0a_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 560 0 0 {name=MNm0b L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 530 0 1 {name=l_MNm0b_D lab=nm01}
C {lab_pin.sym} 4380 560 0 0 {name=l_MNm0b_G lab=s[0]}
C {lab_pin.sym} 4420 590 0 1 {name=l_MNm0b_S lab=vss}
C {lab_pin.sym} 4420 560 0 1 {name=l_MNm0b_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=MNm0c L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 670 0 1 {name=l_MNm0c_D lab=d0}
C {lab_pin.sym} 4380 700 0 0 {name=l_MNm0c_G lab=loadb}
C {lab_pin.sym} 4420 730 0 1 {name=l_MNm0c_S lab=nm02}
C {lab_pin.sym} 4420 700 0 1 {name=l_MNm0c_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 840 0 0 {name=MNm0d L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 810 0 1 {name=l_MNm0d_D lab=nm02}
C {lab_pin.sym} 4380 840 0 0 {name=l_MNm0d_G lab=c1}
C {lab_pin.sym} 4420 870 0 1 {name=l_MNm0d_S lab=nm03}
C {lab_pin.sym} 4420 840 0 1 {name=l_MNm0d_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 980 0 0 {name=MNm0e L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 950 0 1 {name=l_MNm0e_D lab=nm03}
C {lab_pin.sym} 4380 980 0 0 {name=l_MNm0e_G lab=c0b}
C {lab_pin.sym} 4420 1010 0 1 {name=l_MNm0e_S lab=vss}
C {lab_pin.sym} 4420 980 0 1 {name=l_MNm0e_B lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 4540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1120 0 0 {name=MPmca L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1150 0 1 {name=l_MPmca_D lab=mc}
C {lab_pin.sym} 4380 1120 0 0 {name=l_MPmca_G lab=c1b}
C {lab_pin.sym} 4420 1090 0 1 {name=l_MPmca_S lab=vdd}
C {lab_pin.sym} 4420 1120 0 1 {name=l_MPmca_B lab=vdd}
T {mc = count not 0, drives the prescaler route} 4540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1260 0 0 {name=MPmcb L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1290 0 1 {name=l_MPmcb_D lab=mc}
C {lab_pin.sym} 4380 1260 0 0 {name=l_MPmcb_G lab=c0b}
C {lab_pin.sym} 4420 1230 0 1 {name=l_MPmcb_S lab=vdd}
C {lab_pin.sym} 4420 1260 0 1 {name=l_MPmcb_B lab=vdd}
T {mc = count not 0, drives the prescaler route} 4540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1400 0 0 {name=MNmca L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1370 0 1 {name=l_MNmca_D lab=mc}
C {lab_pin.sym} 4380 1400 0 0 {name=l_MNmca_G lab=c1b}
C {lab_pin.sym} 4420 1430 0 1 {name=l_MNmca_S lab=nmc}
C {lab_pin.sym} 4420 1400 0 1 {name=l_MNmca_B lab=vss}
T {mc = count not 0, drives the prescaler route} 4540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1540 0 0 {name=MNmcb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1510 0 1 {name=l_MNmcb_D lab=nmc}
C {lab_pin.sym} 4380 1540 0 0 {name=l_MNmcb_G lab=c0b}
C {lab_pin.sym} 4420 1570 0 1 {name=l_MNmcb_S lab=vss}
C {lab_pin.sym} 4420 1540 0 1 {name=l_MNmcb_B lab=vss}
T {mc = count not 0, drives the prescaler route} 4540 1530 0 0 0.2 0.2 {}
C {capa.sym} 5200 0 0 0 {name=Cmc m=1 value=5f}
C {lab_pin.sym} 5200 -30 1 0 {name=l_Cmc_p lab=mc}
C {lab_pin.sym} 5200 30 3 0 {name=l_Cmc_m lab=vss}
T {mc wire to the prescaler, short route} 5340 -10 0 0 0.2 0.2 {}
