v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco.sch: starved three-stage ring with MIM bands
------------------------------------------------------------} -600 -760 0 0 0.4 0.4 {}
T {en stops only the ring. The converter, its mirror and vg keep running in standby,
so vctl sees no charge step at wake. The tail gates (vt) are parked at vss.
The mirror puts about 0.5 mA into vg (tt, mid-rail), so the tail mirror is nearly 1:1. Noise in
vg reaches the three tails in phase and sets the ring's close-in phase noise.} 1200 -700 0 0 0.25 0.25 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=vctl}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=band[4:0]}
C {ipin.sym} -600 250 0 0 {name=p3 lab=en}
C {ipin.sym} -600 0 0 0 {name=p4 lab=ibias}
C {opin.sym} 3100 -250 0 0 {name=p5 lab=ck}
C {iopin.sym} -600 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -600 -520 0 1 {name=p7 lab=vss}

T {control to current} 0 -560 0 0 0.3 0.3 {}
N -600 -200 80 -200 {lab=vctl}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 -200 0 0 {name=M4 L=0.9 W=0.45 nf=1 mult=8 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 120 -200 0 1 {name=l1 lab=vss}
T {native, so 0.3 VDD is still strong inversion; its square law
bends up where the ring's f(I) bends down; W/L sets Kvco,
about 340 MHz/V at tt; eight in parallel, 8x current for noise} -400 -320 0 0 0.2 0.2 {}
N 120 -170 120 -130 {lab=cs}
C {lab_wire.sym} 120 -150 0 0 {name=l155 lab=cs}
C {sky130_fd_pr/res_high_po_5p73.sym} 120 -100 0 0 {name=R1 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 40 -100 0 0 {name=R2 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -130 0 0 {name=l178 lab=cs}
C {lab_pin.sym} 20 -100 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 40 -70 0 0 {name=l180 lab=vss}
T {R1 || R2, 65 ohm, light degeneration; it trims the current
at the top of the window and takes about a point off the gain
spread. Two resistors, because mult does not divide a kit
resistor in simulation.} -400 -140 0 0 0.2 0.2 {}
N 120 -230 120 -300 {lab=cd}
N 120 -330 120 -300 {lab=cd}
N 80 -360 40 -360 {lab=cd}
N 40 -360 40 -300 {lab=cd}
N 40 -300 120 -300 {lab=cd}
N 120 -300 260 -300 {lab=cd}
N 260 -300 260 -230 {lab=cd}
N 260 -300 380 -300 {lab=cd}
N 380 -300 420 -300 {lab=cd}
C {lab_wire.sym} 190 -300 0 0 {name=l154 lab=cd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -360 0 0 {name=M6 L=0.5 W=16 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -390 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 120 -360 0 1 {name=l5 lab=vdd}
T {lvt diode, keeps M4 in saturation at 0.7 VDD and 1.71 V;
eight in parallel, as M4} -400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=M5 L=2 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 260 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 260 -200 0 1 {name=l8 lab=vss}
T {floor, 8:1 from M3, rises with temperature} 160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M21 L=3 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -200 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -170 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 380 -200 0 1 {name=l11 lab=vss}
N 380 -300 380 -230 {lab=cd}
T {floor at full drive, falls with temperature;
L = 3 sets its share against M5 so the held band stays put;
scaled with M4 and M5, so the split is unchanged} 320 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -360 0 0 {name=M7 L=0.5 W=16 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -390 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 500 -360 0 1 {name=l13 lab=vdd}
T {1:1 mirror} 540 -400 0 0 0.2 0.2 {}
N 460 -360 420 -360 {lab=cd}
N 420 -360 420 -300 {lab=cd}
N 500 -330 500 -260 {lab=vg}
N 500 -260 500 -230 {lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=M8 L=0.3 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -170 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 -200 0 1 {name=l15 lab=vss}
T {tail master, the tails are 1.41 times wider. Its flicker noise
reaches every tail in phase, so it is kept large and the ratio small.
L stays at 0.3 to track the tails over temperature.} 420 -30 0 0 0.2 0.2 {}
N 460 -200 440 -200 {lab=vg}
N 440 -200 440 -260 {lab=vg}
N 440 -260 500 -260 {lab=vg}
N 500 -260 600 -260 {lab=vg}
C {lab_wire.sym} 550 -260 0 0 {name=l156 lab=vg}
N 600 -260 600 -230 {lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -170 0 1 {name=l16 lab=vss}
T {0.45 pF, gives the tail gates their charge at wake} 560 -140 0 0 0.2 0.2 {}

T {tail gate switch} 700 -560 0 0 0.3 0.3 {}
N 600 -260 700 -260 {lab=vg}
N 700 -260 700 -320 {lab=vg}
N 700 -320 800 -320 {lab=vg}
N 800 -320 900 -320 {lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 780 -290 0 0 {name=M9 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -290 0 0 {name=l17 lab=en}
C {lab_pin.sym} 800 -290 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -290 0 0 {name=M10 L=0.15 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -290 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 900 -290 0 1 {name=l20 lab=vdd}
T {pass gate, carries no dc. Two in parallel for its channel noise
on vt at ss_hot; four stiffen vt and raise the gain spread.} 760 -480 0 0 0.2 0.2 {}
N 800 -260 800 -200 {lab=vt}
N 900 -260 900 -200 {lab=vt}
N 800 -200 900 -200 {lab=vt}
N 900 -200 1000 -200 {lab=vt}
N 1000 -200 1000 -160 {lab=vt}
N 1000 -200 1100 -200 {lab=vt}
C {lab_wire.sym} 950 -200 0 0 {name=l21 lab=vt}
C {sky130_fd_pr/nfet_01v8.sym} 980 -130 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -130 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1000 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1000 -130 0 1 {name=l24 lab=vss}
T {parks vt at vss in standby} 880 -60 0 0 0.2 0.2 {}

T {ring stages} 1500 -560 0 0 0.3 0.3 {}
N 1100 -200 1100 -20 {lab=vt}
N 1100 -20 1140 -20 {lab=vt}
N 1140 -20 1640 -20 {lab=vt}
N 1640 -20 2140 -20 {lab=vt}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M13 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M14 L=0.3 W=45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1220 -70 0 1 {name=l29 lab=vss}
N 1220 -270 1220 -250 {lab=n1}
N 1220 -250 1220 -230 {lab=n1}
N 1220 -170 1220 -130 {lab=s1}
C {lab_wire.sym} 1220 -150 0 0 {name=l157 lab=s1}
N 1180 -300 1160 -300 {lab=n3}
N 1160 -300 1160 -250 {lab=n3}
N 1160 -250 1160 -200 {lab=n3}
N 1160 -200 1180 -200 {lab=n3}
N 1180 -100 1140 -100 {lab=vt}
N 1140 -100 1140 -20 {lab=vt}
N 1220 -250 1420 -250 {lab=n1}
N 1420 -250 1660 -250 {lab=n1}
C {lab_wire.sym} 1320 -250 0 0 {name=l30 lab=n1}
T {pull-up, twice the nmos width, L = 0.3 for flicker noise} 1240 -380 0 0 0.2 0.2 {}
T {switch, L = 0.3 for flicker noise} 1240 -210 0 0 0.2 0.2 {}
T {tail, 1.41 x M8, sets the
frequency of every band} 1240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 1420 -120 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l33 lab=vss}
N 1420 -250 1420 -180 {lab=n1}
T {holds n1 low in standby} 1440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M15 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1720 -300 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M16 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M17 L=0.3 W=45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1720 -70 0 1 {name=l38 lab=vss}
N 1720 -270 1720 -250 {lab=n2}
N 1720 -250 1720 -230 {lab=n2}
N 1720 -170 1720 -130 {lab=s2}
C {lab_wire.sym} 1720 -150 0 0 {name=l158 lab=s2}
N 1680 -300 1660 -300 {lab=n1}
N 1660 -300 1660 -250 {lab=n1}
N 1660 -250 1660 -200 {lab=n1}
N 1660 -200 1680 -200 {lab=n1}
N 1680 -100 1640 -100 {lab=vt}
N 1640 -100 1640 -20 {lab=vt}
N 1720 -250 2160 -250 {lab=n2}
C {lab_wire.sym} 1900 -250 0 0 {name=l39 lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=M18 L=0.3 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M19 L=0.3 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -200 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M20 L=0.3 W=45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2220 -70 0 1 {name=l44 lab=vss}
N 2220 -270 2220 -250 {lab=n3}
N 2220 -250 2220 -230 {lab=n3}
N 2220 -170 2220 -130 {lab=s3}
C {lab_wire.sym} 2220 -150 0 0 {name=l159 lab=s3}
N 2180 -300 2160 -300 {lab=n2}
N 2160 -300 2160 -250 {lab=n2}
N 2160 -250 2160 -200 {lab=n2}
N 2160 -200 2180 -200 {lab=n2}
N 2180 -100 2140 -100 {lab=vt}
N 2140 -100 2140 -20 {lab=vt}
N 2220 -250 2300 -250 {lab=n3}
N 2300 -250 2300 -420 {lab=n3}
N 2300 -420 1120 -420 {lab=n3}
N 1120 -420 1120 -250 {lab=n3}
N 1120 -250 1160 -250 {lab=n3}
N 2300 -250 2420 -250 {lab=n3}
N 2420 -250 2660 -250 {lab=n3}
C {lab_wire.sym} 1700 -420 0 0 {name=l45 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -330 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -330 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2420 -360 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2420 -330 0 1 {name=l48 lab=vdd}
N 2420 -300 2420 -250 {lab=n3}
T {holds n3 high in standby, so ck stays high} 2340 -480 0 0 0.2 0.2 {}

T {clock tap} 2700 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2720 -300 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2720 -200 0 1 {name=l52 lab=vss}
N 2680 -300 2660 -300 {lab=n3}
N 2660 -300 2660 -250 {lab=n3}
N 2660 -250 2660 -200 {lab=n3}
N 2660 -200 2680 -200 {lab=n3}
N 2720 -270 2720 -250 {lab=ckb}
N 2720 -250 2720 -230 {lab=ckb}
N 2720 -250 2860 -250 {lab=ckb}
C {lab_wire.sym} 2790 -250 0 0 {name=l160 lab=ckb}
T {taps n3 lightly} 2640 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M58 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2920 -300 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=M59 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2920 -200 0 1 {name=l56 lab=vss}
N 2880 -300 2860 -300 {lab=ckb}
N 2860 -300 2860 -250 {lab=ckb}
N 2860 -250 2860 -200 {lab=ckb}
N 2860 -200 2880 -200 {lab=ckb}
N 2920 -270 2920 -250 {lab=ck}
N 2920 -250 2920 -230 {lab=ck}
N 2920 -250 3000 -250 {lab=ck}
N 3000 -250 3100 -250 {lab=ck}
N 3000 -250 3000 -230 {lab=ck}
T {drives outbuf and presc45} 2860 -420 0 0 0.2 0.2 {}
C {capa.sym} 3000 -200 0 0 {name=C30 m=1 value=5f}
C {lab_pin.sym} 3000 -170 0 1 {name=l57 lab=vss}
T {ck route to outbuf and presc45, about 5 fF} 2960 -130 0 0 0.2 0.2 {}

T {ibias and en} -400 -40 0 0 0.3 0.3 {}
N -600 0 -260 0 {lab=ibias}
N -260 0 -200 0 {lab=ibias}
N -200 0 -200 30 {lab=ibias}
N -240 60 -260 60 {lab=ibias}
N -260 60 -260 0 {lab=ibias}
N -200 0 -100 0 {lab=ibias}
N -100 0 -100 30 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} -220 60 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 90 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -200 60 0 1 {name=l59 lab=vss}
T {ibias diode, 10 uA, runs in standby; L = 2 for flicker} -180 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 60 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 90 0 1 {name=l60 lab=vss}
T {50 fF, keeps kickback off the ibias route} -60 40 0 0 0.2 0.2 {}
N -600 250 -260 250 {lab=en}
N -260 200 -260 250 {lab=en}
N -260 250 -260 300 {lab=en}
N -240 200 -260 200 {lab=en}
N -260 300 -240 300 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -220 200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -200 200 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -220 300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -200 300 0 1 {name=l64 lab=vss}
N -200 230 -200 250 {lab=enb}
N -200 250 -200 270 {lab=enb}
N -200 250 -100 250 {lab=enb}
C {lab_pin.sym} -100 250 0 1 {name=l65 lab=enb}
T {en inverter, static} -160 300 0 0 0.2 0.2 {}

T {band decode, a set bit removes its capacitors} -600 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 600 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -580 600 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 700 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 730 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -580 700 0 1 {name=l69 lab=vss}
N -620 600 -640 600 {lab=band[0]}
N -640 600 -640 650 {lab=band[0]}
N -640 650 -640 700 {lab=band[0]}
N -640 700 -620 700 {lab=band[0]}
N -640 650 -680 650 {lab=band[0]}
C {lab_pin.sym} -680 650 0 0 {name=l70 lab=band[0]}
N -580 630 -580 650 {lab=bandb0}
N -580 650 -580 670 {lab=bandb0}
N -580 650 -520 650 {lab=bandb0}
C {lab_pin.sym} -520 650 0 1 {name=l71 lab=bandb0}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -280 600 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 730 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -280 700 0 1 {name=l75 lab=vss}
N -320 600 -340 600 {lab=band[1]}
N -340 600 -340 650 {lab=band[1]}
N -340 650 -340 700 {lab=band[1]}
N -340 700 -320 700 {lab=band[1]}
N -340 650 -380 650 {lab=band[1]}
C {lab_pin.sym} -380 650 0 0 {name=l76 lab=band[1]}
N -280 630 -280 650 {lab=bandb1}
N -280 650 -280 670 {lab=bandb1}
N -280 650 -220 650 {lab=bandb1}
C {lab_pin.sym} -220 650 0 1 {name=l77 lab=bandb1}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l81 lab=vss}
N -20 600 -40 600 {lab=band[2]}
N -40 600 -40 650 {lab=band[2]}
N -40 650 -40 700 {lab=band[2]}
N -40 700 -20 700 {lab=band[2]}
N -40 650 -80 650 {lab=band[2]}
C {lab_pin.sym} -80 650 0 0 {name=l82 lab=band[2]}
N 20 630 20 650 {lab=bandb2}
N 20 650 20 670 {lab=bandb2}
N 20 650 80 650 {lab=bandb2}
C {lab_pin.sym} 80 650 0 1 {name=l83 lab=bandb2}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l87 lab=vss}
N 280 600 260 600 {lab=band[3]}
N 260 600 260 650 {lab=band[3]}
N 260 650 260 700 {lab=band[3]}
N 260 700 280 700 {lab=band[3]}
N 260 650 220 650 {lab=band[3]}
C {lab_pin.sym} 220 650 0 0 {name=l88 lab=band[3]}
N 320 630 320 650 {lab=bandb3}
N 320 650 320 670 {lab=bandb3}
N 320 650 380 650 {lab=bandb3}
C {lab_pin.sym} 380 650 0 1 {name=l89 lab=bandb3}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l93 lab=vss}
N 580 600 560 600 {lab=band[4]}
N 560 600 560 650 {lab=band[4]}
N 560 650 560 700 {lab=band[4]}
N 560 700 580 700 {lab=band[4]}
N 560 650 520 650 {lab=band[4]}
C {lab_pin.sym} 520 650 0 0 {name=l94 lab=band[4]}
N 620 630 620 650 {lab=bandb4}
N 620 650 620 670 {lab=bandb4}
N 620 650 680 650 {lab=bandb4}
C {lab_pin.sym} 680 650 0 1 {name=l95 lab=bandb4}
T {static decode, minimum size} -600 780 0 0 0.2 0.2 {}

T {capacitor banks, unit 1.25 x 1.25 um (about 3.9 fF), binary weights} 1100 840 0 0 0.3 0.3 {}
T {Switches are 0.5 um wide per unit, except bits 2 and 4 at 0.25 um. An off switch loads
its node with its drain capacitance through the MIM unit, and that fixed load sets the
reach of band 31 at ss_hot. Bit 3 keeps 0.5 um because it is in circuit in the bands near
1 GHz at tt, where a narrower switch raised the gain spread. A 0.5 um switch keeps its on
resistance under a tenth of the unit's reactance at 1.5 GHz, and the 0.25 um ones under a
fifth. The banks set the band step, about 3% at tt.} 2100 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 940 0 0 {name=l96 lab=n1}
N 1100 940 1200 940 {lab=n1}
N 1200 940 1400 940 {lab=n1}
N 1400 940 1600 940 {lab=n1}
N 1600 940 1800 940 {lab=n1}
N 1800 940 2000 940 {lab=n1}
N 1200 940 1200 970 {lab=n1}
N 1400 940 1400 970 {lab=n1}
N 1600 940 1600 970 {lab=n1}
N 1800 940 1800 970 {lab=n1}
N 2000 940 2000 970 {lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C6 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=C7 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
N 1200 1030 1200 1060 {lab=cap1_0}
C {lab_wire.sym} 1200 1045 0 0 {name=l161 lab=cap1_0}
N 1400 1030 1400 1060 {lab=cap1_1}
C {lab_wire.sym} 1400 1045 0 0 {name=l162 lab=cap1_1}
N 1600 1030 1600 1060 {lab=cap1_2}
C {lab_wire.sym} 1600 1045 0 0 {name=l163 lab=cap1_2}
N 1800 1030 1800 1060 {lab=cap1_3}
C {lab_wire.sym} 1800 1045 0 0 {name=l164 lab=cap1_3}
N 2000 1030 2000 1060 {lab=cap1_4}
C {lab_wire.sym} 2000 1045 0 0 {name=l165 lab=cap1_4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1090 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1090 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1090 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1090 0 0 {name=M40 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1090 0 0 {name=M41 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1090 0 0 {name=l97 lab=bandb0}
C {lab_pin.sym} 1360 1090 0 0 {name=l98 lab=bandb1}
C {lab_pin.sym} 1560 1090 0 0 {name=l99 lab=bandb2}
C {lab_pin.sym} 1760 1090 0 0 {name=l100 lab=bandb3}
C {lab_pin.sym} 1960 1090 0 0 {name=l101 lab=bandb4}
C {lab_pin.sym} 1200 1120 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1400 1120 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1600 1120 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1800 1120 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2000 1120 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1200 1090 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1400 1090 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1600 1090 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1800 1090 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2000 1090 0 1 {name=l111 lab=vss}
T {bit 2, 0.25 um per unit, less off load} 1500 1150 0 0 0.15 0.15 {}
T {bit 4, 0.25 um per unit, less off load} 1900 1150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1240 0 0 {name=l112 lab=n2}
N 1100 1240 1200 1240 {lab=n2}
N 1200 1240 1400 1240 {lab=n2}
N 1400 1240 1600 1240 {lab=n2}
N 1600 1240 1800 1240 {lab=n2}
N 1800 1240 2000 1240 {lab=n2}
N 1200 1240 1200 1270 {lab=n2}
N 1400 1240 1400 1270 {lab=n2}
N 1600 1240 1600 1270 {lab=n2}
N 1800 1240 1800 1270 {lab=n2}
N 2000 1240 2000 1270 {lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=C8 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=C9 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=C10 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1300 0 0 {name=C11 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=C12 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
N 1200 1330 1200 1360 {lab=cap2_0}
C {lab_wire.sym} 1200 1345 0 0 {name=l166 lab=cap2_0}
N 1400 1330 1400 1360 {lab=cap2_1}
C {lab_wire.sym} 1400 1345 0 0 {name=l167 lab=cap2_1}
N 1600 1330 1600 1360 {lab=cap2_2}
C {lab_wire.sym} 1600 1345 0 0 {name=l168 lab=cap2_2}
N 1800 1330 1800 1360 {lab=cap2_3}
C {lab_wire.sym} 1800 1345 0 0 {name=l169 lab=cap2_3}
N 2000 1330 2000 1360 {lab=cap2_4}
C {lab_wire.sym} 2000 1345 0 0 {name=l170 lab=cap2_4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1390 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1390 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1390 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1390 0 0 {name=M45 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1390 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1390 0 0 {name=l113 lab=bandb0}
C {lab_pin.sym} 1360 1390 0 0 {name=l114 lab=bandb1}
C {lab_pin.sym} 1560 1390 0 0 {name=l115 lab=bandb2}
C {lab_pin.sym} 1760 1390 0 0 {name=l116 lab=bandb3}
C {lab_pin.sym} 1960 1390 0 0 {name=l117 lab=bandb4}
C {lab_pin.sym} 1200 1420 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1400 1420 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1600 1420 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1800 1420 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2000 1420 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1200 1390 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1400 1390 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1600 1390 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1800 1390 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2000 1390 0 1 {name=l127 lab=vss}
T {bit 2, 0.25 um per unit, less off load} 1500 1450 0 0 0.15 0.15 {}
T {bit 4, 0.25 um per unit, less off load} 1900 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1540 0 0 {name=l128 lab=n3}
N 1100 1540 1200 1540 {lab=n3}
N 1200 1540 1400 1540 {lab=n3}
N 1400 1540 1600 1540 {lab=n3}
N 1600 1540 1800 1540 {lab=n3}
N 1800 1540 2000 1540 {lab=n3}
N 1200 1540 1200 1570 {lab=n3}
N 1400 1540 1400 1570 {lab=n3}
N 1600 1540 1600 1570 {lab=n3}
N 1800 1540 1800 1570 {lab=n3}
N 2000 1540 2000 1570 {lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=C13 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C14 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C15 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=C16 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=C17 model=cap_mim_m3_1 W=1.25 L=1.25 MF=16 spiceprefix=X}
N 1200 1630 1200 1660 {lab=cap3_0}
C {lab_wire.sym} 1200 1645 0 0 {name=l171 lab=cap3_0}
N 1400 1630 1400 1660 {lab=cap3_1}
C {lab_wire.sym} 1400 1645 0 0 {name=l172 lab=cap3_1}
N 1600 1630 1600 1660 {lab=cap3_2}
C {lab_wire.sym} 1600 1645 0 0 {name=l173 lab=cap3_2}
N 1800 1630 1800 1660 {lab=cap3_3}
C {lab_wire.sym} 1800 1645 0 0 {name=l174 lab=cap3_3}
N 2000 1630 2000 1660 {lab=cap3_4}
C {lab_wire.sym} 2000 1645 0 0 {name=l175 lab=cap3_4}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1690 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1690 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1690 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1690 0 0 {name=M50 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1690 0 0 {name=M51 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1690 0 0 {name=l129 lab=bandb0}
C {lab_pin.sym} 1360 1690 0 0 {name=l130 lab=bandb1}
C {lab_pin.sym} 1560 1690 0 0 {name=l131 lab=bandb2}
C {lab_pin.sym} 1760 1690 0 0 {name=l132 lab=bandb3}
C {lab_pin.sym} 1960 1690 0 0 {name=l133 lab=bandb4}
C {lab_pin.sym} 1200 1720 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1400 1720 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1600 1720 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1800 1720 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2000 1720 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1200 1690 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1400 1690 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1600 1690 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1800 1690 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2000 1690 0 1 {name=l143 lab=vss}
T {bit 2, 0.25 um per unit, less off load} 1500 1750 0 0 0.15 0.15 {}
T {bit 4, 0.25 um per unit, less off load} 1900 1750 0 0 0.15 0.15 {}

T {dummy loads, match the n3 tap} 2640 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 2720 100 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2720 200 0 1 {name=l147 lab=vss}
N 2680 100 2660 100 {lab=n1}
N 2660 100 2660 150 {lab=n1}
N 2660 150 2660 200 {lab=n1}
N 2660 200 2680 200 {lab=n1}
N 2660 150 2620 150 {lab=n1}
C {lab_pin.sym} 2620 150 0 0 {name=l148 lab=n1}
N 2720 130 2720 150 {lab=spare1}
N 2720 150 2720 170 {lab=spare1}
C {lab_wire.sym} 2720 150 0 0 {name=l176 lab=spare1}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=M54 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2920 100 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l152 lab=vss}
N 2880 100 2860 100 {lab=n2}
N 2860 100 2860 150 {lab=n2}
N 2860 150 2860 200 {lab=n2}
N 2860 200 2880 200 {lab=n2}
N 2860 150 2820 150 {lab=n2}
C {lab_pin.sym} 2820 150 0 0 {name=l153 lab=n2}
N 2920 130 2920 150 {lab=spare2}
N 2920 150 2920 170 {lab=spare2}
C {lab_wire.sym} 2920 150 0 0 {name=l177 lab=spare2}
