whole loop wake from standby to lock
* ---------------------------------------------------------------------------
* lock.sp: transistor loop woken from standby in the sequencer's order
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/pll_core.spice
.options klu

* ---- supplies and held codes ---------------------------------------------------
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vb4     band4   0  {vdd*b4}
vb3     band3   0  {vdd*b3}
vb2     band2   0  {vdd*b2}
vb1     band1   0  {vdd*b1}
vb0     band0   0  {vdd*b0}
vi4     icp4    0  {vdd*i4}
vi3     icp3    0  {vdd*i3}
vi2     icp2    0  {vdd*i2}
vi1     icp1    0  {vdd*i1}
vi0     icp0    0  {vdd*i0}
vp3     p3      0  {vdd*p3}
vp2     p2      0  {vdd*p2}
vp1     p1      0  {vdd*p1}
vp0     p0      0  {vdd*p0}
vs1     s1      0  {vdd*s1}
vs0     s0      0  {vdd*s0}
vlow    low     0  0
vbias   en_bias 0  {vdd}

* ---- bench drivers: source resistance and two inverters ------------------------
.subckt driver in out vdd vss rsource=1k
rsource in a {rsource}
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* ---- reference, k = 0 at the first rising edge ---------------------------------
vref    ref_source 0 pulse(0 {vdd} {wake} 80p 80p 9.92n 20n)
xdref   ref_source ref vbench 0 driver rsource=50

* ---- wake sequence, as logic clocked by ref sets it ----------------------------
* Standby until en_vco rises after edge 0. The release group (divider reset,
* preset, pump enable and boost) follows at release, the detector is enabled
* at the next falling ref edge, and boost falls 40 cycles later.
.param rise = 80p
vvco    vco_source  0 pwl(0 0 {wake + delay} 0 {wake + delay + rise} {vdd})
vrst    rst_source  0 pwl(0 {vdd} {release} {vdd} {release + rise} 0)
vpre    pre_source  0 pwl(0 {vdd} {release} {vdd} {release + rise} 0)
vcp     cp_source   0 pwl(0 0 {release} 0 {release + rise} {vdd})
vpfd    pfd_source  0 pwl(0 0 {pfd_on} 0 {pfd_on + rise} {vdd})
vboost  boost_source 0 pwl(0 0 {release} 0 {release + rise} {vdd*boost_on}
+                          {boost_off} {vdd*boost_on} {boost_off + rise} 0)
xdvco   vco_source   en_vco  vbench 0 driver
xdrst   rst_source   rst_div vbench 0 driver
xdpre   pre_source   preset1 vbench 0 driver
xdcp    cp_source    en_cp   vbench 0 driver
xdpfd   pfd_source   en_pfd  vbench 0 driver
xdboost boost_source boost   vbench 0 driver

* ---- loop ------------------------------------------------------------------------
xcore   ref fdiv out band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+       boost preset1 low p3 p2 p1 p0 s1 s0 en_bias en_vco en_pfd en_cp rst_div vdd 0 pll_core
cout    out 0 100f

.csparam probe = {probe}  stop = {stop}  step = {step}  pfd_on = {pfd_on}
.csparam boost_on = {boost_on}  boost_off = {boost_off}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = @vdd[dc]/2
if probe > 0
  save ref fdiv xcore.ck xcore.vctl en_vco rst_div en_cp en_pfd boost preset1
else
  save ref fdiv out xcore.vctl vdd#branch en_vco rst_div en_cp en_pfd boost preset1
end
tran 5p $&stop 0 $&step
rusage all

* ---- control edges as the loop sees them --------------------------------------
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
if pfd_on lt stop
  meas tran t_en_pfd  when v(en_pfd)=$&half  rise=1
end
if boost_on > 0
  meas tran t_boost_on  when v(boost)=$&half rise=1
  if boost_off lt stop
    meas tran t_boost_off when v(boost)=$&half fall=1
  end
end
echo controls $&t_en_vco $&t_rst_div $&t_preset $&t_en_cp $&t_en_pfd $&t_boost_on $&t_boost_off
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
