whole loop wake from standby to lock, sequenced by pll_ctrl
* ---------------------------------------------------------------------------
* lock.sp: transistor loop woken from standby by pll_ctrl in d_cosim
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice
.include ctrl.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/pll_core.spice
.options klu

* ---- supplies --------------------------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

* ---- bench drivers: source resistance and two inverters ------------------------
.subckt driver in out vdd vss rsource=1k
rsource in a {rsource}
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* ---- reference, k = 0 at the first rising edge ---------------------------------
* The divider is released on edge k = W, so the ring alone sets where the first
* fdiv edge lands. So that the run starts with the planned phase error, the
* edges from k = W + 1 on come from a second source whose delay moves them by a
* step chosen from the probe run. The probe runs without them.
vref0   ref_source ref_moved pulse(0 {vdd} {wake} 80p 80p 9.92n 20n {moved_edge})
vref1   ref_moved  0         pulse(0 {vdd} {moved_at} 80p 80p 9.92n 20n)
xdref   ref_source ref vbench 0 driver rsource=50

* ---- pll_ctrl in Icarus ------------------------------------------------------------
* ctrl.spice holds the d_cosim card, whose plusargs give the controller the
* run's band, pump code and divide (written by model/wake_run.py).
asense  [ref fdiv] [ref_d fdiv_d] sense
actrl   [ref_d fdiv_d]
+       [en_bias_nd en_vco_d rst_div_nd preset1_nd preset0_d en_cp_d en_pfd_d boost_d
+        band4_d band3_d band2_d band1_d band0_d icp4_d icp3_d icp2_d icp1_d icp0_d
+        p3_d p2_d p1_d p0_d s1_d s0_d lock_d] ctrl
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* d_cosim holds its outputs low through the operating point, so the controls
* that are high in standby leave the controller active low and are inverted
* before their bridges.
ainvrst  rst_div_nd rst_div_d invert
ainvpre  preset1_nd preset1_d invert
ainvbias en_bias_nd en_bias_d invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)

aedge   [en_vco_d rst_div_d preset1_d en_cp_d en_pfd_d boost_d]
+       [vco_source rst_source pre_source cp_source pfd_source boost_source] level
acode   [band4_d band3_d band2_d band1_d band0_d icp4_d icp3_d icp2_d icp1_d icp0_d
+        p3_d p2_d p1_d p0_d s1_d s0_d preset0_d en_bias_d lock_d]
+       [band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 p3 p2 p1 p0 s1 s0 preset0 en_bias lock] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

xdvco   vco_source   en_vco  vbench 0 driver
xdrst   rst_source   rst_div vbench 0 driver
xdpre   pre_source   preset1 vbench 0 driver
xdcp    cp_source    en_cp   vbench 0 driver
xdpfd   pfd_source   en_pfd  vbench 0 driver
xdboost boost_source boost   vbench 0 driver

* ---- loop ------------------------------------------------------------------------
xcore   ref fdiv out band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+       boost preset1 preset0 p3 p2 p1 p0 s1 s0 en_bias en_vco en_pfd en_cp rst_div vdd 0 pll_core
cout    out 0 100f

.csparam probe = {probe}  stop = {stop}  step = {step}
.csparam pfd_due = {pfd_due}  boost_due = {boost_due}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit.
* The bridges and d_cosim set their own breakpoints, so the transistors keep
* the default step control of the runs without the controller.
set xtrtol=7

let half = @vdd[dc]/2
if probe > 0
  save ref fdiv xcore.ck xcore.vctl en_vco rst_div en_cp en_pfd boost preset1 lock
else
  save ref fdiv out xcore.vctl vdd#branch en_vco rst_div en_cp en_pfd boost preset1 lock
end
tran 5p $&stop 0 $&step
rusage all

* ---- control edges as the loop sees them --------------------------------------
* The controller sets each edge. pfd_due and boost_due, the edges' nominal
* times, only keep the measures from running past the end of the run.
let t_en_vco = -1
let t_rst_div = -1
let t_preset = -1
let t_en_cp = -1
let t_en_pfd = -1
let t_boost_on = -1
let t_boost_off = -1
meas tran t_en_vco    when v(en_vco)=$&half  rise=1
meas tran t_rst_div   when v(rst_div)=$&half fall=1
meas tran t_preset    when v(preset1)=$&half fall=1
meas tran t_en_cp     when v(en_cp)=$&half   rise=1
meas tran t_boost_on  when v(boost)=$&half   rise=1
if pfd_due lt stop
  meas tran t_en_pfd  when v(en_pfd)=$&half  rise=1
end
if boost_due lt stop
  meas tran t_boost_off when v(boost)=$&half fall=1
end
echo controls $&t_en_vco $&t_rst_div $&t_preset $&t_en_cp $&t_en_pfd $&t_boost_on $&t_boost_off
let last = length(time) - 1
let lock_end = v(lock)[last]
echo lock_state $&lock_end
let points = length(time)
echo time_points $&points

if probe > 0
  wrdata probe.txt v(ref) v(fdiv) v(xcore.ck) v(xcore.vctl)
else
  wrdata lock.txt v(ref) v(fdiv) v(xcore.vctl) v(out) i(vdd)
end
quit
.endc
.end
