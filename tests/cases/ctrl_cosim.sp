pll_ctrl in d_cosim on an ideal reference
* ---------------------------------------------------------------------------
* ctrl_cosim.sp: wrapper, bridges and plusargs without the loop
* ---------------------------------------------------------------------------

.include ctrl.spice
.param vdd = 1.8

vref    ref  0 pulse(0 {vdd} 10n 80p 80p 9.92n 20n)
vfdiv   fdiv 0 0
asense  [ref fdiv] [ref_d fdiv_d] sense
actrl   [ref_d fdiv_d]
+       [en_bias_nd en_vco_d rst_div_nd preset1_nd preset0_d en_cp_d en_pfd_d boost_d
+        band4_d band3_d band2_d band1_d band0_d icp4_d icp3_d icp2_d icp1_d icp0_d
+        p3_d p2_d p1_d p0_d s1_d s0_d lock_d] ctrl
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ainvrst rst_div_nd rst_div_d invert
ainvbias en_bias_nd en_bias_d invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
alevel  [en_vco_d en_pfd_d rst_div_d en_bias_d band4_d band0_d p0_d s1_d]
+       [en_vco en_pfd rst_div en_bias band4 band0 p0 s1] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

.control
set num_threads=1
tran 10p 100n
meas tran t_en_vco  when v(en_vco)=0.9  rise=1
meas tran t_rst_div when v(rst_div)=0.9 fall=1
meas tran t_en_pfd  when v(en_pfd)=0.9  rise=1
echo controls $&t_en_vco $&t_rst_div $&t_en_pfd
let last = length(time) - 1
let band4_start = v(band4)[0]
let band4_end = v(band4)[last]
let band0_end = v(band0)[last]
let p0_end = v(p0)[last]
let s1_end = v(s1)[last]
let bias_start = v(en_bias)[0]
let rst_start = v(rst_div)[0]
echo levels $&band4_start $&band4_end $&band0_end $&p0_end $&s1_end $&bias_start $&rst_start
quit
.endc
.end
