v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
lf.sch: loop filter with boost and preset
--------------------------------------------------------} -600 -800 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p145 lab=vctl}
C {ipin.sym} -600 -370 0 0 {name=p146 lab=preset[1:0]}
C {ipin.sym} -600 -340 0 0 {name=p147 lab=boost}
C {iopin.sym} -600 -310 0 0 {name=p148 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p149 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=31.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=mid}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
T {R/2, one 7.5 kohm unit, same unit as the pump Rref} 40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=R2 L=31.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l4 lab=mid}
C {lab_pin.sym} 0 230 0 1 {name=l5 lab=top}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=vss}
T {R/2, shorted while boost is high} 40 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=44.6 L=44.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l7 lab=top}
C {lab_pin.sym} 0 430 0 1 {name=l8 lab=vss}
T {C1 = 24 pF, six 4 pF units, bottom plate to vss} 40 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2 model=cap_mim_m3_1 W=18.3 L=18.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l9 lab=vctl}
C {lab_pin.sym} 300 430 0 1 {name=l10 lab=vss}
T {0.68 pF, with about 0.12 pF of pump, ring and wire gives 0.8 pF} 340 435 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 600 370 0 1 {name=l11 lab=vctl}
C {lab_pin.sym} 600 430 0 1 {name=l12 lab=vss}
T {route to pump and ring, about 200 um} 640 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 280 200 0 1 {name=l14 lab=boost}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=top}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {lvt, with M2 about 3% of R/2 at 1.71 V, ss, cold} 340 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 580 200 0 1 {name=l18 lab=boost_b}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=top}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=vdd}
T {lvt, minimum L of the lvt PMOS} 640 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 880 100 0 1 {name=l22 lab=boost}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=boost_b}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=vdd}
T {minimum inverter} 940 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l25 lab=boost_b}
C {lab_pin.sym} 880 250 0 1 {name=l26 lab=boost}
C {lab_pin.sym} 920 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l28 lab=vss}
T {minimum inverter} 940 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 -400 0 1 {name=l30 lab=preset[0]}
C {lab_pin.sym} 1320 -370 0 0 {name=l31 lab=p0_b}
C {lab_pin.sym} 1320 -400 0 0 {name=l32 lab=vdd}
T {minimum inverter} 1340 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l33 lab=p0_b}
C {lab_pin.sym} 1280 -250 0 1 {name=l34 lab=preset[0]}
C {lab_pin.sym} 1320 -220 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1320 -250 0 0 {name=l36 lab=vss}
T {minimum inverter} 1340 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1580 -400 0 1 {name=l38 lab=preset[1]}
C {lab_pin.sym} 1620 -370 0 0 {name=l39 lab=p1_b}
C {lab_pin.sym} 1620 -400 0 0 {name=l40 lab=vdd}
T {minimum inverter} 1640 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l41 lab=p1_b}
C {lab_pin.sym} 1580 -250 0 1 {name=l42 lab=preset[1]}
C {lab_pin.sym} 1620 -220 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 -250 0 0 {name=l44 lab=vss}
T {minimum inverter} 1640 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1880 -400 0 1 {name=l46 lab=p0_b}
C {lab_pin.sym} 1920 -370 0 0 {name=l47 lab=on}
C {lab_pin.sym} 1920 -400 0 0 {name=l48 lab=vdd}
T {NAND2, on = preset[1] or preset[0]} 1940 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2180 -400 0 1 {name=l50 lab=p1_b}
C {lab_pin.sym} 2220 -370 0 0 {name=l51 lab=on}
C {lab_pin.sym} 2220 -400 0 0 {name=l52 lab=vdd}
T {NAND2 pull-up} 2240 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l53 lab=on}
C {lab_pin.sym} 1880 -250 0 1 {name=l54 lab=p0_b}
C {lab_pin.sym} 1920 -220 0 0 {name=l55 lab=nand}
C {lab_pin.sym} 1920 -250 0 0 {name=l56 lab=vss}
T {NAND2, series pair doubled} 1940 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 0 {name=l57 lab=nand}
C {lab_pin.sym} 1880 -150 0 1 {name=l58 lab=p1_b}
C {lab_pin.sym} 1920 -120 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1920 -150 0 0 {name=l60 lab=vss}
T {NAND2, series pair doubled} 1940 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M13 L=0.15 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l61 lab=lb}
C {lab_pin.sym} 980 1500 0 1 {name=l62 lab=on}
C {lab_pin.sym} 1020 1530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l64 lab=vss}
T {ladder gate, 25 ohm against 20 kohm} 1040 1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 1340 0 0 {name=R3 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1310 0 1 {name=l65 lab=l1}
C {lab_pin.sym} 1320 1370 0 1 {name=l66 lab=lb}
T {ladder unit, 1 kohm, 20 equal units set the taps} 1360 1375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1340 0 1 {name=b0 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 1220 0 0 {name=R4 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1190 0 1 {name=l67 lab=l2}
C {lab_pin.sym} 1320 1250 0 1 {name=l68 lab=l1}
T {ladder unit, 1 kohm} 1360 1255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1220 0 1 {name=b1 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 1100 0 0 {name=R5 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1070 0 1 {name=l69 lab=l3}
C {lab_pin.sym} 1320 1130 0 1 {name=l70 lab=l2}
T {ladder unit, 1 kohm} 1360 1135 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1100 0 1 {name=b2 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 980 0 0 {name=R6 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 950 0 1 {name=l71 lab=l4}
C {lab_pin.sym} 1320 1010 0 1 {name=l72 lab=l3}
T {ladder unit, 1 kohm} 1360 1015 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 980 0 1 {name=b3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 860 0 0 {name=R7 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 830 0 1 {name=l73 lab=l5}
C {lab_pin.sym} 1320 890 0 1 {name=l74 lab=l4}
T {ladder unit, 1 kohm} 1360 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 860 0 1 {name=b4 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 740 0 0 {name=R8 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 710 0 1 {name=l75 lab=l6}
C {lab_pin.sym} 1320 770 0 1 {name=l76 lab=l5}
T {ladder unit, 1 kohm} 1360 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 740 0 1 {name=b5 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 620 0 0 {name=R9 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 590 0 1 {name=l77 lab=l7}
C {lab_pin.sym} 1320 650 0 1 {name=l78 lab=l6}
T {ladder unit, 1 kohm} 1360 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 620 0 1 {name=b6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 500 0 0 {name=R10 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 470 0 1 {name=l79 lab=l8}
C {lab_pin.sym} 1320 530 0 1 {name=l80 lab=l7}
T {ladder unit, 1 kohm} 1360 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 500 0 1 {name=b7 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 380 0 0 {name=R11 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 350 0 1 {name=l81 lab=t45}
C {lab_pin.sym} 1320 410 0 1 {name=l82 lab=l8}
T {ladder unit, 1 kohm} 1360 415 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 380 0 1 {name=b8 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 260 0 0 {name=R12 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 230 0 1 {name=l83 lab=t50}
C {lab_pin.sym} 1320 290 0 1 {name=l84 lab=t45}
T {ladder unit, 1 kohm} 1360 295 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 260 0 1 {name=b9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 1340 0 0 {name=R13 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1310 0 1 {name=l85 lab=t55}
C {lab_pin.sym} 1520 1370 0 1 {name=l86 lab=t50}
T {ladder unit, 1 kohm} 1560 1375 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1340 0 1 {name=b10 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 1220 0 0 {name=R14 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1190 0 1 {name=l87 lab=l12}
C {lab_pin.sym} 1520 1250 0 1 {name=l88 lab=t55}
T {ladder unit, 1 kohm} 1560 1255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1220 0 1 {name=b11 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 1100 0 0 {name=R15 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1070 0 1 {name=l89 lab=l13}
C {lab_pin.sym} 1520 1130 0 1 {name=l90 lab=l12}
T {ladder unit, 1 kohm} 1560 1135 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1100 0 1 {name=b12 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 980 0 0 {name=R16 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 950 0 1 {name=l91 lab=l14}
C {lab_pin.sym} 1520 1010 0 1 {name=l92 lab=l13}
T {ladder unit, 1 kohm} 1560 1015 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 980 0 1 {name=b13 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 860 0 0 {name=R17 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 830 0 1 {name=l93 lab=l15}
C {lab_pin.sym} 1520 890 0 1 {name=l94 lab=l14}
T {ladder unit, 1 kohm} 1560 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 860 0 1 {name=b14 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 740 0 0 {name=R18 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 710 0 1 {name=l95 lab=l16}
C {lab_pin.sym} 1520 770 0 1 {name=l96 lab=l15}
T {ladder unit, 1 kohm} 1560 775 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 740 0 1 {name=b15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 620 0 0 {name=R19 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 590 0 1 {name=l97 lab=l17}
C {lab_pin.sym} 1520 650 0 1 {name=l98 lab=l16}
T {ladder unit, 1 kohm} 1560 655 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 620 0 1 {name=b16 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 500 0 0 {name=R20 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 470 0 1 {name=l99 lab=l18}
C {lab_pin.sym} 1520 530 0 1 {name=l100 lab=l17}
T {ladder unit, 1 kohm} 1560 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 500 0 1 {name=b17 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 380 0 0 {name=R21 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 350 0 1 {name=l101 lab=l19}
C {lab_pin.sym} 1520 410 0 1 {name=l102 lab=l18}
T {ladder unit, 1 kohm} 1560 415 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 380 0 1 {name=b18 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 260 0 0 {name=R22 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1520 290 0 1 {name=l104 lab=l19}
T {ladder unit, 1 kohm} 1560 295 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 260 0 1 {name=b19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l105 lab=t55}
C {lab_pin.sym} 1980 200 0 1 {name=l106 lab=preset[1]}
C {lab_pin.sym} 2020 230 0 0 {name=l107 lab=n45}
C {lab_pin.sym} 2020 200 0 0 {name=l108 lab=vss}
T {preset 11, 0.55 VDD, lvt for mid-rail} 2040 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=M15 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l109 lab=t55}
C {lab_pin.sym} 2280 200 0 1 {name=l110 lab=p1_b}
C {lab_pin.sym} 2320 230 0 0 {name=l111 lab=n45}
C {lab_pin.sym} 2320 200 0 0 {name=l112 lab=vdd}
T {lvt, minimum L of the lvt PMOS} 2340 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 400 0 0 {name=M16 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l113 lab=t45}
C {lab_pin.sym} 1980 400 0 1 {name=l114 lab=p1_b}
C {lab_pin.sym} 2020 430 0 0 {name=l115 lab=n45}
C {lab_pin.sym} 2020 400 0 0 {name=l116 lab=vss}
T {preset 01, 0.45 VDD, lvt for mid-rail} 2040 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=M17 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l117 lab=t45}
C {lab_pin.sym} 2280 400 0 1 {name=l118 lab=preset[1]}
C {lab_pin.sym} 2320 430 0 0 {name=l119 lab=n45}
C {lab_pin.sym} 2320 400 0 0 {name=l120 lab=vdd}
T {lvt, minimum L of the lvt PMOS} 2340 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=M18 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l121 lab=n45}
C {lab_pin.sym} 1980 600 0 1 {name=l122 lab=preset[0]}
C {lab_pin.sym} 2020 630 0 0 {name=l123 lab=sel}
C {lab_pin.sym} 2020 600 0 0 {name=l124 lab=vss}
T {preset x1, lvt for mid-rail} 2040 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 600 0 0 {name=M19 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l125 lab=n45}
C {lab_pin.sym} 2280 600 0 1 {name=l126 lab=p0_b}
C {lab_pin.sym} 2320 630 0 0 {name=l127 lab=sel}
C {lab_pin.sym} 2320 600 0 0 {name=l128 lab=vdd}
T {lvt, minimum L of the lvt PMOS} 2340 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 800 0 0 {name=M20 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l129 lab=t50}
C {lab_pin.sym} 1980 800 0 1 {name=l130 lab=p0_b}
C {lab_pin.sym} 2020 830 0 0 {name=l131 lab=sel}
C {lab_pin.sym} 2020 800 0 0 {name=l132 lab=vss}
T {preset 10, 0.50 VDD, lvt for mid-rail} 2040 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 800 0 0 {name=M21 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l133 lab=t50}
C {lab_pin.sym} 2280 800 0 1 {name=l134 lab=preset[0]}
C {lab_pin.sym} 2320 830 0 0 {name=l135 lab=sel}
C {lab_pin.sym} 2320 800 0 0 {name=l136 lab=vdd}
T {lvt, minimum L of the lvt PMOS} 2340 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=M22 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l137 lab=sel}
C {lab_pin.sym} 1980 1000 0 1 {name=l138 lab=on}
C {lab_pin.sym} 2020 1030 0 0 {name=l139 lab=vctl}
C {lab_pin.sym} 2020 1000 0 0 {name=l140 lab=vss}
T {pass gate to vctl, lvt conducts at 0.55 VDD at 1.71 V} 2040 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=M23 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 lab=sel}
C {lab_pin.sym} 1980 1200 0 1 {name=l142 lab=on}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 lab=top}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 lab=vss}
T {pass gate to C1, cuts preset settling five times} 2040 1235 0 0 0.2 0.2 {}
T {Released, the open ladder floats to vdd, so M22 and M23 see Vgs = -vctl} 2000 1320 0 0 0.2 0.2 {}
T {and leak only junction current into vctl and C1.} 2000 1345 0 0 0.2 0.2 {}
