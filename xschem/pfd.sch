v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch: tristate phase-frequency detector
------------------------------------------------------------} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p_ref lab=ref}
C {ipin.sym} -200 40 0 0 {name=p_fdiv lab=fdiv}
C {ipin.sym} -200 80 0 0 {name=p_en lab=en}
C {opin.sym} -200 120 0 0 {name=p_up lab=up}
C {opin.sym} -200 160 0 0 {name=p_upb lab=upb}
C {opin.sym} -200 200 0 0 {name=p_dn lab=dn}
C {opin.sym} -200 240 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -200 280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP_pre_ck_up L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l_MP_pre_ck_up_D lab=pre_up}
C {lab_pin.sym} 180 0 0 0 {name=l_MP_pre_ck_up_G lab=ref}
C {lab_pin.sym} 220 -30 2 0 {name=l_MP_pre_ck_up_S lab=vdd}
C {lab_pin.sym} 220 0 2 0 {name=l_MP_pre_ck_up_B lab=vdd}
T {precharges x while the clock is low} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MP_pre_rst_up L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 2 0 {name=l_MP_pre_rst_up_D lab=x_up}
C {lab_pin.sym} 180 220 0 0 {name=l_MP_pre_rst_up_G lab=rst}
C {lab_pin.sym} 220 190 2 0 {name=l_MP_pre_rst_up_S lab=pre_up}
C {lab_pin.sym} 220 220 2 0 {name=l_MP_pre_rst_up_B lab=vdd}
T {opens the precharge path during reset} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MN_clr_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 410 2 0 {name=l_MN_clr_up_D lab=x_up}
C {lab_pin.sym} 180 440 0 0 {name=l_MN_clr_up_G lab=rst}
C {lab_pin.sym} 220 470 2 0 {name=l_MN_clr_up_S lab=vss}
C {lab_pin.sym} 220 440 2 0 {name=l_MN_clr_up_B lab=vss}
T {clears x, twice the precharge stack for a fast reset} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 660 0 0 {name=MP_qb_up L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 2 0 {name=l_MP_qb_up_D lab=qb_up}
C {lab_pin.sym} 180 660 0 0 {name=l_MP_qb_up_G lab=x_up}
C {lab_pin.sym} 220 630 2 0 {name=l_MP_qb_up_S lab=vdd}
C {lab_pin.sym} 220 660 2 0 {name=l_MP_qb_up_B lab=vdd}
T {lvt turns on early in the x fall, 60 ps off t_on} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MN_ck_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 2 0 {name=l_MN_ck_up_D lab=qb_up}
C {lab_pin.sym} 180 880 0 0 {name=l_MN_ck_up_G lab=ref}
C {lab_pin.sym} 220 910 2 0 {name=l_MN_ck_up_S lab=stack_up}
C {lab_pin.sym} 220 880 2 0 {name=l_MN_ck_up_B lab=vss}
T {evaluate stack, overrides the keeper on the clock edge} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MN_x_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 2 0 {name=l_MN_x_up_D lab=stack_up}
C {lab_pin.sym} 180 1100 0 0 {name=l_MN_x_up_G lab=x_up}
C {lab_pin.sym} 220 1130 2 0 {name=l_MN_x_up_S lab=vss}
C {lab_pin.sym} 220 1100 2 0 {name=l_MN_x_up_B lab=vss}
T {evaluate stack, same size as the clocked device} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MP_inv_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1350 2 0 {name=l_MP_inv_up_D lab=q_up}
C {lab_pin.sym} 180 1320 0 0 {name=l_MP_inv_up_G lab=qb_up}
C {lab_pin.sym} 220 1290 2 0 {name=l_MP_inv_up_S lab=vdd}
C {lab_pin.sym} 220 1320 2 0 {name=l_MP_inv_up_B lab=vdd}
T {internal q, drives the reset NAND and both output paths} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1540 0 0 {name=MN_inv_up L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1510 2 0 {name=l_MN_inv_up_D lab=q_up}
C {lab_pin.sym} 180 1540 0 0 {name=l_MN_inv_up_G lab=qb_up}
C {lab_pin.sym} 220 1570 2 0 {name=l_MN_inv_up_S lab=vss}
C {lab_pin.sym} 220 1540 2 0 {name=l_MN_inv_up_B lab=vss}
T {internal q pull-down, fast q fall shortens t_on} 260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP_keep_up L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 2 0 {name=l_MP_keep_up_D lab=qb_up}
C {lab_pin.sym} 680 0 0 0 {name=l_MP_keep_up_G lab=q_up}
C {lab_pin.sym} 720 -30 2 0 {name=l_MP_keep_up_S lab=vdd}
C {lab_pin.sym} 720 0 2 0 {name=l_MP_keep_up_B lab=vdd}
T {weak keeper, long so the evaluate stack wins} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN_keep_up L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 2 0 {name=l_MN_keep_up_D lab=qb_up}
C {lab_pin.sym} 680 220 0 0 {name=l_MN_keep_up_G lab=q_up}
C {lab_pin.sym} 720 250 2 0 {name=l_MN_keep_up_S lab=vss}
C {lab_pin.sym} 720 220 2 0 {name=l_MN_keep_up_B lab=vss}
T {weak keeper holds qb low through long acquisition pulses} 760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MP_pre_ck_dn L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 2 0 {name=l_MP_pre_ck_dn_D lab=pre_dn}
C {lab_pin.sym} 680 440 0 0 {name=l_MP_pre_ck_dn_G lab=fdiv}
C {lab_pin.sym} 720 410 2 0 {name=l_MP_pre_ck_dn_S lab=vdd}
C {lab_pin.sym} 720 440 2 0 {name=l_MP_pre_ck_dn_B lab=vdd}
T {precharges x while the clock is low} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 660 0 0 {name=MP_pre_rst_dn L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 690 2 0 {name=l_MP_pre_rst_dn_D lab=x_dn}
C {lab_pin.sym} 680 660 0 0 {name=l_MP_pre_rst_dn_G lab=rst}
C {lab_pin.sym} 720 630 2 0 {name=l_MP_pre_rst_dn_S lab=pre_dn}
C {lab_pin.sym} 720 660 2 0 {name=l_MP_pre_rst_dn_B lab=vdd}
T {opens the precharge path during reset} 760 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=MN_clr_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 850 2 0 {name=l_MN_clr_dn_D lab=x_dn}
C {lab_pin.sym} 680 880 0 0 {name=l_MN_clr_dn_G lab=rst}
C {lab_pin.sym} 720 910 2 0 {name=l_MN_clr_dn_S lab=vss}
C {lab_pin.sym} 720 880 2 0 {name=l_MN_clr_dn_B lab=vss}
T {clears x, twice the precharge stack for a fast reset} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 0 0 {name=MP_qb_dn L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1130 2 0 {name=l_MP_qb_dn_D lab=qb_dn}
C {lab_pin.sym} 680 1100 0 0 {name=l_MP_qb_dn_G lab=x_dn}
C {lab_pin.sym} 720 1070 2 0 {name=l_MP_qb_dn_S lab=vdd}
C {lab_pin.sym} 720 1100 2 0 {name=l_MP_qb_dn_B lab=vdd}
T {lvt turns on early in the x fall, 60 ps off t_on} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1320 0 0 {name=MN_ck_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1290 2 0 {name=l_MN_ck_dn_D lab=qb_dn}
C {lab_pin.sym} 680 1320 0 0 {name=l_MN_ck_dn_G lab=fdiv}
C {lab_pin.sym} 720 1350 2 0 {name=l_MN_ck_dn_S lab=stack_dn}
C {lab_pin.sym} 720 1320 2 0 {name=l_MN_ck_dn_B lab=vss}
T {evaluate stack, overrides the keeper on the clock edge} 760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1540 0 0 {name=MN_x_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1510 2 0 {name=l_MN_x_dn_D lab=stack_dn}
C {lab_pin.sym} 680 1540 0 0 {name=l_MN_x_dn_G lab=x_dn}
C {lab_pin.sym} 720 1570 2 0 {name=l_MN_x_dn_S lab=vss}
C {lab_pin.sym} 720 1540 2 0 {name=l_MN_x_dn_B lab=vss}
T {evaluate stack, same size as the clocked device} 760 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_inv_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 2 0 {name=l_MP_inv_dn_D lab=q_dn}
C {lab_pin.sym} 1180 0 0 0 {name=l_MP_inv_dn_G lab=qb_dn}
C {lab_pin.sym} 1220 -30 2 0 {name=l_MP_inv_dn_S lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l_MP_inv_dn_B lab=vdd}
T {internal q, drives the reset NAND and both output paths} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MN_inv_dn L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 2 0 {name=l_MN_inv_dn_D lab=q_dn}
C {lab_pin.sym} 1180 220 0 0 {name=l_MN_inv_dn_G lab=qb_dn}
C {lab_pin.sym} 1220 250 2 0 {name=l_MN_inv_dn_S lab=vss}
C {lab_pin.sym} 1220 220 2 0 {name=l_MN_inv_dn_B lab=vss}
T {internal q pull-down, fast q fall shortens t_on} 1260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MP_keep_dn L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 2 0 {name=l_MP_keep_dn_D lab=qb_dn}
C {lab_pin.sym} 1180 440 0 0 {name=l_MP_keep_dn_G lab=q_dn}
C {lab_pin.sym} 1220 410 2 0 {name=l_MP_keep_dn_S lab=vdd}
C {lab_pin.sym} 1220 440 2 0 {name=l_MP_keep_dn_B lab=vdd}
T {weak keeper, long so the evaluate stack wins} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MN_keep_dn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 2 0 {name=l_MN_keep_dn_D lab=qb_dn}
C {lab_pin.sym} 1180 660 0 0 {name=l_MN_keep_dn_G lab=q_dn}
C {lab_pin.sym} 1220 690 2 0 {name=l_MN_keep_dn_S lab=vss}
C {lab_pin.sym} 1220 660 2 0 {name=l_MN_keep_dn_B lab=vss}
T {weak keeper holds qb low through long acquisition pulses} 1260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MP_buf_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 910 2 0 {name=l_MP_buf_up_D lab=qi_up}
C {lab_pin.sym} 1180 880 0 0 {name=l_MP_buf_up_G lab=q_up}
C {lab_pin.sym} 1220 850 2 0 {name=l_MP_buf_up_S lab=vdd}
C {lab_pin.sym} 1220 880 2 0 {name=l_MP_buf_up_B lab=vdd}
T {first inverter of the true path} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MN_buf_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1070 2 0 {name=l_MN_buf_up_D lab=qi_up}
C {lab_pin.sym} 1180 1100 0 0 {name=l_MN_buf_up_G lab=q_up}
C {lab_pin.sym} 1220 1130 2 0 {name=l_MN_buf_up_S lab=vss}
C {lab_pin.sym} 1220 1100 2 0 {name=l_MN_buf_up_B lab=vss}
T {first inverter of the true path} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=MP_out_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1350 2 0 {name=l_MP_out_up_D lab=up}
C {lab_pin.sym} 1180 1320 0 0 {name=l_MP_out_up_G lab=qi_up}
C {lab_pin.sym} 1220 1290 2 0 {name=l_MP_out_up_S lab=vdd}
C {lab_pin.sym} 1220 1320 2 0 {name=l_MP_out_up_B lab=vdd}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 1260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=MN_out_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1510 2 0 {name=l_MN_out_up_D lab=up}
C {lab_pin.sym} 1180 1540 0 0 {name=l_MN_out_up_G lab=qi_up}
C {lab_pin.sym} 1220 1570 2 0 {name=l_MN_out_up_S lab=vss}
C {lab_pin.sym} 1220 1540 2 0 {name=l_MN_out_up_B lab=vss}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP_tg_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 2 0 {name=l_MP_tg_up_D lab=qt_up}
C {lab_pin.sym} 1680 0 0 0 {name=l_MP_tg_up_G lab=vss}
C {lab_pin.sym} 1720 -30 2 0 {name=l_MP_tg_up_S lab=q_up}
C {lab_pin.sym} 1720 0 2 0 {name=l_MP_tg_up_B lab=vdd}
T {always-on pass gate stands in for one inverter delay} 1760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 220 0 0 {name=MN_tg_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 190 2 0 {name=l_MN_tg_up_D lab=qt_up}
C {lab_pin.sym} 1680 220 0 0 {name=l_MN_tg_up_G lab=vdd}
C {lab_pin.sym} 1720 250 2 0 {name=l_MN_tg_up_S lab=q_up}
C {lab_pin.sym} 1720 220 2 0 {name=l_MN_tg_up_B lab=vss}
T {always-on pass gate stands in for one inverter delay} 1760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=MP_outb_up L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 2 0 {name=l_MP_outb_up_D lab=upb}
C {lab_pin.sym} 1680 440 0 0 {name=l_MP_outb_up_G lab=qt_up}
C {lab_pin.sym} 1720 410 2 0 {name=l_MP_outb_up_S lab=vdd}
C {lab_pin.sym} 1720 440 2 0 {name=l_MP_outb_up_B lab=vdd}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 1760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 660 0 0 {name=MN_outb_up L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 630 2 0 {name=l_MN_outb_up_D lab=upb}
C {lab_pin.sym} 1680 660 0 0 {name=l_MN_outb_up_G lab=qt_up}
C {lab_pin.sym} 1720 690 2 0 {name=l_MN_outb_up_S lab=vss}
C {lab_pin.sym} 1720 660 2 0 {name=l_MN_outb_up_B lab=vss}
T {half size, the slower up edges cancel the pump switching offset (static phase 30 to 7 ps at tt)} 1760 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 880 0 0 {name=MP_buf_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 910 2 0 {name=l_MP_buf_dn_D lab=qi_dn}
C {lab_pin.sym} 1680 880 0 0 {name=l_MP_buf_dn_G lab=q_dn}
C {lab_pin.sym} 1720 850 2 0 {name=l_MP_buf_dn_S lab=vdd}
C {lab_pin.sym} 1720 880 2 0 {name=l_MP_buf_dn_B lab=vdd}
T {first inverter of the true path} 1760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MN_buf_dn L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1070 2 0 {name=l_MN_buf_dn_D lab=qi_dn}
C {lab_pin.sym} 1680 1100 0 0 {name=l_MN_buf_dn_G lab=q_dn}
C {lab_pin.sym} 1720 1130 2 0 {name=l_MN_buf_dn_S lab=vss}
C {lab_pin.sym} 1720 1100 2 0 {name=l_MN_buf_dn_B lab=vss}
T {first inverter of the true path} 1760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1320 0 0 {name=MP_out_dn L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1350 2 0 {name=l_MP_out_dn_D lab=dn}
C {lab_pin.sym} 1680 1320 0 0 {name=l_MP_out_dn_G lab=qi_dn}
C {lab_pin.sym} 1720 1290 2 0 {name=l_MP_out_dn_S lab=vdd}
C {lab_pin.sym} 1720 1320 2 0 {name=l_MP_out_dn_B lab=vdd}
T {twice size, drives the nfet switches and the dn wire} 1760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1540 0 0 {name=MN_out_dn L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1510 2 0 {name=l_MN_out_dn_D lab=dn}
C {lab_pin.sym} 1680 1540 0 0 {name=l_MN_out_dn_G lab=qi_dn}
C {lab_pin.sym} 1720 1570 2 0 {name=l_MN_out_dn_S lab=vss}
C {lab_pin.sym} 1720 1540 2 0 {name=l_MN_out_dn_B lab=vss}
T {twice size, drives the nfet switches and the dn wire} 1760 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP_tg_dn L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 2 0 {name=l_MP_tg_dn_D lab=qt_dn}
C {lab_pin.sym} 2180 0 0 0 {name=l_MP_tg_dn_G lab=vss}
C {lab_pin.sym} 2220 -30 2 0 {name=l_MP_tg_dn_S lab=q_dn}
C {lab_pin.sym} 2220 0 2 0 {name=l_MP_tg_dn_B lab=vdd}
T {always-on pass gate stands in for one inverter delay} 2260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 220 0 0 {name=MN_tg_dn L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 190 2 0 {name=l_MN_tg_dn_D lab=qt_dn}
C {lab_pin.sym} 2180 220 0 0 {name=l_MN_tg_dn_G lab=vdd}
C {lab_pin.sym} 2220 250 2 0 {name=l_MN_tg_dn_S lab=q_dn}
C {lab_pin.sym} 2220 220 2 0 {name=l_MN_tg_dn_B lab=vss}
T {always-on pass gate stands in for one inverter delay} 2260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 440 0 0 {name=MP_outb_dn L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 2 0 {name=l_MP_outb_dn_D lab=dnb}
C {lab_pin.sym} 2180 440 0 0 {name=l_MP_outb_dn_G lab=qt_dn}
C {lab_pin.sym} 2220 410 2 0 {name=l_MP_outb_dn_S lab=vdd}
C {lab_pin.sym} 2220 440 2 0 {name=l_MP_outb_dn_B lab=vdd}
T {twice size, drives the nfet switches and the dn wire} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 660 0 0 {name=MN_outb_dn L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 630 2 0 {name=l_MN_outb_dn_D lab=dnb}
C {lab_pin.sym} 2180 660 0 0 {name=l_MN_outb_dn_G lab=qt_dn}
C {lab_pin.sym} 2220 690 2 0 {name=l_MN_outb_dn_S lab=vss}
C {lab_pin.sym} 2220 660 2 0 {name=l_MN_outb_dn_B lab=vss}
T {twice size, drives the nfet switches and the dn wire} 2260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 880 0 0 {name=MP_and_a L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 910 2 0 {name=l_MP_and_a_D lab=both_b}
C {lab_pin.sym} 2180 880 0 0 {name=l_MP_and_a_G lab=q_up}
C {lab_pin.sym} 2220 850 2 0 {name=l_MP_and_a_S lab=vdd}
C {lab_pin.sym} 2220 880 2 0 {name=l_MP_and_a_B lab=vdd}
T {NAND of both internal outputs} 2260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=MP_and_b L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1130 2 0 {name=l_MP_and_b_D lab=both_b}
C {lab_pin.sym} 2180 1100 0 0 {name=l_MP_and_b_G lab=q_dn}
C {lab_pin.sym} 2220 1070 2 0 {name=l_MP_and_b_S lab=vdd}
C {lab_pin.sym} 2220 1100 2 0 {name=l_MP_and_b_B lab=vdd}
T {NAND of both internal outputs} 2260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1320 0 0 {name=MN_and_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1290 2 0 {name=l_MN_and_a_D lab=both_b}
C {lab_pin.sym} 2180 1320 0 0 {name=l_MN_and_a_G lab=q_up}
C {lab_pin.sym} 2220 1350 2 0 {name=l_MN_and_a_S lab=and_mid}
C {lab_pin.sym} 2220 1320 2 0 {name=l_MN_and_a_B lab=vss}
T {NAND series stack, twice the pull-up} 2260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1540 0 0 {name=MN_and_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1510 2 0 {name=l_MN_and_b_D lab=and_mid}
C {lab_pin.sym} 2180 1540 0 0 {name=l_MN_and_b_G lab=q_dn}
C {lab_pin.sym} 2220 1570 2 0 {name=l_MN_and_b_S lab=vss}
C {lab_pin.sym} 2220 1540 2 0 {name=l_MN_and_b_B lab=vss}
T {NAND series stack, twice the pull-up} 2260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP_delay_1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 30 2 0 {name=l_MP_delay_1_D lab=delay_1}
C {lab_pin.sym} 2680 0 0 0 {name=l_MP_delay_1_G lab=both_b}
C {lab_pin.sym} 2720 -30 2 0 {name=l_MP_delay_1_S lab=vdd}
C {lab_pin.sym} 2720 0 2 0 {name=l_MP_delay_1_B lab=vdd}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 2760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=MN_delay_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 190 2 0 {name=l_MN_delay_1_D lab=delay_1}
C {lab_pin.sym} 2680 220 0 0 {name=l_MN_delay_1_G lab=both_b}
C {lab_pin.sym} 2720 250 2 0 {name=l_MN_delay_1_S lab=vss}
C {lab_pin.sym} 2720 220 2 0 {name=l_MN_delay_1_B lab=vss}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 2760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 440 0 0 {name=MP_delay_2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 2 0 {name=l_MP_delay_2_D lab=both_delayed}
C {lab_pin.sym} 2680 440 0 0 {name=l_MP_delay_2_G lab=delay_1}
C {lab_pin.sym} 2720 410 2 0 {name=l_MP_delay_2_S lab=vdd}
C {lab_pin.sym} 2720 440 2 0 {name=l_MP_delay_2_B lab=vdd}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 2760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 660 0 0 {name=MN_delay_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 630 2 0 {name=l_MN_delay_2_D lab=both_delayed}
C {lab_pin.sym} 2680 660 0 0 {name=l_MN_delay_2_G lab=delay_1}
C {lab_pin.sym} 2720 690 2 0 {name=l_MN_delay_2_S lab=vss}
C {lab_pin.sym} 2720 660 2 0 {name=l_MN_delay_2_B lab=vss}
T {reset delay, 110 ps at ss_hot, puts t_on at 360 ps against 400 ps max} 2760 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=MP_rst_a L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 910 2 0 {name=l_MP_rst_a_D lab=rst}
C {lab_pin.sym} 2680 880 0 0 {name=l_MP_rst_a_G lab=both_delayed}
C {lab_pin.sym} 2720 850 2 0 {name=l_MP_rst_a_S lab=vdd}
C {lab_pin.sym} 2720 880 2 0 {name=l_MP_rst_a_B lab=vdd}
T {rst = both high or en low, drives both clear devices} 2760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1100 0 0 {name=MP_rst_b L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1130 2 0 {name=l_MP_rst_b_D lab=rst}
C {lab_pin.sym} 2680 1100 0 0 {name=l_MP_rst_b_G lab=en}
C {lab_pin.sym} 2720 1070 2 0 {name=l_MP_rst_b_S lab=vdd}
C {lab_pin.sym} 2720 1100 2 0 {name=l_MP_rst_b_B lab=vdd}
T {en low holds both flops in reset} 2760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1320 0 0 {name=MN_rst_a L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1290 2 0 {name=l_MN_rst_a_D lab=rst}
C {lab_pin.sym} 2680 1320 0 0 {name=l_MN_rst_a_G lab=both_delayed}
C {lab_pin.sym} 2720 1350 2 0 {name=l_MN_rst_a_S lab=rst_mid}
C {lab_pin.sym} 2720 1320 2 0 {name=l_MN_rst_a_B lab=vss}
T {NAND series stack, twice the pull-up} 2760 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1540 0 0 {name=MN_rst_b L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1510 2 0 {name=l_MN_rst_b_D lab=rst_mid}
C {lab_pin.sym} 2680 1540 0 0 {name=l_MN_rst_b_G lab=en}
C {lab_pin.sym} 2720 1570 2 0 {name=l_MN_rst_b_S lab=vss}
C {lab_pin.sym} 2720 1540 2 0 {name=l_MN_rst_b_B lab=vss}
T {NAND series stack, twice the pull-up} 2760 1480 0 0 0.2 0.2 {}
C {capa.sym} 3200 0 0 0 {name=C_wire_up m=1 value=3f}
C {lab_pin.sym} 3200 -30 1 0 {name=l_C_wire_up_p lab=up}
C {lab_pin.sym} 3200 30 3 0 {name=l_C_wire_up_m lab=vss}
T {3 fF, short route to the pump switches} 3260 -60 0 0 0.2 0.2 {}
C {capa.sym} 3200 220 0 0 {name=C_wire_upb m=1 value=3f}
C {lab_pin.sym} 3200 190 1 0 {name=l_C_wire_upb_p lab=upb}
C {lab_pin.sym} 3200 250 3 0 {name=l_C_wire_upb_m lab=vss}
T {3 fF, short route to the pump switches} 3260 160 0 0 0.2 0.2 {}
C {capa.sym} 3200 440 0 0 {name=C_wire_dn m=1 value=3f}
C {lab_pin.sym} 3200 410 1 0 {name=l_C_wire_dn_p lab=dn}
C {lab_pin.sym} 3200 470 3 0 {name=l_C_wire_dn_m lab=vss}
T {3 fF, short route to the pump switches} 3260 380 0 0 0.2 0.2 {}
C {capa.sym} 3200 660 0 0 {name=C_wire_dnb m=1 value=3f}
C {lab_pin.sym} 3200 630 1 0 {name=l_C_wire_dnb_p lab=dnb}
C {lab_pin.sym} 3200 690 3 0 {name=l_C_wire_dnb_m lab=vss}
T {3 fF, short route to the pump switches} 3260 600 0 0 0.2 0.2 {}
