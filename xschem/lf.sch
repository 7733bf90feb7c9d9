v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
lf.sch: loop filter with boost and preset
Written by xschem/draw/lf.py. Edit the table there and rerun.
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
T {Released, the open ladder floats to vdd, so M22 and M23 see Vgs = -vctl
and leak only junction current into vctl and C1.} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctl}
C {ipin.sym} 0 40 0 0 {name=p2 lab=preset[1:0]}
C {ipin.sym} 0 80 0 0 {name=p3 lab=boost}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {filter} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R1 L=31.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 1 0 {name=l_R1_P lab=vctl}
C {lab_pin.sym} 400 30 3 0 {name=l_R1_M lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l_R1_B lab=vss}
T {R/2, one 7.5 kohm unit, same unit as the pump Rref} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 140 0 0 {name=R2 L=31.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 110 1 0 {name=l_R2_P lab=mid}
C {lab_pin.sym} 400 170 3 0 {name=l_R2_M lab=top}
C {lab_pin.sym} 380 140 0 0 {name=l_R2_B lab=vss}
T {R/2, shorted while boost is high} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 280 0 0 {name=C1 model=cap_mim_m3_1 W=44.6 L=44.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 400 250 1 0 {name=l_C1_c0 lab=top}
C {lab_pin.sym} 400 310 3 0 {name=l_C1_c1 lab=vss}
T {C1 = 24 pF, six 4 pF units, bottom plate to vss} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 420 0 0 {name=C2 model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 390 1 0 {name=l_C2_c0 lab=vctl}
C {lab_pin.sym} 400 450 3 0 {name=l_C2_c1 lab=vss}
T {0.68 pF, with about 0.12 pF of pump, ring and wire gives 0.8 pF} 540 410 0 0 0.2 0.2 {}
C {capa.sym} 400 560 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 400 530 1 0 {name=l_C3_p lab=vctl}
C {lab_pin.sym} 400 590 3 0 {name=l_C3_m lab=vss}
T {route to pump and ring, about 200 um} 540 550 0 0 0.2 0.2 {}
T {boost switch} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_M1_D lab=mid}
C {lab_pin.sym} 1180 0 0 0 {name=l_M1_G lab=boost}
C {lab_pin.sym} 1220 30 0 1 {name=l_M1_S lab=top}
C {lab_pin.sym} 1220 0 0 1 {name=l_M1_B lab=vss}
T {lvt, with M2 about 3% of R/2 at 1.71 V, ss, cold} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 140 0 0 {name=M2 L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_M2_D lab=top}
C {lab_pin.sym} 1180 140 0 0 {name=l_M2_G lab=boost_b}
C {lab_pin.sym} 1220 110 0 1 {name=l_M2_S lab=mid}
C {lab_pin.sym} 1220 140 0 1 {name=l_M2_B lab=vdd}
T {lvt, minimum L of the lvt PMOS} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l_M3_D lab=boost_b}
C {lab_pin.sym} 1180 280 0 0 {name=l_M3_G lab=boost}
C {lab_pin.sym} 1220 250 0 1 {name=l_M3_S lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l_M3_B lab=vdd}
T {minimum inverter} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l_M4_D lab=boost_b}
C {lab_pin.sym} 1180 420 0 0 {name=l_M4_G lab=boost}
C {lab_pin.sym} 1220 450 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l_M4_B lab=vss}
T {minimum inverter} 1340 410 0 0 0.2 0.2 {}
T {preset decode} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_M5_D lab=p0_b}
C {lab_pin.sym} 1980 0 0 0 {name=l_M5_G lab=preset[0]}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_M5_B lab=vdd}
T {minimum inverter} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l_M6_D lab=p0_b}
C {lab_pin.sym} 1980 140 0 0 {name=l_M6_G lab=preset[0]}
C {lab_pin.sym} 2020 170 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l_M6_B lab=vss}
T {minimum inverter} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 310 0 1 {name=l_M7_D lab=p1_b}
C {lab_pin.sym} 1980 280 0 0 {name=l_M7_G lab=preset[1]}
C {lab_pin.sym} 2020 250 0 1 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 2020 280 0 1 {name=l_M7_B lab=vdd}
T {minimum inverter} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l_M8_D lab=p1_b}
C {lab_pin.sym} 1980 420 0 0 {name=l_M8_G lab=preset[1]}
C {lab_pin.sym} 2020 450 0 1 {name=l_M8_S lab=vss}
C {lab_pin.sym} 2020 420 0 1 {name=l_M8_B lab=vss}
T {minimum inverter} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 560 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l_M9_D lab=on}
C {lab_pin.sym} 1980 560 0 0 {name=l_M9_G lab=p0_b}
C {lab_pin.sym} 2020 530 0 1 {name=l_M9_S lab=vdd}
C {lab_pin.sym} 2020 560 0 1 {name=l_M9_B lab=vdd}
T {NAND2, on = preset[1] or preset[0]} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l_M10_D lab=on}
C {lab_pin.sym} 1980 700 0 0 {name=l_M10_G lab=p1_b}
C {lab_pin.sym} 2020 670 0 1 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 2020 700 0 1 {name=l_M10_B lab=vdd}
T {NAND2 pull-up} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l_M11_D lab=on}
C {lab_pin.sym} 1980 840 0 0 {name=l_M11_G lab=p0_b}
C {lab_pin.sym} 2020 870 0 1 {name=l_M11_S lab=nand}
C {lab_pin.sym} 2020 840 0 1 {name=l_M11_B lab=vss}
T {NAND2, series pair doubled} 2140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 980 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 950 0 1 {name=l_M12_D lab=nand}
C {lab_pin.sym} 1980 980 0 0 {name=l_M12_G lab=p1_b}
C {lab_pin.sym} 2020 1010 0 1 {name=l_M12_S lab=vss}
C {lab_pin.sym} 2020 980 0 1 {name=l_M12_B lab=vss}
T {NAND2, series pair doubled} 2140 970 0 0 0.2 0.2 {}
T {ladder} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M13 L=0.15 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l_M13_D lab=lb}
C {lab_pin.sym} 2780 0 0 0 {name=l_M13_G lab=on}
C {lab_pin.sym} 2820 30 0 1 {name=l_M13_S lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l_M13_B lab=vss}
T {ladder gate, 25 ohm against 20 kohm} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 140 0 0 {name=R3 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 110 1 0 {name=l_R3_P lab=l1}
C {lab_pin.sym} 2800 170 3 0 {name=l_R3_M lab=lb}
C {lab_pin.sym} 2780 140 0 0 {name=l_R3_B lab=vss}
T {ladder unit, 1 kohm, 20 equal units set the taps} 2940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 280 0 0 {name=R4 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 250 1 0 {name=l_R4_P lab=l2}
C {lab_pin.sym} 2800 310 3 0 {name=l_R4_M lab=l1}
C {lab_pin.sym} 2780 280 0 0 {name=l_R4_B lab=vss}
T {ladder unit, 1 kohm} 2940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 420 0 0 {name=R5 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 390 1 0 {name=l_R5_P lab=l3}
C {lab_pin.sym} 2800 450 3 0 {name=l_R5_M lab=l2}
C {lab_pin.sym} 2780 420 0 0 {name=l_R5_B lab=vss}
T {ladder unit, 1 kohm} 2940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 560 0 0 {name=R6 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 530 1 0 {name=l_R6_P lab=l4}
C {lab_pin.sym} 2800 590 3 0 {name=l_R6_M lab=l3}
C {lab_pin.sym} 2780 560 0 0 {name=l_R6_B lab=vss}
T {ladder unit, 1 kohm} 2940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 700 0 0 {name=R7 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 670 1 0 {name=l_R7_P lab=l5}
C {lab_pin.sym} 2800 730 3 0 {name=l_R7_M lab=l4}
C {lab_pin.sym} 2780 700 0 0 {name=l_R7_B lab=vss}
T {ladder unit, 1 kohm} 2940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 840 0 0 {name=R8 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 810 1 0 {name=l_R8_P lab=l6}
C {lab_pin.sym} 2800 870 3 0 {name=l_R8_M lab=l5}
C {lab_pin.sym} 2780 840 0 0 {name=l_R8_B lab=vss}
T {ladder unit, 1 kohm} 2940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 980 0 0 {name=R9 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 950 1 0 {name=l_R9_P lab=l7}
C {lab_pin.sym} 2800 1010 3 0 {name=l_R9_M lab=l6}
C {lab_pin.sym} 2780 980 0 0 {name=l_R9_B lab=vss}
T {ladder unit, 1 kohm} 2940 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 1120 0 0 {name=R10 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1090 1 0 {name=l_R10_P lab=l8}
C {lab_pin.sym} 2800 1150 3 0 {name=l_R10_M lab=l7}
C {lab_pin.sym} 2780 1120 0 0 {name=l_R10_B lab=vss}
T {ladder unit, 1 kohm} 2940 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 1260 0 0 {name=R11 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1230 1 0 {name=l_R11_P lab=t45}
C {lab_pin.sym} 2800 1290 3 0 {name=l_R11_M lab=l8}
C {lab_pin.sym} 2780 1260 0 0 {name=l_R11_B lab=vss}
T {ladder unit, 1 kohm} 2940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 1400 0 0 {name=R12 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1370 1 0 {name=l_R12_P lab=t50}
C {lab_pin.sym} 2800 1430 3 0 {name=l_R12_M lab=t45}
C {lab_pin.sym} 2780 1400 0 0 {name=l_R12_B lab=vss}
T {ladder unit, 1 kohm} 2940 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 1540 0 0 {name=R13 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1510 1 0 {name=l_R13_P lab=t55}
C {lab_pin.sym} 2800 1570 3 0 {name=l_R13_M lab=t50}
C {lab_pin.sym} 2780 1540 0 0 {name=l_R13_B lab=vss}
T {ladder unit, 1 kohm} 2940 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 0 0 0 {name=R14 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 1 0 {name=l_R14_P lab=l12}
C {lab_pin.sym} 3600 30 3 0 {name=l_R14_M lab=t55}
C {lab_pin.sym} 3580 0 0 0 {name=l_R14_B lab=vss}
T {ladder unit, 1 kohm} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 140 0 0 {name=R15 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 110 1 0 {name=l_R15_P lab=l13}
C {lab_pin.sym} 3600 170 3 0 {name=l_R15_M lab=l12}
C {lab_pin.sym} 3580 140 0 0 {name=l_R15_B lab=vss}
T {ladder unit, 1 kohm} 3740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 280 0 0 {name=R16 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 250 1 0 {name=l_R16_P lab=l14}
C {lab_pin.sym} 3600 310 3 0 {name=l_R16_M lab=l13}
C {lab_pin.sym} 3580 280 0 0 {name=l_R16_B lab=vss}
T {ladder unit, 1 kohm} 3740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 420 0 0 {name=R17 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 390 1 0 {name=l_R17_P lab=l15}
C {lab_pin.sym} 3600 450 3 0 {name=l_R17_M lab=l14}
C {lab_pin.sym} 3580 420 0 0 {name=l_R17_B lab=vss}
T {ladder unit, 1 kohm} 3740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 560 0 0 {name=R18 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 530 1 0 {name=l_R18_P lab=l16}
C {lab_pin.sym} 3600 590 3 0 {name=l_R18_M lab=l15}
C {lab_pin.sym} 3580 560 0 0 {name=l_R18_B lab=vss}
T {ladder unit, 1 kohm} 3740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 700 0 0 {name=R19 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 670 1 0 {name=l_R19_P lab=l17}
C {lab_pin.sym} 3600 730 3 0 {name=l_R19_M lab=l16}
C {lab_pin.sym} 3580 700 0 0 {name=l_R19_B lab=vss}
T {ladder unit, 1 kohm} 3740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 840 0 0 {name=R20 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 810 1 0 {name=l_R20_P lab=l18}
C {lab_pin.sym} 3600 870 3 0 {name=l_R20_M lab=l17}
C {lab_pin.sym} 3580 840 0 0 {name=l_R20_B lab=vss}
T {ladder unit, 1 kohm} 3740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 980 0 0 {name=R21 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 950 1 0 {name=l_R21_P lab=l19}
C {lab_pin.sym} 3600 1010 3 0 {name=l_R21_M lab=l18}
C {lab_pin.sym} 3580 980 0 0 {name=l_R21_B lab=vss}
T {ladder unit, 1 kohm} 3740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3600 1120 0 0 {name=R22 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 1090 1 0 {name=l_R22_P lab=vdd}
C {lab_pin.sym} 3600 1150 3 0 {name=l_R22_M lab=l19}
C {lab_pin.sym} 3580 1120 0 0 {name=l_R22_B lab=vss}
T {ladder unit, 1 kohm} 3740 1110 0 0 0.2 0.2 {}
T {tap select} 4400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l_M14_D lab=t55}
C {lab_pin.sym} 4380 0 0 0 {name=l_M14_G lab=preset[1]}
C {lab_pin.sym} 4420 30 0 1 {name=l_M14_S lab=n45}
C {lab_pin.sym} 4420 0 0 1 {name=l_M14_B lab=vss}
T {preset 11, 0.55 VDD, lvt for mid-rail} 4540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 140 0 0 {name=M15 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 170 0 1 {name=l_M15_D lab=n45}
C {lab_pin.sym} 4380 140 0 0 {name=l_M15_G lab=p1_b}
C {lab_pin.sym} 4420 110 0 1 {name=l_M15_S lab=t55}
C {lab_pin.sym} 4420 140 0 1 {name=l_M15_B lab=vdd}
T {lvt, minimum L of the lvt PMOS} 4540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 280 0 0 {name=M16 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 250 0 1 {name=l_M16_D lab=t45}
C {lab_pin.sym} 4380 280 0 0 {name=l_M16_G lab=p1_b}
C {lab_pin.sym} 4420 310 0 1 {name=l_M16_S lab=n45}
C {lab_pin.sym} 4420 280 0 1 {name=l_M16_B lab=vss}
T {preset 01, 0.45 VDD, lvt for mid-rail} 4540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 420 0 0 {name=M17 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 450 0 1 {name=l_M17_D lab=n45}
C {lab_pin.sym} 4380 420 0 0 {name=l_M17_G lab=preset[1]}
C {lab_pin.sym} 4420 390 0 1 {name=l_M17_S lab=t45}
C {lab_pin.sym} 4420 420 0 1 {name=l_M17_B lab=vdd}
T {lvt, minimum L of the lvt PMOS} 4540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 560 0 0 {name=M18 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 530 0 1 {name=l_M18_D lab=n45}
C {lab_pin.sym} 4380 560 0 0 {name=l_M18_G lab=preset[0]}
C {lab_pin.sym} 4420 590 0 1 {name=l_M18_S lab=sel}
C {lab_pin.sym} 4420 560 0 1 {name=l_M18_B lab=vss}
T {preset x1, lvt for mid-rail} 4540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 700 0 0 {name=M19 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 730 0 1 {name=l_M19_D lab=sel}
C {lab_pin.sym} 4380 700 0 0 {name=l_M19_G lab=p0_b}
C {lab_pin.sym} 4420 670 0 1 {name=l_M19_S lab=n45}
C {lab_pin.sym} 4420 700 0 1 {name=l_M19_B lab=vdd}
T {lvt, minimum L of the lvt PMOS} 4540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 840 0 0 {name=M20 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 810 0 1 {name=l_M20_D lab=t50}
C {lab_pin.sym} 4380 840 0 0 {name=l_M20_G lab=p0_b}
C {lab_pin.sym} 4420 870 0 1 {name=l_M20_S lab=sel}
C {lab_pin.sym} 4420 840 0 1 {name=l_M20_B lab=vss}
T {preset 10, 0.50 VDD, lvt for mid-rail} 4540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 980 0 0 {name=M21 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1010 0 1 {name=l_M21_D lab=sel}
C {lab_pin.sym} 4380 980 0 0 {name=l_M21_G lab=preset[0]}
C {lab_pin.sym} 4420 950 0 1 {name=l_M21_S lab=t50}
C {lab_pin.sym} 4420 980 0 1 {name=l_M21_B lab=vdd}
T {lvt, minimum L of the lvt PMOS} 4540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 1120 0 0 {name=M22 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1090 0 1 {name=l_M22_D lab=sel}
C {lab_pin.sym} 4380 1120 0 0 {name=l_M22_G lab=on}
C {lab_pin.sym} 4420 1150 0 1 {name=l_M22_S lab=vctl}
C {lab_pin.sym} 4420 1120 0 1 {name=l_M22_B lab=vss}
T {pass gate to vctl, lvt conducts at 0.55 VDD at 1.71 V} 4540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 1260 0 0 {name=M23 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1230 0 1 {name=l_M23_D lab=sel}
C {lab_pin.sym} 4380 1260 0 0 {name=l_M23_G lab=on}
C {lab_pin.sym} 4420 1290 0 1 {name=l_M23_S lab=top}
C {lab_pin.sym} 4420 1260 0 1 {name=l_M23_B lab=vss}
T {pass gate to C1, cuts preset settling five times} 4540 1250 0 0 0.2 0.2 {}
