v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
scount.sch: TSPC swallow counter driving the modulus
------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=pck}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=s[1:0]}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=load}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=rst}
C {opin.sym} -400 -80 0 0 {name=p5 lab=mc}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPrs L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {rst is static, minimum size} 45 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNrs L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} -20 160 0 1 {name=l6 lab=rst}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {rst is static, minimum size} 45 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPlb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 1 {name=l10 lab=load}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=loadb}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {complement for the reload gates} 45 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNlb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=loadb}
C {lab_pin.sym} -20 480 0 1 {name=l14 lab=load}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {complement for the reload gates} 45 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPc0f0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 640 0 1 {name=l18 lab=d0}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=sc00}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=vdd}
T {stage 1, 275 MHz needs little} 45 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPc0k1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=sc00}
C {lab_pin.sym} -20 800 0 1 {name=l22 lab=pck}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=xc0}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vdd}
T {stage 1 clocked pull-up} 45 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNc0f0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=xc0}
C {lab_pin.sym} -20 960 0 1 {name=l26 lab=d0}
C {lab_pin.sym} 20 990 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=vss}
T {stage 1 pull-down} 45 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPc0k2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 1120 0 1 {name=l30 lab=pck}
C {lab_pin.sym} 20 1150 0 0 {name=l31 lab=yc0}
C {lab_pin.sym} 20 1120 0 0 {name=l32 lab=vdd}
T {stage 2 precharge} 45 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNc0x L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l33 lab=yc0}
C {lab_pin.sym} 240 0 0 1 {name=l34 lab=xc0}
C {lab_pin.sym} 280 30 0 0 {name=l35 lab=mc0}
C {lab_pin.sym} 280 0 0 0 {name=l36 lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 305 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MNc0k2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l37 lab=mc0}
C {lab_pin.sym} 240 160 0 1 {name=l38 lab=pck}
C {lab_pin.sym} 280 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l40 lab=vss}
T {stage 2 clocked foot} 305 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 320 0 0 {name=MPc0y L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 240 320 0 1 {name=l42 lab=yc0}
C {lab_pin.sym} 280 350 0 0 {name=l43 lab=c0}
C {lab_pin.sym} 280 320 0 0 {name=l44 lab=vdd}
T {stage 3 pull-up, drives the output} 305 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MNc0k3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l45 lab=c0}
C {lab_pin.sym} 240 480 0 1 {name=l46 lab=pck}
C {lab_pin.sym} 280 510 0 0 {name=l47 lab=oc0}
C {lab_pin.sym} 280 480 0 0 {name=l48 lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 305 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=MNc0y L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l49 lab=oc0}
C {lab_pin.sym} 240 640 0 1 {name=l50 lab=yc0}
C {lab_pin.sym} 280 670 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l52 lab=vss}
T {stage 3 pull-down} 305 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MNc0r L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l53 lab=yc0}
C {lab_pin.sym} 240 800 0 1 {name=l54 lab=rst}
C {lab_pin.sym} 280 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=vss}
T {reset to 1, clk is held high so no fight} 305 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPc1f0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 500 0 0 1 {name=l58 lab=d1}
C {lab_pin.sym} 540 30 0 0 {name=l59 lab=sc10}
C {lab_pin.sym} 540 0 0 0 {name=l60 lab=vdd}
T {stage 1, 275 MHz needs little} 565 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MPc1k1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l61 lab=sc10}
C {lab_pin.sym} 500 160 0 1 {name=l62 lab=pck}
C {lab_pin.sym} 540 190 0 0 {name=l63 lab=xc1}
C {lab_pin.sym} 540 160 0 0 {name=l64 lab=vdd}
T {stage 1 clocked pull-up} 565 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MNc1f0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l65 lab=xc1}
C {lab_pin.sym} 500 320 0 1 {name=l66 lab=d1}
C {lab_pin.sym} 540 350 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l68 lab=vss}
T {stage 1 pull-down} 565 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MPc1k2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 500 480 0 1 {name=l70 lab=pck}
C {lab_pin.sym} 540 510 0 0 {name=l71 lab=yc1}
C {lab_pin.sym} 540 480 0 0 {name=l72 lab=vdd}
T {stage 2 precharge} 565 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MNc1x L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l73 lab=yc1}
C {lab_pin.sym} 500 640 0 1 {name=l74 lab=xc1}
C {lab_pin.sym} 540 670 0 0 {name=l75 lab=mc1}
C {lab_pin.sym} 540 640 0 0 {name=l76 lab=vss}
T {stage 2 evaluate, X on top so Y never shares charge} 565 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNc1k2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l77 lab=mc1}
C {lab_pin.sym} 500 800 0 1 {name=l78 lab=pck}
C {lab_pin.sym} 540 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l80 lab=vss}
T {stage 2 clocked foot} 565 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MPc1y L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 500 960 0 1 {name=l82 lab=yc1}
C {lab_pin.sym} 540 990 0 0 {name=l83 lab=c1}
C {lab_pin.sym} 540 960 0 0 {name=l84 lab=vdd}
T {stage 3 pull-up, drives the output} 565 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=MNc1k3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1090 0 0 {name=l85 lab=c1}
C {lab_pin.sym} 500 1120 0 1 {name=l86 lab=pck}
C {lab_pin.sym} 540 1150 0 0 {name=l87 lab=oc1}
C {lab_pin.sym} 540 1120 0 0 {name=l88 lab=vss}
T {stage 3 clocked, next to Q so Q floats while clk is low} 565 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNc1y L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l89 lab=oc1}
C {lab_pin.sym} 760 0 0 1 {name=l90 lab=yc1}
C {lab_pin.sym} 800 30 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l92 lab=vss}
T {stage 3 pull-down} 825 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MNc1r L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l93 lab=xc1}
C {lab_pin.sym} 760 160 0 1 {name=l94 lab=rst}
C {lab_pin.sym} 800 190 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l96 lab=vss}
T {reset to 0, clears X while clk is held high} 825 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MPc1r L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 760 320 0 1 {name=l98 lab=rstb}
C {lab_pin.sym} 800 350 0 0 {name=l99 lab=yc1}
C {lab_pin.sym} 800 320 0 0 {name=l100 lab=vdd}
T {reset to 0, holds Y high} 825 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPc0b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l102 lab=c0}
C {lab_pin.sym} 1060 30 0 0 {name=l103 lab=c0b}
C {lab_pin.sym} 1060 0 0 0 {name=l104 lab=vdd}
T {bit complement} 1085 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MNc0b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l105 lab=c0b}
C {lab_pin.sym} 1020 160 0 1 {name=l106 lab=c0}
C {lab_pin.sym} 1060 190 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l108 lab=vss}
T {bit complement} 1085 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MPc1b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 320 0 1 {name=l110 lab=c1}
C {lab_pin.sym} 1060 350 0 0 {name=l111 lab=c1b}
C {lab_pin.sym} 1060 320 0 0 {name=l112 lab=vdd}
T {bit complement} 1085 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MNc1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l113 lab=c1b}
C {lab_pin.sym} 1020 480 0 1 {name=l114 lab=c1}
C {lab_pin.sym} 1060 510 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l116 lab=vss}
T {bit complement} 1085 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPm1a L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l118 lab=load}
C {lab_pin.sym} 1320 30 0 0 {name=l119 lab=nm1p}
C {lab_pin.sym} 1320 0 0 0 {name=l120 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MPm1b L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 160 0 1 {name=l122 lab=s[1]}
C {lab_pin.sym} 1320 190 0 0 {name=l123 lab=nm1p}
C {lab_pin.sym} 1320 160 0 0 {name=l124 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=MPm1c L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l125 lab=nm1p}
C {lab_pin.sym} 1280 320 0 1 {name=l126 lab=loadb}
C {lab_pin.sym} 1320 350 0 0 {name=l127 lab=d1}
C {lab_pin.sym} 1320 320 0 0 {name=l128 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MPm1d L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l129 lab=nm1p}
C {lab_pin.sym} 1280 480 0 1 {name=l130 lab=c1}
C {lab_pin.sym} 1320 510 0 0 {name=l131 lab=d1}
C {lab_pin.sym} 1320 480 0 0 {name=l132 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=MPm1e L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l133 lab=nm1p}
C {lab_pin.sym} 1280 640 0 1 {name=l134 lab=c0}
C {lab_pin.sym} 1320 670 0 0 {name=l135 lab=d1}
C {lab_pin.sym} 1320 640 0 0 {name=l136 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNm1a L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l137 lab=d1}
C {lab_pin.sym} 1280 800 0 1 {name=l138 lab=load}
C {lab_pin.sym} 1320 830 0 0 {name=l139 lab=nm11}
C {lab_pin.sym} 1320 800 0 0 {name=l140 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=MNm1b L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l141 lab=nm11}
C {lab_pin.sym} 1280 960 0 1 {name=l142 lab=s[1]}
C {lab_pin.sym} 1320 990 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1320 960 0 0 {name=l144 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1120 0 0 {name=MNm1c L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 0 {name=l145 lab=d1}
C {lab_pin.sym} 1280 1120 0 1 {name=l146 lab=loadb}
C {lab_pin.sym} 1320 1150 0 0 {name=l147 lab=nm12}
C {lab_pin.sym} 1320 1120 0 0 {name=l148 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1345 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNm1d L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l149 lab=nm12}
C {lab_pin.sym} 1540 0 0 1 {name=l150 lab=c1}
C {lab_pin.sym} 1580 30 0 0 {name=l151 lab=nm13}
C {lab_pin.sym} 1580 0 0 0 {name=l152 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=MNm1e L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 0 {name=l153 lab=nm13}
C {lab_pin.sym} 1540 160 0 1 {name=l154 lab=c0}
C {lab_pin.sym} 1580 190 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1580 160 0 0 {name=l156 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 320 0 0 {name=MPm0a L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1540 320 0 1 {name=l158 lab=load}
C {lab_pin.sym} 1580 350 0 0 {name=l159 lab=nm0p}
C {lab_pin.sym} 1580 320 0 0 {name=l160 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 480 0 0 {name=MPm0b L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 450 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1540 480 0 1 {name=l162 lab=s[0]}
C {lab_pin.sym} 1580 510 0 0 {name=l163 lab=nm0p}
C {lab_pin.sym} 1580 480 0 0 {name=l164 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=MPm0c L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 610 0 0 {name=l165 lab=nm0p}
C {lab_pin.sym} 1540 640 0 1 {name=l166 lab=loadb}
C {lab_pin.sym} 1580 670 0 0 {name=l167 lab=d0}
C {lab_pin.sym} 1580 640 0 0 {name=l168 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MPm0d L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l169 lab=nm0p}
C {lab_pin.sym} 1540 800 0 1 {name=l170 lab=c1}
C {lab_pin.sym} 1580 830 0 0 {name=l171 lab=d0}
C {lab_pin.sym} 1580 800 0 0 {name=l172 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 960 0 0 {name=MPm0e L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 930 0 0 {name=l173 lab=nm0p}
C {lab_pin.sym} 1540 960 0 1 {name=l174 lab=c0b}
C {lab_pin.sym} 1580 990 0 0 {name=l175 lab=d0}
C {lab_pin.sym} 1580 960 0 0 {name=l176 lab=vdd}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1120 0 0 {name=MNm0a L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 0 {name=l177 lab=d0}
C {lab_pin.sym} 1540 1120 0 1 {name=l178 lab=load}
C {lab_pin.sym} 1580 1150 0 0 {name=l179 lab=nm01}
C {lab_pin.sym} 1580 1120 0 0 {name=l180 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1605 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNm0b L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l181 lab=nm01}
C {lab_pin.sym} 1800 0 0 1 {name=l182 lab=s[0]}
C {lab_pin.sym} 1840 30 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l184 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1865 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 160 0 0 {name=MNm0c L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 130 0 0 {name=l185 lab=d0}
C {lab_pin.sym} 1800 160 0 1 {name=l186 lab=loadb}
C {lab_pin.sym} 1840 190 0 0 {name=l187 lab=nm02}
C {lab_pin.sym} 1840 160 0 0 {name=l188 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1865 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 0 0 {name=MNm0d L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l189 lab=nm02}
C {lab_pin.sym} 1800 320 0 1 {name=l190 lab=c1}
C {lab_pin.sym} 1840 350 0 0 {name=l191 lab=nm03}
C {lab_pin.sym} 1840 320 0 0 {name=l192 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1865 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=MNm0e L=0.15 W=0.63 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 450 0 0 {name=l193 lab=nm03}
C {lab_pin.sym} 1800 480 0 1 {name=l194 lab=c0b}
C {lab_pin.sym} 1840 510 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1840 480 0 0 {name=l196 lab=vss}
T {reload or count down, stops at 0, 3 NMOS in series} 1865 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 640 0 0 {name=MPmca L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 610 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1800 640 0 1 {name=l198 lab=c1b}
C {lab_pin.sym} 1840 670 0 0 {name=l199 lab=mc}
C {lab_pin.sym} 1840 640 0 0 {name=l200 lab=vdd}
T {mc = count not 0, drives the prescaler route} 1865 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 800 0 0 {name=MPmcb L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1800 800 0 1 {name=l202 lab=c0b}
C {lab_pin.sym} 1840 830 0 0 {name=l203 lab=mc}
C {lab_pin.sym} 1840 800 0 0 {name=l204 lab=vdd}
T {mc = count not 0, drives the prescaler route} 1865 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=MNmca L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 930 0 0 {name=l205 lab=mc}
C {lab_pin.sym} 1800 960 0 1 {name=l206 lab=c1b}
C {lab_pin.sym} 1840 990 0 0 {name=l207 lab=nmc}
C {lab_pin.sym} 1840 960 0 0 {name=l208 lab=vss}
T {mc = count not 0, drives the prescaler route} 1865 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1120 0 0 {name=MNmcb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1090 0 0 {name=l209 lab=nmc}
C {lab_pin.sym} 1800 1120 0 1 {name=l210 lab=c0b}
C {lab_pin.sym} 1840 1150 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1840 1120 0 0 {name=l212 lab=vss}
T {mc = count not 0, drives the prescaler route} 1865 1155 0 0 0.2 0.2 {}
T {While rst is high the count is forced to 1, so mc is high for the first
prescaler cycle after release, which makes the first fdiv edge exactly N ck edges late.} -400 -300 0 0 0.25 0.25 {}
C {capa.sym} 2080 0 0 0 {name=Cmc m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 -30 0 0 {name=l213 lab=mc}
C {lab_pin.sym} 2080 30 0 0 {name=l214 lab=vss}
T {mc wire to the prescaler, short route} 2105 35 0 0 0.2 0.2 {}
