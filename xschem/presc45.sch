v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
presc45.sch: TSPC divide-by-4/5 prescaler
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=mc}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -110 0 0 {name=p4 lab=pck}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPi1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter kept minimum, it is the ring's load} 45 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNi1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 160 0 1 {name=l6 lab=ck}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {input inverter kept minimum, it is the ring's load} 45 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPi2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 1 {name=l10 lab=ckb}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {clock driver, fan-out 2.5 into 12 clocked gates} 45 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNi2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=clk}
C {lab_pin.sym} -20 480 0 1 {name=l14 lab=ckb}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {clock driver, fan-out 2.5 into 12 clocked gates} 45 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPmc L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 1 {name=l18 lab=mc}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=mcb}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=vdd}
T {mc is slow, minimum size} 45 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNmc L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=mcb}
C {lab_pin.sym} -20 800 0 1 {name=l22 lab=mc}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {mc is slow, minimum size} 45 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPrs L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 960 0 1 {name=l26 lab=rst}
C {lab_pin.sym} 20 990 0 0 {name=l27 lab=rstb}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=vdd}
T {rst is static, minimum size} 45 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNrs L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l29 lab=rstb}
C {lab_pin.sym} -20 1120 0 1 {name=l30 lab=rst}
C {lab_pin.sym} 20 1150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l32 lab=vss}
T {rst is static, minimum size} 45 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1f0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l34 lab=q2}
C {lab_pin.sym} 280 30 0 0 {name=l35 lab=s10}
C {lab_pin.sym} 280 0 0 0 {name=l36 lab=vdd}
T {series PMOS of NOR front, 3 high so widened} 305 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=MP1f1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l37 lab=s10}
C {lab_pin.sym} 240 160 0 1 {name=l38 lab=q3}
C {lab_pin.sym} 280 190 0 0 {name=l39 lab=s11}
C {lab_pin.sym} 280 160 0 0 {name=l40 lab=vdd}
T {series PMOS of NOR front, 3 high so widened} 305 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 320 0 0 {name=MP1k1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l41 lab=s11}
C {lab_pin.sym} 240 320 0 1 {name=l42 lab=clk}
C {lab_pin.sym} 280 350 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 280 320 0 0 {name=l44 lab=vdd}
T {stage 1 clocked pull-up} 305 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MN1f0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 240 480 0 1 {name=l46 lab=q2}
C {lab_pin.sym} 280 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l48 lab=vss}
T {stage 1 pull-down} 305 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=MN1f1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l49 lab=x1}
C {lab_pin.sym} 240 640 0 1 {name=l50 lab=q3}
C {lab_pin.sym} 280 670 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l52 lab=vss}
T {stage 1 pull-down} 305 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MP1k2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 240 800 0 1 {name=l54 lab=clk}
C {lab_pin.sym} 280 830 0 0 {name=l55 lab=y1}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=vdd}
T {stage 2 precharge} 305 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=MN1x L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l57 lab=y1}
C {lab_pin.sym} 240 960 0 1 {name=l58 lab=x1}
C {lab_pin.sym} 280 990 0 0 {name=l59 lab=m1}
C {lab_pin.sym} 280 960 0 0 {name=l60 lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 305 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1120 0 0 {name=MN1k2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1090 0 0 {name=l61 lab=m1}
C {lab_pin.sym} 240 1120 0 1 {name=l62 lab=clk}
C {lab_pin.sym} 280 1150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l64 lab=vss}
T {stage 2 clocked foot} 305 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP1y L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l66 lab=y1}
C {lab_pin.sym} 540 30 0 0 {name=l67 lab=q1}
C {lab_pin.sym} 540 0 0 0 {name=l68 lab=vdd}
T {stage 3 pull-up, drives the output} 565 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MN1k3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 500 160 0 1 {name=l70 lab=clk}
C {lab_pin.sym} 540 190 0 0 {name=l71 lab=o1}
C {lab_pin.sym} 540 160 0 0 {name=l72 lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 565 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MN1y L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l73 lab=o1}
C {lab_pin.sym} 500 320 0 1 {name=l74 lab=y1}
C {lab_pin.sym} 540 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l76 lab=vss}
T {stage 3 pull-down} 565 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP2f0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l78 lab=rst}
C {lab_pin.sym} 800 30 0 0 {name=l79 lab=s20}
C {lab_pin.sym} 800 0 0 0 {name=l80 lab=vdd}
T {series PMOS of NOR front, rst holds q2 high} 825 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MP2f1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l81 lab=s20}
C {lab_pin.sym} 760 160 0 1 {name=l82 lab=q1}
C {lab_pin.sym} 800 190 0 0 {name=l83 lab=s21}
C {lab_pin.sym} 800 160 0 0 {name=l84 lab=vdd}
T {series PMOS of NOR front, rst holds q2 high} 825 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MP2k1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l85 lab=s21}
C {lab_pin.sym} 760 320 0 1 {name=l86 lab=clk}
C {lab_pin.sym} 800 350 0 0 {name=l87 lab=x2}
C {lab_pin.sym} 800 320 0 0 {name=l88 lab=vdd}
T {stage 1 clocked pull-up} 825 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MN2f0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 760 480 0 1 {name=l90 lab=rst}
C {lab_pin.sym} 800 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 800 480 0 0 {name=l92 lab=vss}
T {stage 1 pull-down} 825 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MN2f1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l93 lab=x2}
C {lab_pin.sym} 760 640 0 1 {name=l94 lab=q1}
C {lab_pin.sym} 800 670 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 800 640 0 0 {name=l96 lab=vss}
T {stage 1 pull-down} 825 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MP2k2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 760 800 0 1 {name=l98 lab=clk}
C {lab_pin.sym} 800 830 0 0 {name=l99 lab=y2}
C {lab_pin.sym} 800 800 0 0 {name=l100 lab=vdd}
T {stage 2 precharge} 825 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MN2x L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 930 0 0 {name=l101 lab=y2}
C {lab_pin.sym} 760 960 0 1 {name=l102 lab=x2}
C {lab_pin.sym} 800 990 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 800 960 0 0 {name=l104 lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 825 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=MN2k2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l105 lab=m2}
C {lab_pin.sym} 760 1120 0 1 {name=l106 lab=clk}
C {lab_pin.sym} 800 1150 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 800 1120 0 0 {name=l108 lab=vss}
T {stage 2 clocked foot} 825 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP2y L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l110 lab=y2}
C {lab_pin.sym} 1060 30 0 0 {name=l111 lab=q2b}
C {lab_pin.sym} 1060 0 0 0 {name=l112 lab=vdd}
T {stage 3 pull-up, drives the output} 1085 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MN2k3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l113 lab=q2b}
C {lab_pin.sym} 1020 160 0 1 {name=l114 lab=clk}
C {lab_pin.sym} 1060 190 0 0 {name=l115 lab=o2}
C {lab_pin.sym} 1060 160 0 0 {name=l116 lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 1085 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MN2y L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l117 lab=o2}
C {lab_pin.sym} 1020 320 0 1 {name=l118 lab=y2}
C {lab_pin.sym} 1060 350 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l120 lab=vss}
T {stage 3 pull-down} 1085 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP3f0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l122 lab=q2b}
C {lab_pin.sym} 1320 30 0 0 {name=l123 lab=s30}
C {lab_pin.sym} 1320 0 0 0 {name=l124 lab=vdd}
T {series PMOS of NOR front, q3 = q2 and mc} 1345 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MP3f1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l125 lab=s30}
C {lab_pin.sym} 1280 160 0 1 {name=l126 lab=mcb}
C {lab_pin.sym} 1320 190 0 0 {name=l127 lab=s31}
C {lab_pin.sym} 1320 160 0 0 {name=l128 lab=vdd}
T {series PMOS of NOR front, q3 = q2 and mc} 1345 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=MP3k1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l129 lab=s31}
C {lab_pin.sym} 1280 320 0 1 {name=l130 lab=clk}
C {lab_pin.sym} 1320 350 0 0 {name=l131 lab=x3}
C {lab_pin.sym} 1320 320 0 0 {name=l132 lab=vdd}
T {stage 1 clocked pull-up} 1345 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MN3f0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l133 lab=x3}
C {lab_pin.sym} 1280 480 0 1 {name=l134 lab=q2b}
C {lab_pin.sym} 1320 510 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l136 lab=vss}
T {stage 1 pull-down} 1345 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MN3f1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l137 lab=x3}
C {lab_pin.sym} 1280 640 0 1 {name=l138 lab=mcb}
C {lab_pin.sym} 1320 670 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1320 640 0 0 {name=l140 lab=vss}
T {stage 1 pull-down} 1345 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MP3k2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1280 800 0 1 {name=l142 lab=clk}
C {lab_pin.sym} 1320 830 0 0 {name=l143 lab=y3}
C {lab_pin.sym} 1320 800 0 0 {name=l144 lab=vdd}
T {stage 2 precharge} 1345 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=MN3x L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l145 lab=y3}
C {lab_pin.sym} 1280 960 0 1 {name=l146 lab=x3}
C {lab_pin.sym} 1320 990 0 0 {name=l147 lab=m3}
C {lab_pin.sym} 1320 960 0 0 {name=l148 lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 1345 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1120 0 0 {name=MN3k2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 0 {name=l149 lab=m3}
C {lab_pin.sym} 1280 1120 0 1 {name=l150 lab=clk}
C {lab_pin.sym} 1320 1150 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1320 1120 0 0 {name=l152 lab=vss}
T {stage 2 clocked foot} 1345 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MP3y L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l154 lab=y3}
C {lab_pin.sym} 1580 30 0 0 {name=l155 lab=q3}
C {lab_pin.sym} 1580 0 0 0 {name=l156 lab=vdd}
T {stage 3 pull-up, drives the output} 1605 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MN3k3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 0 {name=l157 lab=q3}
C {lab_pin.sym} 1540 160 0 1 {name=l158 lab=clk}
C {lab_pin.sym} 1580 190 0 0 {name=l159 lab=o3}
C {lab_pin.sym} 1580 160 0 0 {name=l160 lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 1605 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 320 0 0 {name=MN3y L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l161 lab=o3}
C {lab_pin.sym} 1540 320 0 1 {name=l162 lab=y3}
C {lab_pin.sym} 1580 350 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1580 320 0 0 {name=l164 lab=vss}
T {stage 3 pull-down} 1605 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPq2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1800 0 0 1 {name=l166 lab=q2b}
C {lab_pin.sym} 1840 30 0 0 {name=l167 lab=q2}
C {lab_pin.sym} 1840 0 0 0 {name=l168 lab=vdd}
T {internal q2 into flop 1, keeps pck load off the loop} 1865 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 160 0 0 {name=MNq2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 130 0 0 {name=l169 lab=q2}
C {lab_pin.sym} 1800 160 0 1 {name=l170 lab=q2b}
C {lab_pin.sym} 1840 190 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1840 160 0 0 {name=l172 lab=vss}
T {internal q2 into flop 1, keeps pck load off the loop} 1865 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 320 0 0 {name=MPpka L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1800 320 0 1 {name=l174 lab=q2b}
C {lab_pin.sym} 1840 350 0 0 {name=l175 lab=pck}
C {lab_pin.sym} 1840 320 0 0 {name=l176 lab=vdd}
T {drives 7 counter flops and the route} 1865 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 480 0 0 {name=MPpkb L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 450 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1800 480 0 1 {name=l178 lab=rstb}
C {lab_pin.sym} 1840 510 0 0 {name=l179 lab=pck}
C {lab_pin.sym} 1840 480 0 0 {name=l180 lab=vdd}
T {drives 7 counter flops and the route} 1865 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 640 0 0 {name=MNpka L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 610 0 0 {name=l181 lab=pck}
C {lab_pin.sym} 1800 640 0 1 {name=l182 lab=q2b}
C {lab_pin.sym} 1840 670 0 0 {name=l183 lab=npk}
C {lab_pin.sym} 1840 640 0 0 {name=l184 lab=vss}
T {drives 7 counter flops and the route} 1865 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=MNpkb L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l185 lab=npk}
C {lab_pin.sym} 1800 800 0 1 {name=l186 lab=rstb}
C {lab_pin.sym} 1840 830 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l188 lab=vss}
T {drives 7 counter flops and the route} 1865 835 0 0 0.2 0.2 {}
T {rst holds q2 and pck high. With mc high the prescaler then waits one ck edge
into a divide-by-5 cycle, so the first pck edge comes on the fourth ck edge after rst falls.} -400 -300 0 0 0.25 0.25 {}
C {capa.sym} 1820 960 0 0 {name=Cpck m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 930 0 0 {name=l189 lab=pck}
C {lab_pin.sym} 1820 990 0 0 {name=l190 lab=vss}
T {pck wire to both counters, short route} 1845 995 0 0 0.2 0.2 {}
