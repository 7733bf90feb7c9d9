v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pfd.sch: tristate phase-frequency detector
Written by xschem/draw/pfd.py. Edit the table there and rerun.
----------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 40 0 0 {name=p2 lab=fdiv}
C {ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {opin.sym} 0 120 0 0 {name=p4 lab=up}
C {opin.sym} 0 160 0 0 {name=p5 lab=upb}
C {opin.sym} 0 200 0 0 {name=p6 lab=dn}
C {opin.sym} 0 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {up flop} 400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_pre_ck_up L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_MP_pre_ck_up_D lab=pre_up}
C {lab_pin.sym} 380 0 0 0 {name=l_MP_pre_ck_up_G lab=ref}
C {lab_pin.sym} 420 -30 0 1 {name=l_MP_pre_ck_up_S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l_MP_pre_ck_up_B lab=vdd}
T {precharges x while the clock is low} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MP_pre_rst_up L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l_MP_pre_rst_up_D lab=x_up}
C {lab_pin.sym} 380 140 0 0 {name=l_MP_pre_rst_up_G lab=rst}
C {lab_pin.sym} 420 110 0 1 {name=l_MP_pre_rst_up_S lab=pre_up}
C {lab_pin.sym} 420 140 0 1 {name=l_MP_pre_rst_up_B lab=vdd}
T {opens the precharge path during reset} 540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MN_clr_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l_MN_clr_up_D lab=x_up}
C {lab_pin.sym} 380 280 0 0 {name=l_MN_clr_up_G lab=rst}
C {lab_pin.sym} 420 310 0 1 {name=l_MN_clr_up_S lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l_MN_clr_up_B lab=vss}
T {clears x, twice the precharge stack for a fast reset} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 420 0 0 {name=MP_qb_up L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l_MP_qb_up_D lab=qb_up}
C {lab_pin.sym} 380 420 0 0 {name=l_MP_qb_up_G lab=x_up}
C {lab_pin.sym} 420 390 0 1 {name=l_MP_qb_up_S lab=vdd}
C {lab_pin.sym} 420 420 0 1 {name=l_MP_qb_up_B lab=vdd}
T {lvt turns on early in the x fall, 60 ps off t_on} 540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=MN_ck_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l_MN_ck_up_D lab=qb_up}
C {lab_pin.sym} 380 560 0 0 {name=l_MN_ck_up_G lab=ref}
C {lab_pin.sym} 420 590 0 1 {name=l_MN_ck_up_S lab=stack_up}
C {lab_pin.sym} 420 560 0 1 {name=l_MN_ck_up_B lab=vss}
T {evaluate stack, overrides the keeper on the clock edge} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN_x_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l_MN_x_up_D lab=stack_up}
C {lab_pin.sym} 380 700 0 0 {name=l_MN_x_up_G lab=x_up}
C {lab_pin.sym} 420 730 0 1 {name=l_MN_x_up_S lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l_MN_x_up_B lab=vss}
T {evaluate stack, same size as the clocked device} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=MP_inv_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l_MP_inv_up_D lab=q_up}
C {lab_pin.sym} 380 840 0 0 {name=l_MP_inv_up_G lab=qb_up}
C {lab_pin.sym} 420 810 0 1 {name=l_MP_inv_up_S lab=vdd}
C {lab_pin.sym} 420 840 0 1 {name=l_MP_inv_up_B lab=vdd}
T {internal q, drives the reset NAND and both output paths} 540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=MN_inv_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l_MN_inv_up_D lab=q_up}
C {lab_pin.sym} 380 980 0 0 {name=l_MN_inv_up_G lab=qb_up}
C {lab_pin.sym} 420 1010 0 1 {name=l_MN_inv_up_S lab=vss}
C {lab_pin.sym} 420 980 0 1 {name=l_MN_inv_up_B lab=vss}
T {internal q pull-down, fast q fall shortens t_on} 540 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MP_keep_up L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l_MP_keep_up_D lab=qb_up}
C {lab_pin.sym} 380 1120 0 0 {name=l_MP_keep_up_G lab=q_up}
C {lab_pin.sym} 420 1090 0 1 {name=l_MP_keep_up_S lab=vdd}
C {lab_pin.sym} 420 1120 0 1 {name=l_MP_keep_up_B lab=vdd}
T {weak keeper, long so the evaluate stack wins} 540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=MN_keep_up L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l_MN_keep_up_D lab=qb_up}
C {lab_pin.sym} 380 1260 0 0 {name=l_MN_keep_up_G lab=q_up}
C {lab_pin.sym} 420 1290 0 1 {name=l_MN_keep_up_S lab=vss}
C {lab_pin.sym} 420 1260 0 1 {name=l_MN_keep_up_B lab=vss}
T {weak keeper holds qb low through long acquisition pulses} 540 1250 0 0 0.2 0.2 {}
T {down flop} 1200 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_pre_ck_dn L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l_MP_pre_ck_dn_D lab=pre_dn}
C {lab_pin.sym} 1180 0 0 0 {name=l_MP_pre_ck_dn_G lab=fdiv}
C {lab_pin.sym} 1220 -30 0 1 {name=l_MP_pre_ck_dn_S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l_MP_pre_ck_dn_B lab=vdd}
T {precharges x while the clock is low} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 140 0 0 {name=MP_pre_rst_dn L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_MP_pre_rst_dn_D lab=x_dn}
C {lab_pin.sym} 1180 140 0 0 {name=l_MP_pre_rst_dn_G lab=rst}
C {lab_pin.sym} 1220 110 0 1 {name=l_MP_pre_rst_dn_S lab=pre_dn}
C {lab_pin.sym} 1220 140 0 1 {name=l_MP_pre_rst_dn_B lab=vdd}
T {opens the precharge path during reset} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=MN_clr_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l_MN_clr_dn_D lab=x_dn}
C {lab_pin.sym} 1180 280 0 0 {name=l_MN_clr_dn_G lab=rst}
C {lab_pin.sym} 1220 310 0 1 {name=l_MN_clr_dn_S lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l_MN_clr_dn_B lab=vss}
T {clears x, twice the precharge stack for a fast reset} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 420 0 0 {name=MP_qb_dn L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l_MP_qb_dn_D lab=qb_dn}
C {lab_pin.sym} 1180 420 0 0 {name=l_MP_qb_dn_G lab=x_dn}
C {lab_pin.sym} 1220 390 0 1 {name=l_MP_qb_dn_S lab=vdd}
C {lab_pin.sym} 1220 420 0 1 {name=l_MP_qb_dn_B lab=vdd}
T {lvt turns on early in the x fall, 60 ps off t_on} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MN_ck_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l_MN_ck_dn_D lab=qb_dn}
C {lab_pin.sym} 1180 560 0 0 {name=l_MN_ck_dn_G lab=fdiv}
C {lab_pin.sym} 1220 590 0 1 {name=l_MN_ck_dn_S lab=stack_dn}
C {lab_pin.sym} 1220 560 0 1 {name=l_MN_ck_dn_B lab=vss}
T {evaluate stack, overrides the keeper on the clock edge} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN_x_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l_MN_x_dn_D lab=stack_dn}
C {lab_pin.sym} 1180 700 0 0 {name=l_MN_x_dn_G lab=x_dn}
C {lab_pin.sym} 1220 730 0 1 {name=l_MN_x_dn_S lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l_MN_x_dn_B lab=vss}
T {evaluate stack, same size as the clocked device} 1340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 840 0 0 {name=MP_inv_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_MP_inv_dn_D lab=q_dn}
C {lab_pin.sym} 1180 840 0 0 {name=l_MP_inv_dn_G lab=qb_dn}
C {lab_pin.sym} 1220 810 0 1 {name=l_MP_inv_dn_S lab=vdd}
C {lab_pin.sym} 1220 840 0 1 {name=l_MP_inv_dn_B lab=vdd}
T {internal q, drives the reset NAND and both output paths} 1340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=MN_inv_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l_MN_inv_dn_D lab=q_dn}
C {lab_pin.sym} 1180 980 0 0 {name=l_MN_inv_dn_G lab=qb_dn}
C {lab_pin.sym} 1220 1010 0 1 {name=l_MN_inv_dn_S lab=vss}
C {lab_pin.sym} 1220 980 0 1 {name=l_MN_inv_dn_B lab=vss}
T {internal q pull-down, fast q fall shortens t_on} 1340 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=MP_keep_dn L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 1 {name=l_MP_keep_dn_D lab=qb_dn}
C {lab_pin.sym} 1180 1120 0 0 {name=l_MP_keep_dn_G lab=q_dn}
C {lab_pin.sym} 1220 1090 0 1 {name=l_MP_keep_dn_S lab=vdd}
C {lab_pin.sym} 1220 1120 0 1 {name=l_MP_keep_dn_B lab=vdd}
T {weak keeper, long so the evaluate stack wins} 1340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1260 0 0 {name=MN_keep_dn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l_MN_keep_dn_D lab=qb_dn}
C {lab_pin.sym} 1180 1260 0 0 {name=l_MN_keep_dn_G lab=q_dn}
C {lab_pin.sym} 1220 1290 0 1 {name=l_MN_keep_dn_S lab=vss}
C {lab_pin.sym} 1220 1260 0 1 {name=l_MN_keep_dn_B lab=vss}
T {weak keeper holds qb low through long acquisition pulses} 1340 1250 0 0 0.2 0.2 {}
T {up outputs} 2000 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP_buf_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l_MP_buf_up_D lab=qi_up}
C {lab_pin.sym} 1980 0 0 0 {name=l_MP_buf_up_G lab=q_up}
C {lab_pin.sym} 2020 -30 0 1 {name=l_MP_buf_up_S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l_MP_buf_up_B lab=vdd}
T {first inverter of the true path} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 140 0 0 {name=MN_buf_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l_MN_buf_up_D lab=qi_up}
C {lab_pin.sym} 1980 140 0 0 {name=l_MN_buf_up_G lab=q_up}
C {lab_pin.sym} 2020 170 0 1 {name=l_MN_buf_up_S lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l_MN_buf_up_B lab=vss}
T {first inverter of the true path} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MP_out_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 310 0 1 {name=l_MP_out_up_D lab=up}
C {lab_pin.sym} 1980 280 0 0 {name=l_MP_out_up_G lab=qi_up}
C {lab_pin.sym} 2020 250 0 1 {name=l_MP_out_up_S lab=vdd}
C {lab_pin.sym} 2020 280 0 1 {name=l_MP_out_up_B lab=vdd}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=MN_out_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l_MN_out_up_D lab=up}
C {lab_pin.sym} 1980 420 0 0 {name=l_MN_out_up_G lab=qi_up}
C {lab_pin.sym} 2020 450 0 1 {name=l_MN_out_up_S lab=vss}
C {lab_pin.sym} 2020 420 0 1 {name=l_MN_out_up_B lab=vss}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 2140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 560 0 0 {name=MP_tg_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l_MP_tg_up_D lab=qt_up}
C {lab_pin.sym} 1980 560 0 0 {name=l_MP_tg_up_G lab=vss}
C {lab_pin.sym} 2020 530 0 1 {name=l_MP_tg_up_S lab=q_up}
C {lab_pin.sym} 2020 560 0 1 {name=l_MP_tg_up_B lab=vdd}
T {always-on pass gate stands in for one inverter delay} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MN_tg_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l_MN_tg_up_D lab=qt_up}
C {lab_pin.sym} 1980 700 0 0 {name=l_MN_tg_up_G lab=vdd}
C {lab_pin.sym} 2020 730 0 1 {name=l_MN_tg_up_S lab=q_up}
C {lab_pin.sym} 2020 700 0 1 {name=l_MN_tg_up_B lab=vss}
T {always-on pass gate stands in for one inverter delay} 2140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 840 0 0 {name=MP_outb_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l_MP_outb_up_D lab=upb}
C {lab_pin.sym} 1980 840 0 0 {name=l_MP_outb_up_G lab=qt_up}
C {lab_pin.sym} 2020 810 0 1 {name=l_MP_outb_up_S lab=vdd}
C {lab_pin.sym} 2020 840 0 1 {name=l_MP_outb_up_B lab=vdd}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 2140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 980 0 0 {name=MN_outb_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 950 0 1 {name=l_MN_outb_up_D lab=upb}
C {lab_pin.sym} 1980 980 0 0 {name=l_MN_outb_up_G lab=qt_up}
C {lab_pin.sym} 2020 1010 0 1 {name=l_MN_outb_up_S lab=vss}
C {lab_pin.sym} 2020 980 0 1 {name=l_MN_outb_up_B lab=vss}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 2140 970 0 0 0.2 0.2 {}
T {down outputs} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP_buf_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l_MP_buf_dn_D lab=qi_dn}
C {lab_pin.sym} 2780 0 0 0 {name=l_MP_buf_dn_G lab=q_dn}
C {lab_pin.sym} 2820 -30 0 1 {name=l_MP_buf_dn_S lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l_MP_buf_dn_B lab=vdd}
T {first inverter of the true path} 2940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 140 0 0 {name=MN_buf_dn L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l_MN_buf_dn_D lab=qi_dn}
C {lab_pin.sym} 2780 140 0 0 {name=l_MN_buf_dn_G lab=q_dn}
C {lab_pin.sym} 2820 170 0 1 {name=l_MN_buf_dn_S lab=vss}
C {lab_pin.sym} 2820 140 0 1 {name=l_MN_buf_dn_B lab=vss}
T {first inverter of the true path} 2940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 280 0 0 {name=MP_out_dn L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 310 0 1 {name=l_MP_out_dn_D lab=dn}
C {lab_pin.sym} 2780 280 0 0 {name=l_MP_out_dn_G lab=qi_dn}
C {lab_pin.sym} 2820 250 0 1 {name=l_MP_out_dn_S lab=vdd}
C {lab_pin.sym} 2820 280 0 1 {name=l_MP_out_dn_B lab=vdd}
T {twice size, drives the nfet switches and the dn wire} 2940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=MN_out_dn L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l_MN_out_dn_D lab=dn}
C {lab_pin.sym} 2780 420 0 0 {name=l_MN_out_dn_G lab=qi_dn}
C {lab_pin.sym} 2820 450 0 1 {name=l_MN_out_dn_S lab=vss}
C {lab_pin.sym} 2820 420 0 1 {name=l_MN_out_dn_B lab=vss}
T {twice size, drives the nfet switches and the dn wire} 2940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 560 0 0 {name=MP_tg_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 590 0 1 {name=l_MP_tg_dn_D lab=qt_dn}
C {lab_pin.sym} 2780 560 0 0 {name=l_MP_tg_dn_G lab=vss}
C {lab_pin.sym} 2820 530 0 1 {name=l_MP_tg_dn_S lab=q_dn}
C {lab_pin.sym} 2820 560 0 1 {name=l_MP_tg_dn_B lab=vdd}
T {always-on pass gate stands in for one inverter delay} 2940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MN_tg_dn L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l_MN_tg_dn_D lab=qt_dn}
C {lab_pin.sym} 2780 700 0 0 {name=l_MN_tg_dn_G lab=vdd}
C {lab_pin.sym} 2820 730 0 1 {name=l_MN_tg_dn_S lab=q_dn}
C {lab_pin.sym} 2820 700 0 1 {name=l_MN_tg_dn_B lab=vss}
T {always-on pass gate stands in for one inverter delay} 2940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 840 0 0 {name=MP_outb_dn L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l_MP_outb_dn_D lab=dnb}
C {lab_pin.sym} 2780 840 0 0 {name=l_MP_outb_dn_G lab=qt_dn}
C {lab_pin.sym} 2820 810 0 1 {name=l_MP_outb_dn_S lab=vdd}
C {lab_pin.sym} 2820 840 0 1 {name=l_MP_outb_dn_B lab=vdd}
T {twice size, drives the nfet switches and the dn wire} 2940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 980 0 0 {name=MN_outb_dn L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l_MN_outb_dn_D lab=dnb}
C {lab_pin.sym} 2780 980 0 0 {name=l_MN_outb_dn_G lab=qt_dn}
C {lab_pin.sym} 2820 1010 0 1 {name=l_MN_outb_dn_S lab=vss}
C {lab_pin.sym} 2820 980 0 1 {name=l_MN_outb_dn_B lab=vss}
T {twice size, drives the nfet switches and the dn wire} 2940 970 0 0 0.2 0.2 {}
T {reset gate and delay} 3600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP_and_a L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l_MP_and_a_D lab=both_b}
C {lab_pin.sym} 3580 0 0 0 {name=l_MP_and_a_G lab=q_up}
C {lab_pin.sym} 3620 -30 0 1 {name=l_MP_and_a_S lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l_MP_and_a_B lab=vdd}
T {NAND of both internal outputs} 3740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 140 0 0 {name=MP_and_b L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l_MP_and_b_D lab=both_b}
C {lab_pin.sym} 3580 140 0 0 {name=l_MP_and_b_G lab=q_dn}
C {lab_pin.sym} 3620 110 0 1 {name=l_MP_and_b_S lab=vdd}
C {lab_pin.sym} 3620 140 0 1 {name=l_MP_and_b_B lab=vdd}
T {NAND of both internal outputs} 3740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 280 0 0 {name=MN_and_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 250 0 1 {name=l_MN_and_a_D lab=both_b}
C {lab_pin.sym} 3580 280 0 0 {name=l_MN_and_a_G lab=q_up}
C {lab_pin.sym} 3620 310 0 1 {name=l_MN_and_a_S lab=and_mid}
C {lab_pin.sym} 3620 280 0 1 {name=l_MN_and_a_B lab=vss}
T {NAND series stack, twice the pull-up} 3740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=MN_and_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l_MN_and_b_D lab=and_mid}
C {lab_pin.sym} 3580 420 0 0 {name=l_MN_and_b_G lab=q_dn}
C {lab_pin.sym} 3620 450 0 1 {name=l_MN_and_b_S lab=vss}
C {lab_pin.sym} 3620 420 0 1 {name=l_MN_and_b_B lab=vss}
T {NAND series stack, twice the pull-up} 3740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 560 0 0 {name=MP_delay_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 590 0 1 {name=l_MP_delay_1_D lab=delay_1}
C {lab_pin.sym} 3580 560 0 0 {name=l_MP_delay_1_G lab=both_b}
C {lab_pin.sym} 3620 530 0 1 {name=l_MP_delay_1_S lab=vdd}
C {lab_pin.sym} 3620 560 0 1 {name=l_MP_delay_1_B lab=vdd}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 3740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MN_delay_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l_MN_delay_1_D lab=delay_1}
C {lab_pin.sym} 3580 700 0 0 {name=l_MN_delay_1_G lab=both_b}
C {lab_pin.sym} 3620 730 0 1 {name=l_MN_delay_1_S lab=vss}
C {lab_pin.sym} 3620 700 0 1 {name=l_MN_delay_1_B lab=vss}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 3740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 840 0 0 {name=MP_delay_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l_MP_delay_2_D lab=both_delayed}
C {lab_pin.sym} 3580 840 0 0 {name=l_MP_delay_2_G lab=delay_1}
C {lab_pin.sym} 3620 810 0 1 {name=l_MP_delay_2_S lab=vdd}
C {lab_pin.sym} 3620 840 0 1 {name=l_MP_delay_2_B lab=vdd}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 3740 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 980 0 0 {name=MN_delay_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 950 0 1 {name=l_MN_delay_2_D lab=both_delayed}
C {lab_pin.sym} 3580 980 0 0 {name=l_MN_delay_2_G lab=delay_1}
C {lab_pin.sym} 3620 1010 0 1 {name=l_MN_delay_2_S lab=vss}
C {lab_pin.sym} 3620 980 0 1 {name=l_MN_delay_2_B lab=vss}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 3740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1120 0 0 {name=MP_rst_a L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1150 0 1 {name=l_MP_rst_a_D lab=rst}
C {lab_pin.sym} 3580 1120 0 0 {name=l_MP_rst_a_G lab=both_delayed}
C {lab_pin.sym} 3620 1090 0 1 {name=l_MP_rst_a_S lab=vdd}
C {lab_pin.sym} 3620 1120 0 1 {name=l_MP_rst_a_B lab=vdd}
T {rst = both high or en low, drives both clear devices} 3740 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1260 0 0 {name=MP_rst_b L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 1 {name=l_MP_rst_b_D lab=rst}
C {lab_pin.sym} 3580 1260 0 0 {name=l_MP_rst_b_G lab=en}
C {lab_pin.sym} 3620 1230 0 1 {name=l_MP_rst_b_S lab=vdd}
C {lab_pin.sym} 3620 1260 0 1 {name=l_MP_rst_b_B lab=vdd}
T {en low holds both flops in reset} 3740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=MN_rst_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l_MN_rst_a_D lab=rst}
C {lab_pin.sym} 3580 1400 0 0 {name=l_MN_rst_a_G lab=both_delayed}
C {lab_pin.sym} 3620 1430 0 1 {name=l_MN_rst_a_S lab=rst_mid}
C {lab_pin.sym} 3620 1400 0 1 {name=l_MN_rst_a_B lab=vss}
T {NAND series stack, twice the pull-up} 3740 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1540 0 0 {name=MN_rst_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1510 0 1 {name=l_MN_rst_b_D lab=rst_mid}
C {lab_pin.sym} 3580 1540 0 0 {name=l_MN_rst_b_G lab=en}
C {lab_pin.sym} 3620 1570 0 1 {name=l_MN_rst_b_S lab=vss}
C {lab_pin.sym} 3620 1540 0 1 {name=l_MN_rst_b_B lab=vss}
T {NAND series stack, twice the pull-up} 3740 1530 0 0 0.2 0.2 {}
T {wires} 4400 -140 0 0 0.3 0.3 {}
C {capa.sym} 4400 0 0 0 {name=C_wire_up m=1 value=3f}
C {lab_pin.sym} 4400 -30 1 0 {name=l_C_wire_up_p lab=up}
C {lab_pin.sym} 4400 30 3 0 {name=l_C_wire_up_m lab=vss}
T {3 fF, short route to the pump switches} 4540 -10 0 0 0.2 0.2 {}
C {capa.sym} 4400 140 0 0 {name=C_wire_upb m=1 value=3f}
C {lab_pin.sym} 4400 110 1 0 {name=l_C_wire_upb_p lab=upb}
C {lab_pin.sym} 4400 170 3 0 {name=l_C_wire_upb_m lab=vss}
T {3 fF, short route to the pump switches} 4540 130 0 0 0.2 0.2 {}
C {capa.sym} 4400 280 0 0 {name=C_wire_dn m=1 value=3f}
C {lab_pin.sym} 4400 250 1 0 {name=l_C_wire_dn_p lab=dn}
C {lab_pin.sym} 4400 310 3 0 {name=l_C_wire_dn_m lab=vss}
T {3 fF, short route to the pump switches} 4540 270 0 0 0.2 0.2 {}
C {capa.sym} 4400 420 0 0 {name=C_wire_dnb m=1 value=3f}
C {lab_pin.sym} 4400 390 1 0 {name=l_C_wire_dnb_p lab=dnb}
C {lab_pin.sym} 4400 450 3 0 {name=l_C_wire_dnb_m lab=vss}
T {3 fF, short route to the pump switches} 4540 410 0 0 0.2 0.2 {}
