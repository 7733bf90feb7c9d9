v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
outbuf.sch: tapered inverter chain into 100 fF
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_M1_D lab=b1}
C {lab_pin.sym} 380 0 0 0 {name=l_M1_G lab=ck}
C {lab_pin.sym} 420 -30 0 1 {name=l_M1_S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l_M1_B lab=vdd}
T {light first stage, it loads the ring} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l_M2_D lab=b1}
C {lab_pin.sym} 380 140 0 0 {name=l_M2_G lab=ck}
C {lab_pin.sym} 420 170 0 1 {name=l_M2_S lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l_M2_B lab=vss}
T {light first stage, it loads the ring} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l_M3_D lab=b2}
C {lab_pin.sym} 380 280 0 0 {name=l_M3_G lab=b1}
C {lab_pin.sym} 420 250 0 1 {name=l_M3_S lab=vdd}
C {lab_pin.sym} 420 280 0 1 {name=l_M3_B lab=vdd}
T {taper of 3} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l_M4_D lab=b2}
C {lab_pin.sym} 380 420 0 0 {name=l_M4_G lab=b1}
C {lab_pin.sym} 420 450 0 1 {name=l_M4_S lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l_M4_B lab=vss}
T {taper of 3} 540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=M5 L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l_M5_D lab=out}
C {lab_pin.sym} 380 560 0 0 {name=l_M5_G lab=b2}
C {lab_pin.sym} 420 530 0 1 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 420 560 0 1 {name=l_M5_B lab=vdd}
T {taper of 3, drives 100 fF with about 60 ps edges} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M6 L=0.15 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l_M6_D lab=out}
C {lab_pin.sym} 380 700 0 0 {name=l_M6_G lab=b2}
C {lab_pin.sym} 420 730 0 1 {name=l_M6_S lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l_M6_B lab=vss}
T {taper of 3, drives 100 fF with about 60 ps edges} 540 690 0 0 0.2 0.2 {}
C {capa.sym} 400 840 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 400 810 1 0 {name=l_C1_p lab=out}
C {lab_pin.sym} 400 870 3 0 {name=l_C1_m lab=vss}
T {out leaves the IP, about 10 fF of route} 540 830 0 0 0.2 0.2 {}
