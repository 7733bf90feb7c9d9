pump charge per detector cycle into the filter around boost falling
* ---------------------------------------------------------------------------
* table_boost_off.sp: filter charge per cycle before and after boost falls
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and codes ----------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vi4     icp4    0  {vdd*i4}
vi3     icp3    0  {vdd*i3}
vi2     icp2    0  {vdd*i2}
vi1     icp1    0  {vdd*i1}
vi0     icp0    0  {vdd*i0}

* ---- bench drivers: source resistance and two inverters ----------------------
.subckt driver in out vdd vss rsource=1k
rsource in a {rsource}
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* ---- detector inputs: fdiv 1 ns behind ref ----------------------------------
* The filter's ladder holds vctl at its 10 tap until the preset is released
* with the pump's enable and boost at 5 ns. Boost falls at
* 235 ns, halfway between ref edges as the logic changes it, so the cycle from
* 225 to 245 ns holds the edge and no pulse after it.
vref    ref_source    0  pulse(0 {vdd} 10n 80p 80p 9.92n 20n)
vfdiv   fdiv_source   0  pulse(0 {vdd} 11n 80p 80p 9.92n 20n)
ven     en_source     0  pwl(0 0 5n 0 5.08n {vdd})
vpfd    pfd_source    0  pwl(0 0 15n 0 15.08n {vdd})
vboost  boost_source  0  pwl(0 0 5n 0 5.08n {vdd} 235n {vdd} 235.08n 0)
vpreset preset_source 0  pwl(0 {vdd} 5n {vdd} 5.08n 0)
xdref    ref_source    ref     vdd vss driver
xdfdiv   fdiv_source   fdiv    vdd vss driver
xden     en_source     en_cp   vdd vss driver
xdpfd    pfd_source    en_pfd  vdd vss driver
xdboost  boost_source  boost   vdd vss driver
xdpreset preset_source preset1 vdd vss driver

* ---- detector, pump, filter and the ring's input, bias running ----------------
* The ring's enable is low, so its converter loads vctl and no oscillator runs.
xbias   high ibias_cp ibias_vco vdd vss                                          bias
xpfd    ref fdiv en_pfd up upb dn dnb vdd vss                                    pfd
xcp     up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias_cp en_cp vctl vdd vss  cp
xlf     vctl preset1 vss boost vdd vss                                           lf
xvco    vctl vss vss vss vss vss vss ibias_vco ck vdd vss                        vco

* The charges are set by the Newton tolerance more than by the step, so a
* tight tolerance pays for a long step.
.options reltol=1e-4

.control
set num_threads=1
save all @c.xlf.xc1.c1[i] @c.xlf.xc2.c1[i] @c.xlf.c3[i]

tran 5p 440n 0 50p

* ---- charge into C1, C2 and the route per cycle, 5 ns before each ref edge ---
* The windows are the last boosted cycle (q_boosted), the cycle holding the
* edge (q_edge), the last cycle of the run (q_after) and the nine cycles after
* the edge (q_later). The charge is read off the running trapezoidal integral.
* vctl climbs about 5 mV a boosted cycle, and the boosted charge falls about
* 0.6 fC a cycle with it (tt, code 8), which q_fall carries as its error.
let filter = integ(@c.xlf.xc1.c1[i]) + integ(@c.xlf.xc2.c1[i]) + integ(@c.xlf.c3[i])
meas tran start find v(vctl) at=4n
meas tran a205 find filter at=205n
meas tran a225 find filter at=225n
meas tran a245 find filter at=245n
meas tran a405 find filter at=405n
meas tran a425 find filter at=425n
let q_boosted = a225 - a205
let q_edge    = a245 - a225
let q_after   = a425 - a405
let q_later   = a425 - a245
let q_fall = q_edge - q_boosted
let q_rest = q_later - 9*q_after
echo boost_off_start $&start
echo boost_off $&q_boosted $&q_edge $&q_after $&q_fall $&q_rest
rusage all
quit
.endc
.end
