v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vco.sch: starved three-stage ring with MIM bands
Written by xschem/draw/vco.py. Edit the table there and rerun.
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vctl}
C {ipin.sym} 0 40 0 0 {name=p2 lab=band[4:0]}
C {ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {ipin.sym} 0 120 0 0 {name=p4 lab=ibias}
C {opin.sym} 0 160 0 0 {name=p5 lab=ck}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
T {Enable, bias and control gate} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_M1_D lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l_M1_G lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l_M1_B lab=vdd}
T {en inverter, static} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l_M2_D lab=enb}
C {lab_pin.sym} 380 140 0 0 {name=l_M2_G lab=en}
C {lab_pin.sym} 420 170 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l_M2_B lab=vss}
T {en inverter, static} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l_M3_D lab=ibias}
C {lab_pin.sym} 380 280 0 0 {name=l_M3_G lab=en}
C {lab_pin.sym} 420 310 0 1 {name=l_M3_S lab=nb}
C {lab_pin.sym} 420 280 0 1 {name=l_M3_B lab=vss}
T {ibias pass gate, a lone nmos starves the bias cell of headroom} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l_M9_D lab=nb}
C {lab_pin.sym} 380 420 0 0 {name=l_M9_G lab=enb}
C {lab_pin.sym} 420 390 0 1 {name=l_M9_S lab=ibias}
C {lab_pin.sym} 420 420 0 1 {name=l_M9_B lab=vdd}
T {ibias pass gate, keeps the drop small at ss and cold} 540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M4 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l_M4_D lab=nb}
C {lab_pin.sym} 380 560 0 0 {name=l_M4_G lab=nb}
C {lab_pin.sym} 420 590 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l_M4_B lab=vss}
T {ibias diode, L=0.4 sets nb near 0.9 V} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l_M5_D lab=nb}
C {lab_pin.sym} 380 700 0 0 {name=l_M5_G lab=enb}
C {lab_pin.sym} 420 730 0 1 {name=l_M5_S lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l_M5_B lab=vss}
T {holds nb low in standby} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 840 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 810 1 0 {name=l_C1_c0 lab=nb}
C {lab_pin.sym} 400 870 3 0 {name=l_C1_c1 lab=vss}
T {about 0.2 pF, keeps stage kickback off nb} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l_M6_D lab=vctl}
C {lab_pin.sym} 380 980 0 0 {name=l_M6_G lab=en}
C {lab_pin.sym} 420 1010 0 1 {name=l_M6_S lab=vg}
C {lab_pin.sym} 420 980 0 1 {name=l_M6_B lab=vss}
T {control pass gate, carries no dc} 540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l_M7_D lab=vctl}
C {lab_pin.sym} 380 1120 0 0 {name=l_M7_G lab=enb}
C {lab_pin.sym} 420 1090 0 1 {name=l_M7_S lab=vg}
C {lab_pin.sym} 420 1120 0 1 {name=l_M7_B lab=vdd}
T {control pass gate, carries no dc} 540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l_M8_D lab=vg}
C {lab_pin.sym} 380 1260 0 0 {name=l_M8_G lab=enb}
C {lab_pin.sym} 420 1290 0 1 {name=l_M8_S lab=vss}
C {lab_pin.sym} 420 1260 0 1 {name=l_M8_B lab=vss}
T {turns the vctl tails off in standby} 540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 1 0 {name=l_C2_c0 lab=vg}
C {lab_pin.sym} 400 1430 3 0 {name=l_C2_c1 lab=vss}
T {filters tail kickback before it reaches vctl} 540 1390 0 0 0.2 0.2 {}
T {Ring stages} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M10 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_M10_D lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l_M10_G lab=n3}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_M10_B lab=vdd}
T {pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M11 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l_M11_D lab=n1}
C {lab_pin.sym} 1180 140 0 0 {name=l_M11_G lab=n3}
C {lab_pin.sym} 1220 170 0 1 {name=l_M11_S lab=s1}
C {lab_pin.sym} 1220 140 0 1 {name=l_M11_B lab=vss}
T {pull-down, L=0.3 for flicker noise} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=M12 L=0.3 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l_M12_D lab=s1}
C {lab_pin.sym} 1180 280 0 0 {name=l_M12_G lab=vg}
C {lab_pin.sym} 1220 310 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l_M12_B lab=vss}
T {vctl tail, W sets Kvco, about 360 MHz/V at tt} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M13 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l_M13_D lab=s1}
C {lab_pin.sym} 1180 420 0 0 {name=l_M13_G lab=nb}
C {lab_pin.sym} 1220 450 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l_M13_B lab=vss}
T {ibias tail, W/L about 19 times the diode, a bias-set part of the floor} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=C21 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 530 1 0 {name=l_C21_c0 lab=n1}
C {lab_pin.sym} 1200 590 3 0 {name=l_C21_c1 lab=vss}
T {fixed load, narrows the band span to the corner spread} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M14 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l_M14_D lab=s1}
C {lab_pin.sym} 1180 700 0 0 {name=l_M14_G lab=en}
C {lab_pin.sym} 1220 730 0 1 {name=l_M14_S lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l_M14_B lab=vss}
T {en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners} 1340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=M15 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_M15_D lab=n2}
C {lab_pin.sym} 1180 840 0 0 {name=l_M15_G lab=n1}
C {lab_pin.sym} 1220 810 0 1 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 1220 840 0 1 {name=l_M15_B lab=vdd}
T {pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise} 1340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=M16 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l_M16_D lab=n2}
C {lab_pin.sym} 1180 980 0 0 {name=l_M16_G lab=n1}
C {lab_pin.sym} 1220 1010 0 1 {name=l_M16_S lab=s2}
C {lab_pin.sym} 1220 980 0 1 {name=l_M16_B lab=vss}
T {pull-down, L=0.3 for flicker noise} 1340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=M17 L=0.3 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l_M17_D lab=s2}
C {lab_pin.sym} 1180 1120 0 0 {name=l_M17_G lab=vg}
C {lab_pin.sym} 1220 1150 0 1 {name=l_M17_S lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l_M17_B lab=vss}
T {vctl tail, W sets Kvco, about 360 MHz/V at tt} 1340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1260 0 0 {name=M18 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l_M18_D lab=s2}
C {lab_pin.sym} 1180 1260 0 0 {name=l_M18_G lab=nb}
C {lab_pin.sym} 1220 1290 0 1 {name=l_M18_S lab=vss}
C {lab_pin.sym} 1220 1260 0 1 {name=l_M18_B lab=vss}
T {ibias tail, W/L about 19 times the diode, a bias-set part of the floor} 1340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C22 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 1 0 {name=l_C22_c0 lab=n2}
C {lab_pin.sym} 1200 1430 3 0 {name=l_C22_c1 lab=vss}
T {fixed load, narrows the band span to the corner spread} 1340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=M19 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l_M19_D lab=s2}
C {lab_pin.sym} 1180 1540 0 0 {name=l_M19_G lab=en}
C {lab_pin.sym} 1220 1570 0 1 {name=l_M19_S lab=vss}
C {lab_pin.sym} 1220 1540 0 1 {name=l_M19_B lab=vss}
T {en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners} 1340 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M20 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_M20_D lab=n3}
C {lab_pin.sym} 1980 0 0 0 {name=l_M20_G lab=n2}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M20_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_M20_B lab=vdd}
T {pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=M21 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l_M21_D lab=n3}
C {lab_pin.sym} 1980 140 0 0 {name=l_M21_G lab=n2}
C {lab_pin.sym} 2020 170 0 1 {name=l_M21_S lab=s3}
C {lab_pin.sym} 2020 140 0 1 {name=l_M21_B lab=vss}
T {pull-down, L=0.3 for flicker noise} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 280 0 0 {name=M22 L=0.3 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l_M22_D lab=s3}
C {lab_pin.sym} 1980 280 0 0 {name=l_M22_G lab=vg}
C {lab_pin.sym} 2020 310 0 1 {name=l_M22_S lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=l_M22_B lab=vss}
T {vctl tail, W sets Kvco, about 360 MHz/V at tt} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=M23 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l_M23_D lab=s3}
C {lab_pin.sym} 1980 420 0 0 {name=l_M23_G lab=nb}
C {lab_pin.sym} 2020 450 0 1 {name=l_M23_S lab=vss}
C {lab_pin.sym} 2020 420 0 1 {name=l_M23_B lab=vss}
T {ibias tail, W/L about 19 times the diode, a bias-set part of the floor} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 560 0 0 {name=C23 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 530 1 0 {name=l_C23_c0 lab=n3}
C {lab_pin.sym} 2000 590 3 0 {name=l_C23_c1 lab=vss}
T {fixed load, narrows the band span to the corner spread} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M24 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l_M24_D lab=s3}
C {lab_pin.sym} 1980 700 0 0 {name=l_M24_G lab=en}
C {lab_pin.sym} 2020 730 0 1 {name=l_M24_S lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l_M24_B lab=vss}
T {en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners} 2140 690 0 0 0.2 0.2 {}
T {Standby state} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l_M25_D lab=n1}
C {lab_pin.sym} 2780 0 0 0 {name=l_M25_G lab=enb}
C {lab_pin.sym} 2820 30 0 1 {name=l_M25_S lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l_M25_B lab=vss}
T {holds n1 low in standby} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 140 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l_M26_D lab=n3}
C {lab_pin.sym} 2780 140 0 0 {name=l_M26_G lab=en}
C {lab_pin.sym} 2820 110 0 1 {name=l_M26_S lab=vdd}
C {lab_pin.sym} 2820 140 0 1 {name=l_M26_B lab=vdd}
T {holds n3 high in standby, so ck stays high} 2940 130 0 0 0.2 0.2 {}
T {Band decode, a set bit removes its capacitors} 3600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l_M27_D lab=bandb0}
C {lab_pin.sym} 3580 0 0 0 {name=l_M27_G lab=band[0]}
C {lab_pin.sym} 3620 -30 0 1 {name=l_M27_S lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l_M27_B lab=vdd}
T {static decode} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 140 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 110 0 1 {name=l_M28_D lab=bandb0}
C {lab_pin.sym} 3580 140 0 0 {name=l_M28_G lab=band[0]}
C {lab_pin.sym} 3620 170 0 1 {name=l_M28_S lab=vss}
C {lab_pin.sym} 3620 140 0 1 {name=l_M28_B lab=vss}
T {static decode} 3740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 280 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 310 0 1 {name=l_M29_D lab=bandb1}
C {lab_pin.sym} 3580 280 0 0 {name=l_M29_G lab=band[1]}
C {lab_pin.sym} 3620 250 0 1 {name=l_M29_S lab=vdd}
C {lab_pin.sym} 3620 280 0 1 {name=l_M29_B lab=vdd}
T {static decode} 3740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l_M30_D lab=bandb1}
C {lab_pin.sym} 3580 420 0 0 {name=l_M30_G lab=band[1]}
C {lab_pin.sym} 3620 450 0 1 {name=l_M30_S lab=vss}
C {lab_pin.sym} 3620 420 0 1 {name=l_M30_B lab=vss}
T {static decode} 3740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 560 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 590 0 1 {name=l_M31_D lab=bandb2}
C {lab_pin.sym} 3580 560 0 0 {name=l_M31_G lab=band[2]}
C {lab_pin.sym} 3620 530 0 1 {name=l_M31_S lab=vdd}
C {lab_pin.sym} 3620 560 0 1 {name=l_M31_B lab=vdd}
T {static decode} 3740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l_M32_D lab=bandb2}
C {lab_pin.sym} 3580 700 0 0 {name=l_M32_G lab=band[2]}
C {lab_pin.sym} 3620 730 0 1 {name=l_M32_S lab=vss}
C {lab_pin.sym} 3620 700 0 1 {name=l_M32_B lab=vss}
T {static decode} 3740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 840 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l_M33_D lab=bandb3}
C {lab_pin.sym} 3580 840 0 0 {name=l_M33_G lab=band[3]}
C {lab_pin.sym} 3620 810 0 1 {name=l_M33_S lab=vdd}
C {lab_pin.sym} 3620 840 0 1 {name=l_M33_B lab=vdd}
T {static decode} 3740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 980 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 950 0 1 {name=l_M34_D lab=bandb3}
C {lab_pin.sym} 3580 980 0 0 {name=l_M34_G lab=band[3]}
C {lab_pin.sym} 3620 1010 0 1 {name=l_M34_S lab=vss}
C {lab_pin.sym} 3620 980 0 1 {name=l_M34_B lab=vss}
T {static decode} 3740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1120 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1150 0 1 {name=l_M35_D lab=bandb4}
C {lab_pin.sym} 3580 1120 0 0 {name=l_M35_G lab=band[4]}
C {lab_pin.sym} 3620 1090 0 1 {name=l_M35_S lab=vdd}
C {lab_pin.sym} 3620 1120 0 1 {name=l_M35_B lab=vdd}
T {static decode} 3740 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1260 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 1 {name=l_M36_D lab=bandb4}
C {lab_pin.sym} 3580 1260 0 0 {name=l_M36_G lab=band[4]}
C {lab_pin.sym} 3620 1290 0 1 {name=l_M36_S lab=vss}
C {lab_pin.sym} 3620 1260 0 1 {name=l_M36_B lab=vss}
T {static decode} 3740 1250 0 0 0.2 0.2 {}
T {Capacitor banks, unit 1.35 x 1.35 um (4.5 fF)} 4400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 0 0 0 {name=C3 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 1 0 {name=l_C3_c0 lab=n1}
C {lab_pin.sym} 4400 30 3 0 {name=l_C3_c1 lab=cap1_0}
T {1 unit, binary weight of band[0]} 4540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 140 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 110 0 1 {name=l_M37_D lab=cap1_0}
C {lab_pin.sym} 4380 140 0 0 {name=l_M37_G lab=bandb0}
C {lab_pin.sym} 4420 170 0 1 {name=l_M37_S lab=vss}
C {lab_pin.sym} 4420 140 0 1 {name=l_M37_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 4540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 280 0 0 {name=C4 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 4400 250 1 0 {name=l_C4_c0 lab=n1}
C {lab_pin.sym} 4400 310 3 0 {name=l_C4_c1 lab=cap1_1}
T {2 units, binary weight of band[1]} 4540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 420 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 390 0 1 {name=l_M38_D lab=cap1_1}
C {lab_pin.sym} 4380 420 0 0 {name=l_M38_G lab=bandb1}
C {lab_pin.sym} 4420 450 0 1 {name=l_M38_S lab=vss}
C {lab_pin.sym} 4420 420 0 1 {name=l_M38_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 4540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 560 0 0 {name=C5 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 4400 530 1 0 {name=l_C5_c0 lab=n1}
C {lab_pin.sym} 4400 590 3 0 {name=l_C5_c1 lab=cap1_2}
T {4 units, binary weight of band[2]} 4540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 670 0 1 {name=l_M39_D lab=cap1_2}
C {lab_pin.sym} 4380 700 0 0 {name=l_M39_G lab=bandb2}
C {lab_pin.sym} 4420 730 0 1 {name=l_M39_S lab=vss}
C {lab_pin.sym} 4420 700 0 1 {name=l_M39_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 4540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 840 0 0 {name=C6 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 4400 810 1 0 {name=l_C6_c0 lab=n1}
C {lab_pin.sym} 4400 870 3 0 {name=l_C6_c1 lab=cap1_3}
T {8 units, binary weight of band[3]} 4540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 980 0 0 {name=M40 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 950 0 1 {name=l_M40_D lab=cap1_3}
C {lab_pin.sym} 4380 980 0 0 {name=l_M40_G lab=bandb3}
C {lab_pin.sym} 4420 1010 0 1 {name=l_M40_S lab=vss}
C {lab_pin.sym} 4420 980 0 1 {name=l_M40_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 4540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1120 0 0 {name=C7 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X}
C {lab_pin.sym} 4400 1090 1 0 {name=l_C7_c0 lab=n1}
C {lab_pin.sym} 4400 1150 3 0 {name=l_C7_c1 lab=cap1_4}
T {16 units, binary weight of band[4]} 4540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1260 0 0 {name=M41 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1230 0 1 {name=l_M41_D lab=cap1_4}
C {lab_pin.sym} 4380 1260 0 0 {name=l_M41_G lab=bandb4}
C {lab_pin.sym} 4420 1290 0 1 {name=l_M41_S lab=vss}
C {lab_pin.sym} 4420 1260 0 1 {name=l_M41_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 4540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1400 0 0 {name=C8 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 1370 1 0 {name=l_C8_c0 lab=n2}
C {lab_pin.sym} 4400 1430 3 0 {name=l_C8_c1 lab=cap2_0}
T {1 unit, binary weight of band[0]} 4540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1540 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1510 0 1 {name=l_M42_D lab=cap2_0}
C {lab_pin.sym} 4380 1540 0 0 {name=l_M42_G lab=bandb0}
C {lab_pin.sym} 4420 1570 0 1 {name=l_M42_S lab=vss}
C {lab_pin.sym} 4420 1540 0 1 {name=l_M42_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 4540 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 0 0 0 {name=C9 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 5200 -30 1 0 {name=l_C9_c0 lab=n2}
C {lab_pin.sym} 5200 30 3 0 {name=l_C9_c1 lab=cap2_1}
T {2 units, binary weight of band[1]} 5340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 140 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 110 0 1 {name=l_M43_D lab=cap2_1}
C {lab_pin.sym} 5180 140 0 0 {name=l_M43_G lab=bandb1}
C {lab_pin.sym} 5220 170 0 1 {name=l_M43_S lab=vss}
C {lab_pin.sym} 5220 140 0 1 {name=l_M43_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 5340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 280 0 0 {name=C10 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 5200 250 1 0 {name=l_C10_c0 lab=n2}
C {lab_pin.sym} 5200 310 3 0 {name=l_C10_c1 lab=cap2_2}
T {4 units, binary weight of band[2]} 5340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 420 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 390 0 1 {name=l_M44_D lab=cap2_2}
C {lab_pin.sym} 5180 420 0 0 {name=l_M44_G lab=bandb2}
C {lab_pin.sym} 5220 450 0 1 {name=l_M44_S lab=vss}
C {lab_pin.sym} 5220 420 0 1 {name=l_M44_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 5340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 560 0 0 {name=C11 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 5200 530 1 0 {name=l_C11_c0 lab=n2}
C {lab_pin.sym} 5200 590 3 0 {name=l_C11_c1 lab=cap2_3}
T {8 units, binary weight of band[3]} 5340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 700 0 0 {name=M45 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 670 0 1 {name=l_M45_D lab=cap2_3}
C {lab_pin.sym} 5180 700 0 0 {name=l_M45_G lab=bandb3}
C {lab_pin.sym} 5220 730 0 1 {name=l_M45_S lab=vss}
C {lab_pin.sym} 5220 700 0 1 {name=l_M45_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 5340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 840 0 0 {name=C12 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X}
C {lab_pin.sym} 5200 810 1 0 {name=l_C12_c0 lab=n2}
C {lab_pin.sym} 5200 870 3 0 {name=l_C12_c1 lab=cap2_4}
T {16 units, binary weight of band[4]} 5340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 980 0 0 {name=M46 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 950 0 1 {name=l_M46_D lab=cap2_4}
C {lab_pin.sym} 5180 980 0 0 {name=l_M46_G lab=bandb4}
C {lab_pin.sym} 5220 1010 0 1 {name=l_M46_S lab=vss}
C {lab_pin.sym} 5220 980 0 1 {name=l_M46_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 5340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1120 0 0 {name=C13 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 1090 1 0 {name=l_C13_c0 lab=n3}
C {lab_pin.sym} 5200 1150 3 0 {name=l_C13_c1 lab=cap3_0}
T {1 unit, binary weight of band[0]} 5340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1260 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1230 0 1 {name=l_M47_D lab=cap3_0}
C {lab_pin.sym} 5180 1260 0 0 {name=l_M47_G lab=bandb0}
C {lab_pin.sym} 5220 1290 0 1 {name=l_M47_S lab=vss}
C {lab_pin.sym} 5220 1260 0 1 {name=l_M47_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 5340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1400 0 0 {name=C14 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 5200 1370 1 0 {name=l_C14_c0 lab=n3}
C {lab_pin.sym} 5200 1430 3 0 {name=l_C14_c1 lab=cap3_1}
T {2 units, binary weight of band[1]} 5340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1540 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1510 0 1 {name=l_M48_D lab=cap3_1}
C {lab_pin.sym} 5180 1540 0 0 {name=l_M48_G lab=bandb1}
C {lab_pin.sym} 5220 1570 0 1 {name=l_M48_S lab=vss}
C {lab_pin.sym} 5220 1540 0 1 {name=l_M48_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 5340 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 0 0 0 {name=C15 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 6000 -30 1 0 {name=l_C15_c0 lab=n3}
C {lab_pin.sym} 6000 30 3 0 {name=l_C15_c1 lab=cap3_2}
T {4 units, binary weight of band[2]} 6140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 140 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 110 0 1 {name=l_M49_D lab=cap3_2}
C {lab_pin.sym} 5980 140 0 0 {name=l_M49_G lab=bandb2}
C {lab_pin.sym} 6020 170 0 1 {name=l_M49_S lab=vss}
C {lab_pin.sym} 6020 140 0 1 {name=l_M49_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 6140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 280 0 0 {name=C16 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 6000 250 1 0 {name=l_C16_c0 lab=n3}
C {lab_pin.sym} 6000 310 3 0 {name=l_C16_c1 lab=cap3_3}
T {8 units, binary weight of band[3]} 6140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 420 0 0 {name=M50 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 390 0 1 {name=l_M50_D lab=cap3_3}
C {lab_pin.sym} 5980 420 0 0 {name=l_M50_G lab=bandb3}
C {lab_pin.sym} 6020 450 0 1 {name=l_M50_S lab=vss}
C {lab_pin.sym} 6020 420 0 1 {name=l_M50_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 6140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 560 0 0 {name=C17 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X}
C {lab_pin.sym} 6000 530 1 0 {name=l_C17_c0 lab=n3}
C {lab_pin.sym} 6000 590 3 0 {name=l_C17_c1 lab=cap3_4}
T {16 units, binary weight of band[4]} 6140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 700 0 0 {name=M51 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 670 0 1 {name=l_M51_D lab=cap3_4}
C {lab_pin.sym} 5980 700 0 0 {name=l_M51_G lab=bandb4}
C {lab_pin.sym} 6020 730 0 1 {name=l_M51_S lab=vss}
C {lab_pin.sym} 6020 700 0 1 {name=l_M51_B lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 6140 690 0 0 0.2 0.2 {}
T {Restoring inverters, equal load on every stage} 6800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 0 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 30 0 1 {name=l_M52_D lab=spare1}
C {lab_pin.sym} 6780 0 0 0 {name=l_M52_G lab=n1}
C {lab_pin.sym} 6820 -30 0 1 {name=l_M52_S lab=vdd}
C {lab_pin.sym} 6820 0 0 1 {name=l_M52_B lab=vdd}
T {dummy load, matches the n3 tap} 6940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 140 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 110 0 1 {name=l_M53_D lab=spare1}
C {lab_pin.sym} 6780 140 0 0 {name=l_M53_G lab=n1}
C {lab_pin.sym} 6820 170 0 1 {name=l_M53_S lab=vss}
C {lab_pin.sym} 6820 140 0 1 {name=l_M53_B lab=vss}
T {dummy load, matches the n3 tap} 6940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 280 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 310 0 1 {name=l_M54_D lab=spare2}
C {lab_pin.sym} 6780 280 0 0 {name=l_M54_G lab=n2}
C {lab_pin.sym} 6820 250 0 1 {name=l_M54_S lab=vdd}
C {lab_pin.sym} 6820 280 0 1 {name=l_M54_B lab=vdd}
T {dummy load, matches the n3 tap} 6940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 420 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 390 0 1 {name=l_M55_D lab=spare2}
C {lab_pin.sym} 6780 420 0 0 {name=l_M55_G lab=n2}
C {lab_pin.sym} 6820 450 0 1 {name=l_M55_S lab=vss}
C {lab_pin.sym} 6820 420 0 1 {name=l_M55_B lab=vss}
T {dummy load, matches the n3 tap} 6940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 560 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 590 0 1 {name=l_M56_D lab=ckb}
C {lab_pin.sym} 6780 560 0 0 {name=l_M56_G lab=n3}
C {lab_pin.sym} 6820 530 0 1 {name=l_M56_S lab=vdd}
C {lab_pin.sym} 6820 560 0 1 {name=l_M56_B lab=vdd}
T {taps n3 lightly} 6940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 700 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 670 0 1 {name=l_M57_D lab=ckb}
C {lab_pin.sym} 6780 700 0 0 {name=l_M57_G lab=n3}
C {lab_pin.sym} 6820 730 0 1 {name=l_M57_S lab=vss}
C {lab_pin.sym} 6820 700 0 1 {name=l_M57_B lab=vss}
T {taps n3 lightly} 6940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 840 0 0 {name=M58 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 870 0 1 {name=l_M58_D lab=ck}
C {lab_pin.sym} 6780 840 0 0 {name=l_M58_G lab=ckb}
C {lab_pin.sym} 6820 810 0 1 {name=l_M58_S lab=vdd}
C {lab_pin.sym} 6820 840 0 1 {name=l_M58_B lab=vdd}
T {drives outbuf and presc45} 6940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 980 0 0 {name=M59 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6820 950 0 1 {name=l_M59_D lab=ck}
C {lab_pin.sym} 6780 980 0 0 {name=l_M59_G lab=ckb}
C {lab_pin.sym} 6820 1010 0 1 {name=l_M59_S lab=vss}
C {lab_pin.sym} 6820 980 0 1 {name=l_M59_B lab=vss}
T {drives outbuf and presc45} 6940 970 0 0 0.2 0.2 {}
C {capa.sym} 6800 1120 0 0 {name=C30 m=1 value=5f}
C {lab_pin.sym} 6800 1090 1 0 {name=l_C30_p lab=ck}
C {lab_pin.sym} 6800 1150 3 0 {name=l_C30_m lab=vss}
T {ck route to outbuf and presc45, about 5 fF} 6940 1110 0 0 0.2 0.2 {}
