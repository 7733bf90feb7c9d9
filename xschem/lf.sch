v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lf.sch: loop filter with boost switch and preset ladder
------------------------------------------------------------} -600 -780 0 0 0.4 0.4 {}
T {Released, the ladder floats to vdd, so M22 and M23 see Vgs = -vctl
and leak only junction current into vctl and C1.} 700 220 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=vctl}
C {ipin.sym} -600 -200 0 0 {name=p2 lab=preset[1:0]}
C {ipin.sym} -600 -160 0 0 {name=p3 lab=boost}
C {iopin.sym} -600 -120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -600 -80 0 1 {name=p5 lab=vss}
T {filter} -100 -600 0 0 0.3 0.3 {}
N -600 -400 0 -400 {lab=vctl}
N 0 -400 600 -400 {lab=vctl}
N 600 -400 720 -400 {lab=vctl}
N 720 -400 900 -400 {lab=vctl}
N 0 -400 0 -310 {lab=vctl}
N 600 -400 600 -330 {lab=vctl}
N 720 -400 720 -330 {lab=vctl}
N 900 -400 900 -330 {lab=vctl}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -280 0 0 {name=R1 L=21.9 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -280 0 0 {name=l1 lab=vss}
T {R/2.75 kept in boost. R1 and R2 together have the length and ends of two of the pump's Rref units} -380 -300 0 0 0.2 0.2 {}
N 0 -250 0 -180 {lab=mid}
N 0 -180 0 -130 {lab=mid}
N 0 -180 240 -180 {lab=mid}
N 240 -180 440 -180 {lab=mid}
N 240 -180 240 -130 {lab=mid}
N 440 -180 440 -130 {lab=mid}
C {lab_wire.sym} 120 -180 0 0 {name=l2 lab=mid}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=R2 L=41.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
T {0.64 R, shorted by M1 and M2 in boost, so R/2.75 with 4 Icp settles relock fastest (boost sweep)} -380 -120 0 0 0.2 0.2 {}
N 0 -70 0 -20 {lab=top}
N 0 -20 0 30 {lab=top}
N 0 -20 240 -20 {lab=top}
N 240 -20 440 -20 {lab=top}
N 440 -20 900 -20 {lab=top}
N 240 -70 240 -20 {lab=top}
N 440 -70 440 -20 {lab=top}
C {lab_wire.sym} 120 -20 0 0 {name=l4 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=44.6 L=44.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 90 3 0 {name=l5 lab=vss}
T {C1 = 24 pF in six 4 pF units, zero near fc/5.5} -380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -270 3 0 {name=l6 lab=vss}
T {C2 = 0.2 pF, about 0.3 pF on vctl with pump,
ring and route, small for the boosted margin} 420 -560 0 0 0.2 0.2 {}
C {capa.sym} 720 -300 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 720 -270 3 0 {name=l7 lab=vss}
T {route to pump and ring,
about 200 um} 680 -490 0 0 0.2 0.2 {}
T {boost switch} 200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -100 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l8 lab=boost_t}
C {lab_pin.sym} 240 -100 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -100 0 0 {name=M2 L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -100 0 0 {name=l10 lab=boost_b}
C {lab_pin.sym} 440 -100 0 1 {name=l11 lab=vdd}
T {M1 lvt, M2 lvt at its least L; the pair is
2% of R2 at ss, 1.71 V, -40 C} 160 80 0 0 0.2 0.2 {}
T {switch dummies} 200 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 240 0 0 {name=M26 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 240 0 0 {name=l94 lab=boost_b}
C {lab_pin.sym} 240 240 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 240 210 0 1 {name=l96 lab=top}
C {lab_pin.sym} 240 270 0 1 {name=l97 lab=top}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 240 0 0 {name=M27 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 240 0 0 {name=l98 lab=boost_b}
C {lab_pin.sym} 380 240 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 380 210 0 1 {name=l100 lab=top}
C {lab_pin.sym} 380 270 0 1 {name=l101 lab=top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 240 0 0 {name=M28 L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 240 0 0 {name=l102 lab=boost_t}
C {lab_pin.sym} 500 240 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 500 210 0 1 {name=l104 lab=top}
C {lab_pin.sym} 500 270 0 1 {name=l105 lab=top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 240 0 0 {name=M29 L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 240 0 0 {name=l106 lab=boost_t}
C {lab_pin.sym} 620 240 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 620 210 0 1 {name=l108 lab=top}
C {lab_pin.sym} 620 270 0 1 {name=l109 lab=top}
T {M26 to M29 are half of M1 and M2, drain and source shorted,
gated on the opposite phase, so together they take up the channel
and overlap charge that M1 and M2 release when boost falls.
All four sit on C1's side. M1 and M2 tie mid to top until the
last of them opens, and then put most of their charge on C1; a
dummy on mid moved vctl by up to 40 mV at that edge.} 160 320 0 0 0.2 0.2 {}
T {preset pass gates} 760 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -300 2 1 {name=M22 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -300 0 0 {name=l12 lab=on}
C {lab_pin.sym} 900 -300 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -50 0 0 {name=M23 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -50 0 0 {name=l14 lab=on}
C {lab_pin.sym} 900 -50 0 1 {name=l15 lab=vss}
T {M22 and M23 lvt, conduct at 0.55 VDD at 1.71 V;
M23 presets C1 directly, not through R} 700 40 0 0 0.2 0.2 {}
N 900 -270 900 -180 {lab=sel}
N 900 -180 900 -80 {lab=sel}
N 900 -180 1120 -180 {lab=sel}
N 1120 -180 1280 -180 {lab=sel}
N 1280 -180 1420 -180 {lab=sel}
N 1420 -180 1580 -180 {lab=sel}
C {lab_wire.sym} 1000 -180 0 0 {name=l16 lab=sel}
T {tap select} 1100 -640 0 0 0.3 0.3 {}
T {lvt pairs pass 0.45 to 0.55 VDD at 1.71 V;
the PMOS are at their least L} 1100 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -420 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -420 0 0 {name=l17 lab=preset[1]}
C {lab_pin.sym} 1120 -420 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -420 0 0 {name=M15 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -420 0 0 {name=l19 lab=p1_b}
C {lab_pin.sym} 1280 -420 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -420 0 0 {name=M16 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -420 0 0 {name=l21 lab=p1_b}
C {lab_pin.sym} 1420 -420 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -420 0 0 {name=M17 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 -420 0 0 {name=l23 lab=preset[1]}
C {lab_pin.sym} 1580 -420 0 1 {name=l24 lab=vdd}
N 1040 -480 1120 -480 {lab=t55}
N 1120 -480 1280 -480 {lab=t55}
N 1120 -480 1120 -450 {lab=t55}
N 1280 -480 1280 -450 {lab=t55}
C {lab_pin.sym} 1040 -480 0 0 {name=l25 lab=t55}
N 1420 -480 1580 -480 {lab=t45}
N 1580 -480 1660 -480 {lab=t45}
N 1420 -480 1420 -450 {lab=t45}
N 1580 -480 1580 -450 {lab=t45}
C {lab_pin.sym} 1660 -480 0 1 {name=l26 lab=t45}
N 1120 -390 1120 -360 {lab=n45}
N 1280 -390 1280 -360 {lab=n45}
N 1420 -390 1420 -360 {lab=n45}
N 1580 -390 1580 -360 {lab=n45}
N 1120 -360 1280 -360 {lab=n45}
N 1280 -360 1420 -360 {lab=n45}
N 1420 -360 1580 -360 {lab=n45}
N 1120 -360 1120 -300 {lab=n45}
N 1120 -300 1280 -300 {lab=n45}
N 1120 -300 1120 -270 {lab=n45}
N 1280 -300 1280 -270 {lab=n45}
C {lab_wire.sym} 1360 -360 0 0 {name=l27 lab=n45}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -240 0 0 {name=M18 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -240 0 0 {name=l28 lab=preset[0]}
C {lab_pin.sym} 1120 -240 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -240 0 0 {name=M19 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -240 0 0 {name=l30 lab=p0_b}
C {lab_pin.sym} 1280 -240 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -240 0 0 {name=M20 L=0.35 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 0 {name=l32 lab=p0_b}
C {lab_pin.sym} 1420 -240 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -240 0 0 {name=M21 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 -240 0 0 {name=l34 lab=preset[0]}
C {lab_pin.sym} 1580 -240 0 1 {name=l35 lab=vdd}
N 1420 -300 1580 -300 {lab=t50}
N 1580 -300 1660 -300 {lab=t50}
N 1420 -300 1420 -270 {lab=t50}
N 1580 -300 1580 -270 {lab=t50}
C {lab_pin.sym} 1660 -300 0 1 {name=l36 lab=t50}
N 1120 -210 1120 -180 {lab=sel}
N 1280 -210 1280 -180 {lab=sel}
N 1420 -210 1420 -180 {lab=sel}
N 1580 -210 1580 -180 {lab=sel}
T {11: t55   01: t45   10: t50   00: released} 1100 -120 0 0 0.2 0.2 {}
T {ladder} 1900 -700 0 0 0.3 0.3 {}
T {20 equal 1 kohm units
set the taps} 2100 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -590 1 0 {name=l37 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -560 0 0 {name=R22 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -560 0 0 {name=l38 lab=vss}
N 2000 -530 2000 -490 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -460 0 0 {name=R21 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -460 0 0 {name=l39 lab=vss}
N 2000 -430 2000 -390 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -360 0 0 {name=R20 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -360 0 0 {name=l40 lab=vss}
N 2000 -330 2000 -290 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -260 0 0 {name=R19 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -260 0 0 {name=l41 lab=vss}
N 2000 -230 2000 -190 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -160 0 0 {name=R18 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -160 0 0 {name=l42 lab=vss}
N 2000 -130 2000 -90 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -60 0 0 {name=R17 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -60 0 0 {name=l43 lab=vss}
N 2000 -30 2000 10 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 40 0 0 {name=R16 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 40 0 0 {name=l44 lab=vss}
N 2000 70 2000 110 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 140 0 0 {name=R15 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 140 0 0 {name=l45 lab=vss}
N 2000 170 2000 210 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 240 0 0 {name=R14 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 240 0 0 {name=l46 lab=vss}
N 2000 270 2000 290 {lab=t55}
N 2000 290 2000 310 {lab=t55}
N 2000 290 2080 290 {lab=t55}
C {lab_pin.sym} 2080 290 0 1 {name=l47 lab=t55}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 340 0 0 {name=R13 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 340 0 0 {name=l48 lab=vss}
N 2000 370 2000 390 {lab=t50}
N 2000 390 2000 410 {lab=t50}
N 2000 390 2080 390 {lab=t50}
C {lab_pin.sym} 2080 390 0 1 {name=l49 lab=t50}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 440 0 0 {name=R12 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 440 0 0 {name=l50 lab=vss}
N 2000 470 2000 490 {lab=t45}
N 2000 490 2000 510 {lab=t45}
N 2000 490 2080 490 {lab=t45}
C {lab_pin.sym} 2080 490 0 1 {name=l51 lab=t45}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 540 0 0 {name=R11 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 540 0 0 {name=l52 lab=vss}
N 2000 570 2000 610 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 640 0 0 {name=R10 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 640 0 0 {name=l53 lab=vss}
N 2000 670 2000 710 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 740 0 0 {name=R9 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 740 0 0 {name=l54 lab=vss}
N 2000 770 2000 810 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 840 0 0 {name=R8 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 840 0 0 {name=l55 lab=vss}
N 2000 870 2000 910 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 940 0 0 {name=R7 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 940 0 0 {name=l56 lab=vss}
N 2000 970 2000 1010 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1040 0 0 {name=R6 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1040 0 0 {name=l57 lab=vss}
N 2000 1070 2000 1110 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1140 0 0 {name=R5 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1140 0 0 {name=l58 lab=vss}
N 2000 1170 2000 1210 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1240 0 0 {name=R4 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1240 0 0 {name=l59 lab=vss}
N 2000 1270 2000 1310 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 1340 0 0 {name=R3 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 1340 0 0 {name=l60 lab=vss}
N 2000 1370 2000 1400 {lab=lb}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1430 0 0 {name=M13 L=0.15 W=24 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 1430 0 0 {name=l61 lab=on}
C {lab_pin.sym} 2000 1430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2000 1460 3 0 {name=l63 lab=vss}
T {M13 opens the ladder in release;
25 ohm against 20 kohm} 2100 1410 0 0 0.2 0.2 {}
T {decode} 2500 -700 0 0 0.3 0.3 {}
T {minimum inverters} 2760 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -530 1 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2620 -500 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -380 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -350 3 0 {name=l66 lab=vss}
C {lab_pin.sym} 2620 -380 0 1 {name=l67 lab=vss}
N 2580 -500 2580 -440 {lab=boost}
N 2580 -440 2580 -380 {lab=boost}
N 2520 -440 2580 -440 {lab=boost}
C {lab_pin.sym} 2520 -440 0 0 {name=l68 lab=boost}
N 2620 -470 2620 -440 {lab=boost_b}
N 2620 -440 2620 -410 {lab=boost_b}
N 2620 -440 2700 -440 {lab=boost_b}
C {lab_pin.sym} 2700 -440 0 1 {name=l69 lab=boost_b}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -530 1 0 {name=l110 lab=vdd}
C {lab_pin.sym} 3020 -500 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -380 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -350 3 0 {name=l112 lab=vss}
C {lab_pin.sym} 3020 -380 0 1 {name=l113 lab=vss}
N 2980 -500 2980 -440 {lab=boost_b}
N 2980 -440 2980 -380 {lab=boost_b}
N 2920 -440 2980 -440 {lab=boost_b}
C {lab_pin.sym} 2920 -440 0 0 {name=l114 lab=boost_b}
N 3020 -470 3020 -440 {lab=boost_t}
N 3020 -440 3020 -410 {lab=boost_t}
N 3020 -440 3100 -440 {lab=boost_t}
C {lab_pin.sym} 3100 -440 0 1 {name=l115 lab=boost_t}
T {boost_b and boost_t each drive about 0.2 pF
of switch and dummy gates; the boost pin
sees one 4/2 inverter} 2760 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 1 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2620 -200 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -50 3 0 {name=l72 lab=vss}
C {lab_pin.sym} 2620 -80 0 1 {name=l73 lab=vss}
N 2580 -200 2580 -140 {lab=preset[0]}
N 2580 -140 2580 -80 {lab=preset[0]}
N 2520 -140 2580 -140 {lab=preset[0]}
C {lab_pin.sym} 2520 -140 0 0 {name=l74 lab=preset[0]}
N 2620 -170 2620 -140 {lab=p0_b}
N 2620 -140 2620 -110 {lab=p0_b}
N 2620 -140 2700 -140 {lab=p0_b}
C {lab_pin.sym} 2700 -140 0 1 {name=l75 lab=p0_b}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 1 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2620 100 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 250 3 0 {name=l78 lab=vss}
C {lab_pin.sym} 2620 220 0 1 {name=l79 lab=vss}
N 2580 100 2580 160 {lab=preset[1]}
N 2580 160 2580 220 {lab=preset[1]}
N 2520 160 2580 160 {lab=preset[1]}
C {lab_pin.sym} 2520 160 0 0 {name=l80 lab=preset[1]}
N 2620 130 2620 160 {lab=p1_b}
N 2620 160 2620 190 {lab=p1_b}
N 2620 160 2700 160 {lab=p1_b}
C {lab_pin.sym} 2700 160 0 1 {name=l81 lab=p1_b}
T {NAND2, on = preset[1] or preset[0];
the series pair at twice the width} 2900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 400 0 0 {name=l82 lab=p0_b}
C {lab_pin.sym} 2620 370 1 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2620 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2760 400 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 400 0 0 {name=l85 lab=p1_b}
C {lab_pin.sym} 2780 370 1 0 {name=l86 lab=vdd}
C {lab_pin.sym} 2780 400 0 1 {name=l87 lab=vdd}
N 2620 430 2620 460 {lab=on}
N 2620 460 2620 490 {lab=on}
N 2620 460 2780 460 {lab=on}
N 2780 430 2780 460 {lab=on}
N 2780 460 2860 460 {lab=on}
C {lab_pin.sym} 2860 460 0 1 {name=l88 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 520 0 0 {name=l89 lab=p0_b}
C {lab_pin.sym} 2620 520 0 1 {name=l90 lab=vss}
N 2620 550 2620 610 {lab=nand}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 640 0 0 {name=l91 lab=p1_b}
C {lab_pin.sym} 2620 640 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2620 670 3 0 {name=l93 lab=vss}
