v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pfd.sch: tristate phase-frequency detector
----------------------------------------------------------------} 0 -700 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=fdiv}
C {ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {opin.sym} 0 120 0 0 {name=p4 lab=up}
C {opin.sym} 0 160 0 0 {name=p5 lab=upb}
C {opin.sym} 0 200 0 0 {name=p6 lab=dn}
C {opin.sym} 0 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {up flop} 400 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_pre_ck_up L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {precharges x while the clock is low} 440 6 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MP_pre_rst_up L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 140 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {opens the precharge path during reset} 440 146 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN_clr_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 300 0 1 {name=l3 sig_type=std_logic lab=vss}
T {clears x, twice the precharge stack for a fast reset} 440 306 0 0 0.2 0.2 {}
N 420 -30 420 -60 {lab=vdd}
C {lab_pin.sym} 420 -60 3 0 {name=l4 sig_type=std_logic lab=vdd}
N 420 30 420 110 {lab=pre_up}
N 420 170 420 270 {lab=x_up}
N 420 330 420 360 {lab=vss}
C {lab_pin.sym} 420 360 1 0 {name=l5 sig_type=std_logic lab=vss}
N 360 0 380 0 {lab=ref}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=ref}
N 360 140 380 140 {lab=rst}
C {lab_pin.sym} 360 140 0 0 {name=l7 sig_type=std_logic lab=rst}
N 360 300 380 300 {lab=rst}
C {lab_pin.sym} 360 300 0 0 {name=l8 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP_qb_up L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {lvt turns on early in the x fall, 60 ps off t_on} 1040 6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MN_ck_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 160 0 1 {name=l10 sig_type=std_logic lab=vss}
T {evaluate stack, overrides the keeper on the clock edge} 1040 166 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN_x_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l11 sig_type=std_logic lab=vss}
T {evaluate stack, same size as the clocked device} 1040 306 0 0 0.2 0.2 {}
N 1020 -30 1020 -60 {lab=vdd}
N 420 -60 1020 -60 {lab=vdd}
N 1020 30 1020 130 {lab=qb_up}
N 1020 190 1020 270 {lab=stack_up}
N 1020 330 1020 360 {lab=vss}
N 420 360 1020 360 {lab=vss}
N 960 160 980 160 {lab=ref}
C {lab_pin.sym} 960 160 0 0 {name=l12 sig_type=std_logic lab=ref}
N 420 220 700 220 {lab=x_up}
N 700 220 700 0 {lab=x_up}
N 700 0 980 0 {lab=x_up}
N 700 220 700 300 {lab=x_up}
N 700 300 980 300 {lab=x_up}
C {lab_pin.sym} 700 220 0 0 {name=l13 sig_type=std_logic lab=x_up}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP_inv_up L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {internal q, 4/3 drives the NAND, the predriver and the pass gate into an 8/4 stage} 1540 6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MN_inv_up L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 160 0 1 {name=l15 sig_type=std_logic lab=vss}
T {internal q pull-down, fast q fall shortens t_on} 1540 166 0 0 0.2 0.2 {}
N 1520 -30 1520 -60 {lab=vdd}
N 1020 -60 1520 -60 {lab=vdd}
N 1520 30 1520 130 {lab=q_up}
N 1520 190 1520 360 {lab=vss}
N 1020 360 1520 360 {lab=vss}
N 1020 80 1400 80 {lab=qb_up}
N 1400 0 1400 160 {lab=qb_up}
N 1400 0 1480 0 {lab=qb_up}
N 1400 160 1480 160 {lab=qb_up}
C {lab_pin.sym} 1400 80 0 0 {name=l16 sig_type=std_logic lab=qb_up}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP_keep_up L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {weak keeper, long so the evaluate stack wins} 2140 6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MN_keep_up L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 160 0 1 {name=l18 sig_type=std_logic lab=vss}
T {weak keeper holds qb low through long acquisition pulses} 2140 166 0 0 0.2 0.2 {}
N 2120 -30 2120 -60 {lab=vdd}
N 1520 -60 2120 -60 {lab=vdd}
N 2120 30 2120 130 {lab=qb_up}
C {lab_pin.sym} 2120 80 0 1 {name=l19 sig_type=std_logic lab=qb_up}
N 2120 190 2120 360 {lab=vss}
N 1520 360 2120 360 {lab=vss}
N 1520 80 2020 80 {lab=q_up}
N 2020 0 2020 160 {lab=q_up}
N 2020 0 2080 0 {lab=q_up}
N 2020 160 2080 160 {lab=q_up}
C {lab_pin.sym} 2020 80 0 0 {name=l20 sig_type=std_logic lab=q_up}
T {dn flop} 400 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP_pre_ck_dn L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 800 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {precharges x while the clock is low} 440 806 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 940 0 0 {name=MP_pre_rst_dn L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 940 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {opens the precharge path during reset} 440 946 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MN_clr_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {clears x, twice the precharge stack for a fast reset} 440 1106 0 0 0.2 0.2 {}
N 420 770 420 740 {lab=vdd}
C {lab_pin.sym} 420 740 3 0 {name=l24 sig_type=std_logic lab=vdd}
N 420 830 420 910 {lab=pre_dn}
N 420 970 420 1070 {lab=x_dn}
N 420 1130 420 1160 {lab=vss}
C {lab_pin.sym} 420 1160 1 0 {name=l25 sig_type=std_logic lab=vss}
N 360 800 380 800 {lab=fdiv}
C {lab_pin.sym} 360 800 0 0 {name=l26 sig_type=std_logic lab=fdiv}
N 360 940 380 940 {lab=rst}
C {lab_pin.sym} 360 940 0 0 {name=l27 sig_type=std_logic lab=rst}
N 360 1100 380 1100 {lab=rst}
C {lab_pin.sym} 360 1100 0 0 {name=l28 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MP_qb_dn L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 800 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {lvt turns on early in the x fall, 60 ps off t_on} 1040 806 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MN_ck_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 960 0 1 {name=l30 sig_type=std_logic lab=vss}
T {evaluate stack, overrides the keeper on the clock edge} 1040 966 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MN_x_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {evaluate stack, same size as the clocked device} 1040 1106 0 0 0.2 0.2 {}
N 1020 770 1020 740 {lab=vdd}
N 420 740 1020 740 {lab=vdd}
N 1020 830 1020 930 {lab=qb_dn}
N 1020 990 1020 1070 {lab=stack_dn}
N 1020 1130 1020 1160 {lab=vss}
N 420 1160 1020 1160 {lab=vss}
N 960 960 980 960 {lab=fdiv}
C {lab_pin.sym} 960 960 0 0 {name=l32 sig_type=std_logic lab=fdiv}
N 420 1020 700 1020 {lab=x_dn}
N 700 1020 700 800 {lab=x_dn}
N 700 800 980 800 {lab=x_dn}
N 700 1020 700 1100 {lab=x_dn}
N 700 1100 980 1100 {lab=x_dn}
C {lab_pin.sym} 700 1020 0 0 {name=l33 sig_type=std_logic lab=x_dn}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MP_inv_dn L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 800 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {internal q, 4/3 drives the NAND, the predriver and the pass gate into an 8/4 stage} 1540 806 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MN_inv_dn L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 960 0 1 {name=l35 sig_type=std_logic lab=vss}
T {internal q pull-down, fast q fall shortens t_on} 1540 966 0 0 0.2 0.2 {}
N 1520 770 1520 740 {lab=vdd}
N 1020 740 1520 740 {lab=vdd}
N 1520 830 1520 930 {lab=q_dn}
N 1520 990 1520 1160 {lab=vss}
N 1020 1160 1520 1160 {lab=vss}
N 1020 880 1400 880 {lab=qb_dn}
N 1400 800 1400 960 {lab=qb_dn}
N 1400 800 1480 800 {lab=qb_dn}
N 1400 960 1480 960 {lab=qb_dn}
C {lab_pin.sym} 1400 880 0 0 {name=l36 sig_type=std_logic lab=qb_dn}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MP_keep_dn L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 800 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {weak keeper, long so the evaluate stack wins} 2140 806 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MN_keep_dn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 960 0 1 {name=l38 sig_type=std_logic lab=vss}
T {weak keeper holds qb low through long acquisition pulses} 2140 966 0 0 0.2 0.2 {}
N 2120 770 2120 740 {lab=vdd}
N 1520 740 2120 740 {lab=vdd}
N 2120 830 2120 930 {lab=qb_dn}
C {lab_pin.sym} 2120 880 0 1 {name=l39 sig_type=std_logic lab=qb_dn}
N 2120 990 2120 1160 {lab=vss}
N 1520 1160 2120 1160 {lab=vss}
N 1520 880 2020 880 {lab=q_dn}
N 2020 800 2020 960 {lab=q_dn}
N 2020 800 2080 800 {lab=q_dn}
N 2020 960 2080 960 {lab=q_dn}
C {lab_pin.sym} 2020 880 0 0 {name=l40 sig_type=std_logic lab=q_dn}
T {up outputs} 2800 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP_buf_up L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 0 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {true-path predriver, 3/1.5 keeps it level with the pass gate} 2840 6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MN_buf_up L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP_out_up L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {8/4 into 10 fF of pump gates and the wire, sized as its three neighbours} 3240 6 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 160 0 0 {name=MN_out_up L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 160 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2820 -30 2820 -60 {lab=vdd}
N 3220 -30 3220 -60 {lab=vdd}
N 2820 -60 3220 -60 {lab=vdd}
C {lab_pin.sym} 2820 -60 3 0 {name=l45 sig_type=std_logic lab=vdd}
N 2820 190 2820 220 {lab=vss}
N 3220 190 3220 220 {lab=vss}
N 2820 220 3220 220 {lab=vss}
C {lab_pin.sym} 2820 220 1 0 {name=l46 sig_type=std_logic lab=vss}
N 2780 0 2780 160 {lab=q_up}
N 2760 80 2780 80 {lab=q_up}
C {lab_pin.sym} 2760 80 0 0 {name=l47 sig_type=std_logic lab=q_up}
N 2820 30 2820 130 {lab=qi_up}
N 2820 80 3140 80 {lab=qi_up}
N 3140 0 3140 160 {lab=qi_up}
N 3140 0 3180 0 {lab=qi_up}
N 3140 160 3180 160 {lab=qi_up}
N 3220 30 3220 130 {lab=up}
N 3220 80 3320 80 {lab=up}
C {lab_pin.sym} 3320 80 0 1 {name=l48 sig_type=std_logic lab=up}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MP_tg_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 400 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {always-on pass gate stands in for one inverter delay} 2840 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MN_tg_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 560 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2760 400 2780 400 {lab=vss}
C {lab_pin.sym} 2760 400 0 0 {name=l51 sig_type=std_logic lab=vss}
N 2760 560 2780 560 {lab=vdd}
C {lab_pin.sym} 2760 560 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 2820 370 2820 350 {lab=q_up}
C {lab_pin.sym} 2820 350 0 1 {name=l53 sig_type=std_logic lab=q_up}
N 2820 590 2820 610 {lab=q_up}
C {lab_pin.sym} 2820 610 0 1 {name=l54 sig_type=std_logic lab=q_up}
N 2820 430 2820 530 {lab=qt_up}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MP_outb_up L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 400 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {8/4 into 11 to 14 fF of pump gates and the wire} 3240 406 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 560 0 0 {name=MN_outb_up L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 560 0 1 {name=l56 sig_type=std_logic lab=vss}
N 3220 370 3220 340 {lab=vdd}
C {lab_pin.sym} 3220 340 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 3220 590 3220 620 {lab=vss}
C {lab_pin.sym} 3220 620 1 0 {name=l58 sig_type=std_logic lab=vss}
N 2820 480 3140 480 {lab=qt_up}
N 3140 400 3140 560 {lab=qt_up}
N 3140 400 3180 400 {lab=qt_up}
N 3140 560 3180 560 {lab=qt_up}
N 3220 430 3220 530 {lab=upb}
N 3220 480 3320 480 {lab=upb}
C {lab_pin.sym} 3320 480 0 1 {name=l59 sig_type=std_logic lab=upb}
T {dn outputs} 2800 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MP_buf_dn L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 900 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {true-path predriver, 3/1.5 keeps it level with the pass gate} 2840 906 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1060 0 0 {name=MN_buf_dn L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1060 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MP_out_dn L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 900 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {8/4 into 8 fF of pump gates and the wire, same stage as up} 3240 906 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1060 0 0 {name=MN_out_dn L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1060 0 1 {name=l65 sig_type=std_logic lab=vss}
N 2820 870 2820 840 {lab=vdd}
N 3220 870 3220 840 {lab=vdd}
N 2820 840 3220 840 {lab=vdd}
C {lab_pin.sym} 2820 840 3 0 {name=l66 sig_type=std_logic lab=vdd}
N 2820 1090 2820 1120 {lab=vss}
N 3220 1090 3220 1120 {lab=vss}
N 2820 1120 3220 1120 {lab=vss}
C {lab_pin.sym} 2820 1120 1 0 {name=l67 sig_type=std_logic lab=vss}
N 2780 900 2780 1060 {lab=q_dn}
N 2760 980 2780 980 {lab=q_dn}
C {lab_pin.sym} 2760 980 0 0 {name=l68 sig_type=std_logic lab=q_dn}
N 2820 930 2820 1030 {lab=qi_dn}
N 2820 980 3140 980 {lab=qi_dn}
N 3140 900 3140 1060 {lab=qi_dn}
N 3140 900 3180 900 {lab=qi_dn}
N 3140 1060 3180 1060 {lab=qi_dn}
N 3220 930 3220 1030 {lab=dn}
N 3220 980 3320 980 {lab=dn}
C {lab_pin.sym} 3320 980 0 1 {name=l69 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=MP_tg_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1300 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {always-on pass gate stands in for one inverter delay} 2840 1306 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1460 0 0 {name=MN_tg_dn L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1460 0 1 {name=l71 sig_type=std_logic lab=vss}
N 2760 1300 2780 1300 {lab=vss}
C {lab_pin.sym} 2760 1300 0 0 {name=l72 sig_type=std_logic lab=vss}
N 2760 1460 2780 1460 {lab=vdd}
C {lab_pin.sym} 2760 1460 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 2820 1270 2820 1250 {lab=q_dn}
C {lab_pin.sym} 2820 1250 0 1 {name=l74 sig_type=std_logic lab=q_dn}
N 2820 1490 2820 1510 {lab=q_dn}
C {lab_pin.sym} 2820 1510 0 1 {name=l75 sig_type=std_logic lab=q_dn}
N 2820 1330 2820 1430 {lab=qt_dn}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1300 0 0 {name=MP_outb_dn L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1300 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {8/4 into 12 fF of pump gates and the wire, same stage as upb} 3240 1306 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1460 0 0 {name=MN_outb_dn L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1460 0 1 {name=l77 sig_type=std_logic lab=vss}
N 3220 1270 3220 1240 {lab=vdd}
C {lab_pin.sym} 3220 1240 3 0 {name=l78 sig_type=std_logic lab=vdd}
N 3220 1490 3220 1520 {lab=vss}
C {lab_pin.sym} 3220 1520 1 0 {name=l79 sig_type=std_logic lab=vss}
N 2820 1380 3140 1380 {lab=qt_dn}
N 3140 1300 3140 1460 {lab=qt_dn}
N 3140 1300 3180 1300 {lab=qt_dn}
N 3140 1460 3180 1460 {lab=qt_dn}
N 3220 1330 3220 1430 {lab=dnb}
N 3220 1380 3320 1380 {lab=dnb}
C {lab_pin.sym} 3320 1380 0 1 {name=l80 sig_type=std_logic lab=dnb}
T {reset gate and delay} 400 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MP_and_a L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1700 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {NAND of both internal outputs} 440 1706 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1700 0 0 {name=MP_and_b L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1700 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1860 0 0 {name=MN_and_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1860 0 1 {name=l85 sig_type=std_logic lab=vss}
T {NAND series stack, twice the pull-up} 440 1866 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MN_and_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2000 0 1 {name=l86 sig_type=std_logic lab=vss}
N 420 1670 420 1640 {lab=vdd}
N 620 1670 620 1640 {lab=vdd}
N 420 1640 620 1640 {lab=vdd}
C {lab_pin.sym} 420 1640 3 0 {name=l87 sig_type=std_logic lab=vdd}
N 420 1730 420 1830 {lab=both_b}
N 620 1730 620 1780 {lab=both_b}
N 420 1780 620 1780 {lab=both_b}
N 420 1890 420 1970 {lab=and_mid}
N 420 2030 420 2060 {lab=vss}
C {lab_pin.sym} 420 2060 1 0 {name=l88 sig_type=std_logic lab=vss}
N 360 1700 380 1700 {lab=q_up}
C {lab_pin.sym} 360 1700 0 0 {name=l89 sig_type=std_logic lab=q_up}
N 360 1860 380 1860 {lab=q_up}
C {lab_pin.sym} 360 1860 0 0 {name=l90 sig_type=std_logic lab=q_up}
N 560 1700 580 1700 {lab=q_dn}
C {lab_pin.sym} 560 1700 0 0 {name=l91 sig_type=std_logic lab=q_dn}
N 360 2000 380 2000 {lab=q_dn}
C {lab_pin.sym} 360 2000 0 0 {name=l92 sig_type=std_logic lab=q_dn}
N 620 1780 820 1780 {lab=both_b}
C {lab_pin.sym} 820 1780 0 1 {name=l93 sig_type=std_logic lab=both_b}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1700 0 0 {name=MP_delay_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1700 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 1340 1706 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1860 0 0 {name=MN_delay_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1860 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1700 0 0 {name=MP_delay_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1700 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1860 0 0 {name=MN_delay_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1860 0 1 {name=l97 sig_type=std_logic lab=vss}
N 1320 1670 1320 1640 {lab=vdd}
N 1720 1670 1720 1640 {lab=vdd}
N 1320 1640 1720 1640 {lab=vdd}
C {lab_pin.sym} 1320 1640 3 0 {name=l98 sig_type=std_logic lab=vdd}
N 1320 1890 1320 1920 {lab=vss}
N 1720 1890 1720 1920 {lab=vss}
N 1320 1920 1720 1920 {lab=vss}
C {lab_pin.sym} 1320 1920 1 0 {name=l99 sig_type=std_logic lab=vss}
N 1280 1700 1280 1860 {lab=both_b}
N 1260 1780 1280 1780 {lab=both_b}
C {lab_pin.sym} 1260 1780 0 0 {name=l100 sig_type=std_logic lab=both_b}
N 1320 1730 1320 1830 {lab=delay_1}
N 1320 1780 1640 1780 {lab=delay_1}
N 1640 1700 1640 1860 {lab=delay_1}
N 1640 1700 1680 1700 {lab=delay_1}
N 1640 1860 1680 1860 {lab=delay_1}
N 1720 1730 1720 1830 {lab=both_delayed}
N 1720 1780 1820 1780 {lab=both_delayed}
C {lab_pin.sym} 1820 1780 0 1 {name=l101 sig_type=std_logic lab=both_delayed}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1700 0 0 {name=MP_rst_a L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1700 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {rst = both high or en low, drives both clear devices} 2340 1706 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1700 0 0 {name=MP_rst_b L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1700 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1860 0 0 {name=MN_rst_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1860 0 1 {name=l104 sig_type=std_logic lab=vss}
T {NAND series stack, twice the pull-up} 2340 1866 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2000 0 0 {name=MN_rst_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 2000 0 1 {name=l105 sig_type=std_logic lab=vss}
T {en low holds both flops in reset} 2340 2006 0 0 0.2 0.2 {}
N 2320 1670 2320 1640 {lab=vdd}
N 2520 1670 2520 1640 {lab=vdd}
N 2320 1640 2520 1640 {lab=vdd}
C {lab_pin.sym} 2320 1640 3 0 {name=l106 sig_type=std_logic lab=vdd}
N 2320 1730 2320 1830 {lab=rst}
N 2520 1730 2520 1780 {lab=rst}
N 2320 1780 2520 1780 {lab=rst}
N 2320 1890 2320 1970 {lab=rst_mid}
N 2320 2030 2320 2060 {lab=vss}
C {lab_pin.sym} 2320 2060 1 0 {name=l107 sig_type=std_logic lab=vss}
N 2260 1700 2280 1700 {lab=both_delayed}
C {lab_pin.sym} 2260 1700 0 0 {name=l108 sig_type=std_logic lab=both_delayed}
N 2260 1860 2280 1860 {lab=both_delayed}
C {lab_pin.sym} 2260 1860 0 0 {name=l109 sig_type=std_logic lab=both_delayed}
N 2460 1700 2480 1700 {lab=en}
C {lab_pin.sym} 2460 1700 0 0 {name=l110 sig_type=std_logic lab=en}
N 2260 2000 2280 2000 {lab=en}
C {lab_pin.sym} 2260 2000 0 0 {name=l111 sig_type=std_logic lab=en}
N 2520 1780 2720 1780 {lab=rst}
C {lab_pin.sym} 2720 1780 0 1 {name=l112 sig_type=std_logic lab=rst}
