v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch - starved three-stage ring with MIM bands} -600 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=vctl}
C {ipin.sym} -600 -870 0 0 {name=p2 lab=band[4:0]}
C {ipin.sym} -600 -840 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -810 0 0 {name=p4 lab=ibias}
C {opin.sym} -600 -780 0 0 {name=p5 lab=ck}
C {iopin.sym} -600 -750 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -720 0 0 {name=p7 lab=vss}
T {Enable, bias and control gate} -600 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -480 -470 0 0 {name=l9 lab=enb}
C {lab_pin.sym} -520 -500 0 1 {name=l10 lab=en}
C {lab_pin.sym} -480 -500 0 0 {name=l11 lab=vdd}
T {en inverter, static} -455 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -350 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -380 0 0 {name=l12 lab=enb}
C {lab_pin.sym} -480 -320 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -520 -350 0 1 {name=l14 lab=en}
C {lab_pin.sym} -480 -350 0 0 {name=l15 lab=vss}
T {en inverter, static} -455 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -530 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} -80 -470 0 0 {name=l17 lab=nb}
C {lab_pin.sym} -120 -500 0 1 {name=l18 lab=en}
C {lab_pin.sym} -80 -500 0 0 {name=l19 lab=vss}
T {ibias pass gate, a lone nmos starves the bias cell of headroom} -55 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -350 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -380 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} -80 -320 0 0 {name=l21 lab=nb}
C {lab_pin.sym} -120 -350 0 1 {name=l22 lab=enb}
C {lab_pin.sym} -80 -350 0 0 {name=l23 lab=vdd}
T {ibias pass gate, keeps the drop small at ss and cold} -55 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M4 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 220 -470 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 180 -500 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 220 -500 0 0 {name=l27 lab=vss}
T {ibias diode, L=0.4 sets nb near 0.9 V} 245 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 520 -470 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 480 -500 0 1 {name=l30 lab=enb}
C {lab_pin.sym} 520 -500 0 0 {name=l31 lab=vss}
T {holds nb low in standby} 545 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 800 -470 0 0 {name=l33 lab=vss}
T {about 0.2 pF, keeps stage kickback off nb} 845 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l34 lab=vctl}
C {lab_pin.sym} 1120 -470 0 0 {name=l35 lab=vg}
C {lab_pin.sym} 1080 -500 0 1 {name=l36 lab=en}
C {lab_pin.sym} 1120 -500 0 0 {name=l37 lab=vss}
T {control pass gate, carries no dc} 1145 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 1420 -470 0 0 {name=l39 lab=vctl}
C {lab_pin.sym} 1380 -500 0 1 {name=l40 lab=enb}
C {lab_pin.sym} 1420 -500 0 0 {name=l41 lab=vdd}
T {control pass gate, carries no dc} 1445 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 1720 -470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1680 -500 0 1 {name=l44 lab=enb}
C {lab_pin.sym} 1720 -500 0 0 {name=l45 lab=vss}
T {turns the vctl tails off in standby} 1745 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -500 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -530 0 0 {name=l46 lab=vg}
C {lab_pin.sym} 2000 -470 0 0 {name=l47 lab=vss}
T {filters tail kickback before it reaches vctl} 2045 -460 0 0 0.15 0.15 {}
T {Ring stages} -600 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=M10 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -480 -70 0 0 {name=l49 lab=n1}
C {lab_pin.sym} -520 -100 0 1 {name=l50 lab=n3}
C {lab_pin.sym} -480 -100 0 0 {name=l51 lab=vdd}
T {pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise} -455 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 50 0 0 {name=M11 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 20 0 0 {name=l52 lab=n1}
C {lab_pin.sym} -480 80 0 0 {name=l53 lab=s1}
C {lab_pin.sym} -520 50 0 1 {name=l54 lab=n3}
C {lab_pin.sym} -480 50 0 0 {name=l55 lab=vss}
T {pull-down, L=0.3 for flicker noise} -455 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=M12 L=0.3 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 170 0 0 {name=l56 lab=s1}
C {lab_pin.sym} -480 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -520 200 0 1 {name=l58 lab=vg}
C {lab_pin.sym} -480 200 0 0 {name=l59 lab=vss}
T {vctl tail, W sets Kvco, about 360 MHz/V at tt} -455 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M13 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 0 {name=l60 lab=s1}
C {lab_pin.sym} -80 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -120 200 0 1 {name=l62 lab=nb}
C {lab_pin.sym} -80 200 0 0 {name=l63 lab=vss}
T {ibias tail, W/L about 19 times the diode, a bias-set part of the floor} -55 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C21 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l64 lab=n1}
C {lab_pin.sym} 700 230 0 0 {name=l65 lab=vss}
T {fixed load, narrows the band span to the corner spread} 745 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M14 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 320 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l68 lab=en}
C {lab_pin.sym} 320 200 0 0 {name=l69 lab=vss}
T {en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners} 345 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M15 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 520 -70 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 480 -100 0 1 {name=l72 lab=n1}
C {lab_pin.sym} 520 -100 0 0 {name=l73 lab=vdd}
T {pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise} 545 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=M16 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 520 80 0 0 {name=l75 lab=s2}
C {lab_pin.sym} 480 50 0 1 {name=l76 lab=n1}
C {lab_pin.sym} 520 50 0 0 {name=l77 lab=vss}
T {pull-down, L=0.3 for flicker noise} 545 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M17 L=0.3 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 520 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l80 lab=vg}
C {lab_pin.sym} 520 200 0 0 {name=l81 lab=vss}
T {vctl tail, W sets Kvco, about 360 MHz/V at tt} 545 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M18 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 920 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 880 200 0 1 {name=l84 lab=nb}
C {lab_pin.sym} 920 200 0 0 {name=l85 lab=vss}
T {ibias tail, W/L about 19 times the diode, a bias-set part of the floor} 945 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=C22 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 1700 230 0 0 {name=l87 lab=vss}
T {fixed load, narrows the band span to the corner spread} 1745 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M19 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l88 lab=s2}
C {lab_pin.sym} 1320 230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l90 lab=en}
C {lab_pin.sym} 1320 200 0 0 {name=l91 lab=vss}
T {en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners} 1345 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M20 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1520 -70 0 0 {name=l93 lab=n3}
C {lab_pin.sym} 1480 -100 0 1 {name=l94 lab=n2}
C {lab_pin.sym} 1520 -100 0 0 {name=l95 lab=vdd}
T {pull-up, twice the nmos width for equal edges, L=0.3 for flicker noise} 1545 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=M21 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 20 0 0 {name=l96 lab=n3}
C {lab_pin.sym} 1520 80 0 0 {name=l97 lab=s3}
C {lab_pin.sym} 1480 50 0 1 {name=l98 lab=n2}
C {lab_pin.sym} 1520 50 0 0 {name=l99 lab=vss}
T {pull-down, L=0.3 for flicker noise} 1545 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M22 L=0.3 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l100 lab=s3}
C {lab_pin.sym} 1520 230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1480 200 0 1 {name=l102 lab=vg}
C {lab_pin.sym} 1520 200 0 0 {name=l103 lab=vss}
T {vctl tail, W sets Kvco, about 360 MHz/V at tt} 1545 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M23 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l104 lab=s3}
C {lab_pin.sym} 1920 230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1880 200 0 1 {name=l106 lab=nb}
C {lab_pin.sym} 1920 200 0 0 {name=l107 lab=vss}
T {ibias tail, W/L about 19 times the diode, a bias-set part of the floor} 1945 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=C23 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 0 {name=l108 lab=n3}
C {lab_pin.sym} 2700 230 0 0 {name=l109 lab=vss}
T {fixed load, narrows the band span to the corner spread} 2745 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M24 L=0.3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l110 lab=s3}
C {lab_pin.sym} 2320 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2280 200 0 1 {name=l112 lab=en}
C {lab_pin.sym} 2320 200 0 0 {name=l113 lab=vss}
T {en tail at full drive, tracks process like the vctl tail, so Kvco holds over corners} 2345 240 0 0 0.15 0.15 {}
T {Standby state} -600 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 450 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 420 0 0 {name=l114 lab=n1}
C {lab_pin.sym} -480 480 0 0 {name=l115 lab=vss}
C {lab_pin.sym} -520 450 0 1 {name=l116 lab=enb}
C {lab_pin.sym} -480 450 0 0 {name=l117 lab=vss}
T {holds n1 low in standby} -455 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 450 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 420 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} -80 480 0 0 {name=l119 lab=n3}
C {lab_pin.sym} -120 450 0 1 {name=l120 lab=en}
C {lab_pin.sym} -80 450 0 0 {name=l121 lab=vdd}
T {holds n3 high in standby, so ck stays high} -55 490 0 0 0.15 0.15 {}
T {Band decode, a set bit removes its capacitors} -600 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 800 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 770 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -480 830 0 0 {name=l123 lab=bandb0}
C {lab_pin.sym} -520 800 0 1 {name=l124 lab=band[0]}
C {lab_pin.sym} -480 800 0 0 {name=l125 lab=vdd}
T {static decode} -455 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 950 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 920 0 0 {name=l126 lab=bandb0}
C {lab_pin.sym} -480 980 0 0 {name=l127 lab=vss}
C {lab_pin.sym} -520 950 0 1 {name=l128 lab=band[0]}
C {lab_pin.sym} -480 950 0 0 {name=l129 lab=vss}
T {static decode} -455 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=bandb1}
C {lab_pin.sym} -20 800 0 1 {name=l132 lab=band[1]}
C {lab_pin.sym} 20 800 0 0 {name=l133 lab=vdd}
T {static decode} 45 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l134 lab=bandb1}
C {lab_pin.sym} 20 980 0 0 {name=l135 lab=vss}
C {lab_pin.sym} -20 950 0 1 {name=l136 lab=band[1]}
C {lab_pin.sym} 20 950 0 0 {name=l137 lab=vss}
T {static decode} 45 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l139 lab=bandb2}
C {lab_pin.sym} 480 800 0 1 {name=l140 lab=band[2]}
C {lab_pin.sym} 520 800 0 0 {name=l141 lab=vdd}
T {static decode} 545 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 920 0 0 {name=l142 lab=bandb2}
C {lab_pin.sym} 520 980 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 480 950 0 1 {name=l144 lab=band[2]}
C {lab_pin.sym} 520 950 0 0 {name=l145 lab=vss}
T {static decode} 545 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l147 lab=bandb3}
C {lab_pin.sym} 980 800 0 1 {name=l148 lab=band[3]}
C {lab_pin.sym} 1020 800 0 0 {name=l149 lab=vdd}
T {static decode} 1045 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 920 0 0 {name=l150 lab=bandb3}
C {lab_pin.sym} 1020 980 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 980 950 0 1 {name=l152 lab=band[3]}
C {lab_pin.sym} 1020 950 0 0 {name=l153 lab=vss}
T {static decode} 1045 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1520 830 0 0 {name=l155 lab=bandb4}
C {lab_pin.sym} 1480 800 0 1 {name=l156 lab=band[4]}
C {lab_pin.sym} 1520 800 0 0 {name=l157 lab=vdd}
T {static decode} 1545 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 950 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 920 0 0 {name=l158 lab=bandb4}
C {lab_pin.sym} 1520 980 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1480 950 0 1 {name=l160 lab=band[4]}
C {lab_pin.sym} 1520 950 0 0 {name=l161 lab=vss}
T {static decode} 1545 990 0 0 0.15 0.15 {}
T {Capacitor banks, unit 1.35 x 1.35 um (4.5 fF)} -600 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 1250 0 0 {name=C3 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 1220 0 0 {name=l162 lab=n1}
C {lab_pin.sym} -500 1280 0 0 {name=l163 lab=cap1_0}
T {1 unit, binary weight of band[0]} -455 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1250 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1220 0 0 {name=l164 lab=cap1_0}
C {lab_pin.sym} -80 1280 0 0 {name=l165 lab=vss}
C {lab_pin.sym} -120 1250 0 1 {name=l166 lab=bandb0}
C {lab_pin.sym} -80 1250 0 0 {name=l167 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} -55 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1250 0 0 {name=C4 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l168 lab=n1}
C {lab_pin.sym} 300 1280 0 0 {name=l169 lab=cap1_1}
T {2 units, binary weight of band[1]} 345 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1220 0 0 {name=l170 lab=cap1_1}
C {lab_pin.sym} 720 1280 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 680 1250 0 1 {name=l172 lab=bandb1}
C {lab_pin.sym} 720 1250 0 0 {name=l173 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 745 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1250 0 0 {name=C5 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 1220 0 0 {name=l174 lab=n1}
C {lab_pin.sym} 1100 1280 0 0 {name=l175 lab=cap1_2}
T {4 units, binary weight of band[2]} 1145 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l176 lab=cap1_2}
C {lab_pin.sym} 1520 1280 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1480 1250 0 1 {name=l178 lab=bandb2}
C {lab_pin.sym} 1520 1250 0 0 {name=l179 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 1545 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1250 0 0 {name=C6 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 1900 1220 0 0 {name=l180 lab=n1}
C {lab_pin.sym} 1900 1280 0 0 {name=l181 lab=cap1_3}
T {8 units, binary weight of band[3]} 1945 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1250 0 0 {name=M40 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1220 0 0 {name=l182 lab=cap1_3}
C {lab_pin.sym} 2320 1280 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2280 1250 0 1 {name=l184 lab=bandb3}
C {lab_pin.sym} 2320 1250 0 0 {name=l185 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 2345 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1250 0 0 {name=C7 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X}
C {lab_pin.sym} 2700 1220 0 0 {name=l186 lab=n1}
C {lab_pin.sym} 2700 1280 0 0 {name=l187 lab=cap1_4}
T {16 units, binary weight of band[4]} 2745 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1250 0 0 {name=M41 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1220 0 0 {name=l188 lab=cap1_4}
C {lab_pin.sym} 3120 1280 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 3080 1250 0 1 {name=l190 lab=bandb4}
C {lab_pin.sym} 3120 1250 0 0 {name=l191 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 3145 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 1600 0 0 {name=C8 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 1570 0 0 {name=l192 lab=n2}
C {lab_pin.sym} -500 1630 0 0 {name=l193 lab=cap2_0}
T {1 unit, binary weight of band[0]} -455 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1600 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1570 0 0 {name=l194 lab=cap2_0}
C {lab_pin.sym} -80 1630 0 0 {name=l195 lab=vss}
C {lab_pin.sym} -120 1600 0 1 {name=l196 lab=bandb0}
C {lab_pin.sym} -80 1600 0 0 {name=l197 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} -55 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=C9 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l198 lab=n2}
C {lab_pin.sym} 300 1630 0 0 {name=l199 lab=cap2_1}
T {2 units, binary weight of band[1]} 345 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l200 lab=cap2_1}
C {lab_pin.sym} 720 1630 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 680 1600 0 1 {name=l202 lab=bandb1}
C {lab_pin.sym} 720 1600 0 0 {name=l203 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 745 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1600 0 0 {name=C10 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=l204 lab=n2}
C {lab_pin.sym} 1100 1630 0 0 {name=l205 lab=cap2_2}
T {4 units, binary weight of band[2]} 1145 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l206 lab=cap2_2}
C {lab_pin.sym} 1520 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1480 1600 0 1 {name=l208 lab=bandb2}
C {lab_pin.sym} 1520 1600 0 0 {name=l209 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 1545 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1600 0 0 {name=C11 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 0 {name=l210 lab=n2}
C {lab_pin.sym} 1900 1630 0 0 {name=l211 lab=cap2_3}
T {8 units, binary weight of band[3]} 1945 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1600 0 0 {name=M45 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 0 {name=l212 lab=cap2_3}
C {lab_pin.sym} 2320 1630 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2280 1600 0 1 {name=l214 lab=bandb3}
C {lab_pin.sym} 2320 1600 0 0 {name=l215 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 2345 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1600 0 0 {name=C12 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X}
C {lab_pin.sym} 2700 1570 0 0 {name=l216 lab=n2}
C {lab_pin.sym} 2700 1630 0 0 {name=l217 lab=cap2_4}
T {16 units, binary weight of band[4]} 2745 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1600 0 0 {name=M46 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1570 0 0 {name=l218 lab=cap2_4}
C {lab_pin.sym} 3120 1630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 3080 1600 0 1 {name=l220 lab=bandb4}
C {lab_pin.sym} 3120 1600 0 0 {name=l221 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 3145 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 1950 0 0 {name=C13 model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 1920 0 0 {name=l222 lab=n3}
C {lab_pin.sym} -500 1980 0 0 {name=l223 lab=cap3_0}
T {1 unit, binary weight of band[0]} -455 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1950 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1920 0 0 {name=l224 lab=cap3_0}
C {lab_pin.sym} -80 1980 0 0 {name=l225 lab=vss}
C {lab_pin.sym} -120 1950 0 1 {name=l226 lab=bandb0}
C {lab_pin.sym} -80 1950 0 0 {name=l227 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} -55 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1950 0 0 {name=C14 model=cap_mim_m3_1 W=1.35 L=1.35 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1920 0 0 {name=l228 lab=n3}
C {lab_pin.sym} 300 1980 0 0 {name=l229 lab=cap3_1}
T {2 units, binary weight of band[1]} 345 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1950 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1920 0 0 {name=l230 lab=cap3_1}
C {lab_pin.sym} 720 1980 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 680 1950 0 1 {name=l232 lab=bandb1}
C {lab_pin.sym} 720 1950 0 0 {name=l233 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 745 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1950 0 0 {name=C15 model=cap_mim_m3_1 W=1.35 L=1.35 MF=4 spiceprefix=X}
C {lab_pin.sym} 1100 1920 0 0 {name=l234 lab=n3}
C {lab_pin.sym} 1100 1980 0 0 {name=l235 lab=cap3_2}
T {4 units, binary weight of band[2]} 1145 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1950 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1920 0 0 {name=l236 lab=cap3_2}
C {lab_pin.sym} 1520 1980 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1480 1950 0 1 {name=l238 lab=bandb2}
C {lab_pin.sym} 1520 1950 0 0 {name=l239 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 1545 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1950 0 0 {name=C16 model=cap_mim_m3_1 W=1.35 L=1.35 MF=8 spiceprefix=X}
C {lab_pin.sym} 1900 1920 0 0 {name=l240 lab=n3}
C {lab_pin.sym} 1900 1980 0 0 {name=l241 lab=cap3_3}
T {8 units, binary weight of band[3]} 1945 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1950 0 0 {name=M50 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1920 0 0 {name=l242 lab=cap3_3}
C {lab_pin.sym} 2320 1980 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2280 1950 0 1 {name=l244 lab=bandb3}
C {lab_pin.sym} 2320 1950 0 0 {name=l245 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 2345 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1950 0 0 {name=C17 model=cap_mim_m3_1 W=1.35 L=1.35 MF=16 spiceprefix=X}
C {lab_pin.sym} 2700 1920 0 0 {name=l246 lab=n3}
C {lab_pin.sym} 2700 1980 0 0 {name=l247 lab=cap3_4}
T {16 units, binary weight of band[4]} 2745 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1950 0 0 {name=M51 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1920 0 0 {name=l248 lab=cap3_4}
C {lab_pin.sym} 3120 1980 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 3080 1950 0 1 {name=l250 lab=bandb4}
C {lab_pin.sym} 3120 1950 0 0 {name=l251 lab=vss}
T {switch, 0.5 um per unit keeps R under a tenth of the reactance} 3145 1990 0 0 0.15 0.15 {}
T {Restoring inverters, equal load on every stage} -600 2330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 2450 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 2420 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} -480 2480 0 0 {name=l253 lab=spare1}
C {lab_pin.sym} -520 2450 0 1 {name=l254 lab=n1}
C {lab_pin.sym} -480 2450 0 0 {name=l255 lab=vdd}
T {dummy load, matches the n3 tap} -455 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 2600 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 2570 0 0 {name=l256 lab=spare1}
C {lab_pin.sym} -480 2630 0 0 {name=l257 lab=vss}
C {lab_pin.sym} -520 2600 0 1 {name=l258 lab=n1}
C {lab_pin.sym} -480 2600 0 0 {name=l259 lab=vss}
T {dummy load, matches the n3 tap} -455 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2450 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 20 2480 0 0 {name=l261 lab=spare2}
C {lab_pin.sym} -20 2450 0 1 {name=l262 lab=n2}
C {lab_pin.sym} 20 2450 0 0 {name=l263 lab=vdd}
T {dummy load, matches the n3 tap} 45 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l264 lab=spare2}
C {lab_pin.sym} 20 2630 0 0 {name=l265 lab=vss}
C {lab_pin.sym} -20 2600 0 1 {name=l266 lab=n2}
C {lab_pin.sym} 20 2600 0 0 {name=l267 lab=vss}
T {dummy load, matches the n3 tap} 45 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2450 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2420 0 0 {name=l268 lab=vdd}
C {lab_pin.sym} 520 2480 0 0 {name=l269 lab=ckb}
C {lab_pin.sym} 480 2450 0 1 {name=l270 lab=n3}
C {lab_pin.sym} 520 2450 0 0 {name=l271 lab=vdd}
T {taps n3 lightly} 545 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2600 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l272 lab=ckb}
C {lab_pin.sym} 520 2630 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 480 2600 0 1 {name=l274 lab=n3}
C {lab_pin.sym} 520 2600 0 0 {name=l275 lab=vss}
T {taps n3 lightly} 545 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2450 0 0 {name=M58 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2420 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 1020 2480 0 0 {name=l277 lab=ck}
C {lab_pin.sym} 980 2450 0 1 {name=l278 lab=ckb}
C {lab_pin.sym} 1020 2450 0 0 {name=l279 lab=vdd}
T {drives outbuf and presc45} 1045 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2600 0 0 {name=M59 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l280 lab=ck}
C {lab_pin.sym} 1020 2630 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 980 2600 0 1 {name=l282 lab=ckb}
C {lab_pin.sym} 1020 2600 0 0 {name=l283 lab=vss}
T {drives outbuf and presc45} 1045 2640 0 0 0.15 0.15 {}
C {capa.sym} 1600 2450 0 0 {name=C30 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 2420 0 0 {name=l284 lab=ck}
C {lab_pin.sym} 1600 2480 0 0 {name=l285 lab=vss}
T {ck route to outbuf and presc45, about 5 fF} 1645 2490 0 0 0.15 0.15 {}
