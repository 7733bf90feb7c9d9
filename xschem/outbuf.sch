v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch - tapered inverter chain into 100 fF} -600 -500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ck}
C {opin.sym} -600 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -480 30 0 0 {name=l6 lab=b1}
C {lab_pin.sym} -520 0 0 1 {name=l7 lab=ck}
C {lab_pin.sym} -480 0 0 0 {name=l8 lab=vdd}
T {light first stage, it loads the ring} -455 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 150 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 120 0 0 {name=l9 lab=b1}
C {lab_pin.sym} -480 180 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -520 150 0 1 {name=l11 lab=ck}
C {lab_pin.sym} -480 150 0 0 {name=l12 lab=vss}
T {light first stage, it loads the ring} -455 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=b2}
C {lab_pin.sym} -20 0 0 1 {name=l15 lab=b1}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
T {taper of 3} 45 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 20 180 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 150 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 20 150 0 0 {name=l20 lab=vss}
T {taper of 3} 45 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l22 lab=out}
C {lab_pin.sym} 480 0 0 1 {name=l23 lab=b2}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
T {taper of 3, drives 100 fF with about 60 ps edges} 545 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M6 L=0.15 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l25 lab=out}
C {lab_pin.sym} 520 180 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 480 150 0 1 {name=l27 lab=b2}
C {lab_pin.sym} 520 150 0 0 {name=l28 lab=vss}
T {taper of 3, drives 100 fF with about 60 ps edges} 545 190 0 0 0.15 0.15 {}
C {capa.sym} 1100 0 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1100 -30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1100 30 0 0 {name=l30 lab=vss}
T {out leaves the IP, about 10 fF of route} 1145 40 0 0 0.15 0.15 {}
