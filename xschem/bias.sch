v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch: beta-multiplier bias with start-up
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {opin.sym} 0 40 0 0 {name=p2 lab=ibias_cp}
C {opin.sym} 0 80 0 0 {name=p3 lab=ibias_vco}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {core} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M1_D lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l_M1_G lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=l_M1_S lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l_M1_B lab=vss}
T {core diode, L = 2 for low lambda} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l_M2_D lab=vbp}
C {lab_pin.sym} 380 140 0 0 {name=l_M2_G lab=vbn}
C {lab_pin.sym} 420 170 0 1 {name=l_M2_S lab=nr}
C {lab_pin.sym} 420 140 0 1 {name=l_M2_B lab=vss}
T {K = 4 units of M1} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 280 0 0 {name=R1 L=35.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 250 1 0 {name=l_R1_P lab=nr}
C {lab_pin.sym} 400 310 3 0 {name=l_R1_M lab=vss}
C {lab_pin.sym} 380 280 0 0 {name=l_R1_B lab=vss}
T {L set for 10.0 uA out at tt} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 420 0 0 {name=M3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l_M3_D lab=vbp}
C {lab_pin.sym} 380 420 0 0 {name=l_M3_G lab=vbp}
C {lab_pin.sym} 420 390 0 1 {name=l_M3_S lab=vdd}
C {lab_pin.sym} 420 420 0 1 {name=l_M3_B lab=vdd}
T {lvt diode, VSG 0.75 V at tt leaves headroom at 1.71 V} 540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 560 0 0 {name=M4 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l_M4_D lab=n4}
C {lab_pin.sym} 380 560 0 0 {name=l_M4_G lab=vbp}
C {lab_pin.sym} 420 530 0 1 {name=l_M4_S lab=vdd}
C {lab_pin.sym} 420 560 0 1 {name=l_M4_B lab=vdd}
T {mirror into M1, same as M3} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=M5 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l_M5_D lab=vbn}
C {lab_pin.sym} 380 700 0 0 {name=l_M5_G lab=vbc}
C {lab_pin.sym} 420 670 0 1 {name=l_M5_S lab=n4}
C {lab_pin.sym} 420 700 0 1 {name=l_M5_B lab=vdd}
T {cascode, holds M4 at the VSD of the outputs} 540 690 0 0 0.2 0.2 {}
T {cascode bias} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M6_D lab=vbc}
C {lab_pin.sym} 1180 0 0 0 {name=l_M6_G lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l_M6_B lab=vss}
T {copy of M1} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 140 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_M7_D lab=vbc}
C {lab_pin.sym} 1180 140 0 0 {name=l_M7_G lab=vbc}
C {lab_pin.sym} 1220 110 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 1220 140 0 1 {name=l_M7_B lab=vdd}
T {W/L 1/8 of M3, mirrors get 0.26 to 0.57 V of VSD} 1340 130 0 0 0.2 0.2 {}
T {outputs} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M8 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_M8_D lab=ncp}
C {lab_pin.sym} 1980 0 0 0 {name=l_M8_G lab=vbp}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M8_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_M8_B lab=vdd}
T {ibias_cp mirror, 1:1 with M4} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 140 0 0 {name=M9 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l_M9_D lab=ibias_cp}
C {lab_pin.sym} 1980 140 0 0 {name=l_M9_G lab=vbc}
C {lab_pin.sym} 2020 110 0 1 {name=l_M9_S lab=ncp}
C {lab_pin.sym} 2020 140 0 1 {name=l_M9_B lab=vdd}
T {cascode, wide for a low Vdsat} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 280 0 0 {name=M10 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 310 0 1 {name=l_M10_D lab=nvco}
C {lab_pin.sym} 1980 280 0 0 {name=l_M10_G lab=vbp}
C {lab_pin.sym} 2020 250 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 2020 280 0 1 {name=l_M10_B lab=vdd}
T {ibias_vco mirror, 1:1 with M4} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 420 0 0 {name=M11 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l_M11_D lab=ibias_vco}
C {lab_pin.sym} 1980 420 0 0 {name=l_M11_G lab=vbc}
C {lab_pin.sym} 2020 390 0 1 {name=l_M11_S lab=nvco}
C {lab_pin.sym} 2020 420 0 1 {name=l_M11_B lab=vdd}
T {cascode, wide for a low Vdsat} 2140 410 0 0 0.2 0.2 {}
C {capa.sym} 2000 560 0 0 {name=C1 m=1 value=8f}
C {lab_pin.sym} 2000 530 1 0 {name=l_C1_p lab=ibias_cp}
C {lab_pin.sym} 2000 590 3 0 {name=l_C1_m lab=vss}
T {route to the pump, about 150 um} 2140 550 0 0 0.2 0.2 {}
C {capa.sym} 2000 700 0 0 {name=C2 m=1 value=8f}
C {lab_pin.sym} 2000 670 1 0 {name=l_C2_p lab=ibias_vco}
C {lab_pin.sym} 2000 730 3 0 {name=l_C2_m lab=vss}
T {route to the ring, about 150 um} 2140 690 0 0 0.2 0.2 {}
T {enable} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l_M12_D lab=en_b}
C {lab_pin.sym} 2780 0 0 0 {name=l_M12_G lab=en}
C {lab_pin.sym} 2820 -30 0 1 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l_M12_B lab=vdd}
T {minimum inverter} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l_M13_D lab=en_b}
C {lab_pin.sym} 2780 140 0 0 {name=l_M13_G lab=en}
C {lab_pin.sym} 2820 170 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 2820 140 0 1 {name=l_M13_B lab=vss}
T {minimum inverter} 2940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 280 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 310 0 1 {name=l_M14_D lab=vbp}
C {lab_pin.sym} 2780 280 0 0 {name=l_M14_G lab=en}
C {lab_pin.sym} 2820 250 0 1 {name=l_M14_S lab=vdd}
C {lab_pin.sym} 2820 280 0 1 {name=l_M14_B lab=vdd}
T {off: holds vbp at vdd} 2940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l_M15_D lab=vbn}
C {lab_pin.sym} 2780 420 0 0 {name=l_M15_G lab=en_b}
C {lab_pin.sym} 2820 450 0 1 {name=l_M15_S lab=vss}
C {lab_pin.sym} 2820 420 0 1 {name=l_M15_B lab=vss}
T {off: holds vbn at vss} 2940 410 0 0 0.2 0.2 {}
T {start-up} 3600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M16 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l_M16_D lab=kick}
C {lab_pin.sym} 3580 0 0 0 {name=l_M16_G lab=en_b}
C {lab_pin.sym} 3620 -30 0 1 {name=l_M16_S lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l_M16_B lab=vdd}
T {weak pull-up, 1 to 2 uA} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 140 0 0 {name=M17 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 110 0 1 {name=l_M17_D lab=kick}
C {lab_pin.sym} 3580 140 0 0 {name=l_M17_G lab=vbn}
C {lab_pin.sym} 3620 170 0 1 {name=l_M17_S lab=vss}
C {lab_pin.sym} 3620 140 0 1 {name=l_M17_B lab=vss}
T {copy of M1, sinks 6 to 17 uA once running} 3740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 280 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 250 0 1 {name=l_M18_D lab=kick}
C {lab_pin.sym} 3580 280 0 0 {name=l_M18_G lab=en_b}
C {lab_pin.sym} 3620 310 0 1 {name=l_M18_S lab=vss}
C {lab_pin.sym} 3620 280 0 1 {name=l_M18_B lab=vss}
T {off: holds kick low} 3740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l_M19_D lab=vbp}
C {lab_pin.sym} 3580 420 0 0 {name=l_M19_G lab=kick}
C {lab_pin.sym} 3620 450 0 1 {name=l_M19_S lab=vss}
C {lab_pin.sym} 3620 420 0 1 {name=l_M19_B lab=vss}
T {pulls vbp down until the core runs} 3740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 560 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 530 0 1 {name=l_M20_D lab=vbc}
C {lab_pin.sym} 3580 560 0 0 {name=l_M20_G lab=kick}
C {lab_pin.sym} 3620 590 0 1 {name=l_M20_S lab=vss}
C {lab_pin.sym} 3620 560 0 1 {name=l_M20_B lab=vss}
T {opens the cascodes at start} 3740 550 0 0 0.2 0.2 {}
