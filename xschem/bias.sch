v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch: beta-multiplier bias with start-up
--------------------------------------------------------} -600 -800 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p88 lab=en}
C {opin.sym} -600 -370 0 0 {name=p89 lab=ibias_cp}
C {opin.sym} -600 -340 0 0 {name=p90 lab=ibias_vco}
C {iopin.sym} -600 -310 0 0 {name=p91 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {core diode, L = 2 for low lambda} 40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {K = 4 units of M1} 340 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 150 0 0 {name=R1 L=35.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 120 0 1 {name=l9 lab=nr}
C {lab_pin.sym} 320 180 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 300 150 0 1 {name=l11 lab=vss}
T {L set for 10.0 uA out at tt} 360 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 280 -200 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 320 -170 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 320 -200 0 0 {name=l15 lab=vdd}
T {lvt diode, VSG 0.75 V at tt leaves headroom at 1.71 V} 340 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M4 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -20 -300 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l18 lab=n4}
C {lab_pin.sym} 20 -300 0 0 {name=l19 lab=vdd}
T {mirror into M1, same as M3} 40 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M5 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l20 lab=n4}
C {lab_pin.sym} -20 -150 0 1 {name=l21 lab=vbc}
C {lab_pin.sym} 20 -120 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 -150 0 0 {name=l23 lab=vdd}
T {cascode, holds M4 at the VSD of the outputs} 40 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=vbc}
C {lab_pin.sym} 580 0 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=vss}
T {copy of M1} 640 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l29 lab=vbc}
C {lab_pin.sym} 620 -170 0 0 {name=l30 lab=vbc}
C {lab_pin.sym} 620 -200 0 0 {name=l31 lab=vdd}
T {W/L 1/8 of M3, mirrors get 0.26 to 0.57 V of VSD} 640 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M8 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 880 -200 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 920 -170 0 0 {name=l34 lab=ncp}
C {lab_pin.sym} 920 -200 0 0 {name=l35 lab=vdd}
T {ibias_cp mirror, 1:1 with M4} 940 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M9 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l36 lab=ncp}
C {lab_pin.sym} 880 0 0 1 {name=l37 lab=vbc}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=ibias_cp}
C {lab_pin.sym} 920 0 0 0 {name=l39 lab=vdd}
T {cascode, wide for a low Vdsat} 940 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M10 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1180 -200 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} 1220 -170 0 0 {name=l42 lab=nvco}
C {lab_pin.sym} 1220 -200 0 0 {name=l43 lab=vdd}
T {ibias_vco mirror, 1:1 with M4} 1240 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M11 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l44 lab=nvco}
C {lab_pin.sym} 1180 0 0 1 {name=l45 lab=vbc}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=ibias_vco}
C {lab_pin.sym} 1220 0 0 0 {name=l47 lab=vdd}
T {cascode, wide for a low Vdsat} 1240 35 0 0 0.2 0.2 {}
C {capa.sym} 940 200 0 0 {name=C1 m=1 value=8f}
C {lab_pin.sym} 940 170 0 1 {name=l48 lab=ibias_cp}
C {lab_pin.sym} 940 230 0 1 {name=l49 lab=vss}
T {route to the pump, about 150 um} 980 235 0 0 0.2 0.2 {}
C {capa.sym} 1240 200 0 0 {name=C2 m=1 value=8f}
C {lab_pin.sym} 1240 170 0 1 {name=l50 lab=ibias_vco}
C {lab_pin.sym} 1240 230 0 1 {name=l51 lab=vss}
T {route to the ring, about 150 um} 1280 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -20 -500 0 1 {name=l53 lab=en}
C {lab_pin.sym} 20 -470 0 0 {name=l54 lab=en_b}
C {lab_pin.sym} 20 -500 0 0 {name=l55 lab=vdd}
T {minimum inverter} 40 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l56 lab=en_b}
C {lab_pin.sym} -20 -380 0 1 {name=l57 lab=en}
C {lab_pin.sym} 20 -350 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 20 -380 0 0 {name=l59 lab=vss}
T {minimum inverter} 40 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 280 -500 0 1 {name=l61 lab=en}
C {lab_pin.sym} 320 -470 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 320 -500 0 0 {name=l63 lab=vdd}
T {off: holds vbp at vdd} 340 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -410 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 280 -380 0 1 {name=l65 lab=en_b}
C {lab_pin.sym} 320 -350 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 320 -380 0 0 {name=l67 lab=vss}
T {off: holds vbn at vss} 340 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M16 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 580 -500 0 1 {name=l69 lab=en_b}
C {lab_pin.sym} 620 -470 0 0 {name=l70 lab=kick}
C {lab_pin.sym} 620 -500 0 0 {name=l71 lab=vdd}
T {weak pull-up, 1 to 2 uA} 640 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=M17 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -410 0 0 {name=l72 lab=kick}
C {lab_pin.sym} 580 -380 0 1 {name=l73 lab=vbn}
C {lab_pin.sym} 620 -350 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 -380 0 0 {name=l75 lab=vss}
T {copy of M1, sinks 6 to 17 uA once running} 640 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -410 0 0 {name=l76 lab=kick}
C {lab_pin.sym} 880 -380 0 1 {name=l77 lab=en_b}
C {lab_pin.sym} 920 -350 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 920 -380 0 0 {name=l79 lab=vss}
T {off: holds kick low} 940 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 1180 -380 0 1 {name=l81 lab=kick}
C {lab_pin.sym} 1220 -350 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 -380 0 0 {name=l83 lab=vss}
T {pulls vbp down until the core runs} 1240 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -380 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 0 {name=l84 lab=vbc}
C {lab_pin.sym} 1480 -380 0 1 {name=l85 lab=kick}
C {lab_pin.sym} 1520 -350 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1520 -380 0 0 {name=l87 lab=vss}
T {opens the cascodes at start} 1540 -345 0 0 0.2 0.2 {}
