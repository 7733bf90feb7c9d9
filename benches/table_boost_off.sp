pump charge per detector cycle around boost falling
* ---------------------------------------------------------------------------
* table_boost_off.sp: pump charge per cycle before and after boost falls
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
vout    out     0  {vctl}

* ---- detector inputs: fdiv 1 ns behind ref ----------------------------------
* Boost falls at 235 ns, halfway between ref edges as the logic changes it,
* so the cycle from 225 to 245 ns holds the edge and no pulse after it. The
* boosted charge per cycle is within 0.01 fC of its final value from 170 ns.
vref    ref     0  pulse(0 {vdd} 10n 80p 80p 9.92n 20n)
vfdiv   fdiv    0  pulse(0 {vdd} 11n 80p 80p 9.92n 20n)
ven     en_cp   0  pwl(0 0 5n 0 5.08n {vdd})
vpfd    en_pfd  0  pwl(0 0 15n 0 15.08n {vdd})
vboost  boost   0  pwl(0 0 5n 0 5.08n {vdd} 235n {vdd} 235.08n 0)

* ---- detector and pump, bias running ------------------------------------------
xbias   high ibias_cp ibias_vco vdd vss                                         bias
xpfd    ref fdiv en_pfd up upb dn dnb vdd vss                                   pfd
xcp     up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias_cp en_cp out vdd vss   cp
xvcob   ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* The charges are set by the Newton tolerance more than by the step, so a
* tight tolerance pays for a long step.
.options reltol=1e-4

.control
set num_threads=1

tran 5p 440n 0 50p

* ---- charge into vctl per cycle, each window 5 ns before a ref edge -----------
* The windows are the last settled boosted cycle (q_boosted), the cycle
* holding the edge (q_edge), the last cycle of the run (q_after) and the
* nine cycles after the edge (q_later).
let q_boosted = 0
let q_edge    = 0
let q_after   = 0
let q_later   = 0
meas tran q_boosted integ i(vout) from=205n to=225n
meas tran q_edge    integ i(vout) from=225n to=245n
meas tran q_after   integ i(vout) from=405n to=425n
meas tran q_later   integ i(vout) from=245n to=425n
let q_fall = q_edge - q_boosted
let q_rest = q_later - 9*q_after
echo boost_off $&q_boosted $&q_edge $&q_after $&q_fall $&q_rest
rusage all
quit
.endc
.end
