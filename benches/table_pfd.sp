detector reset pulse with aligned inputs
* ---------------------------------------------------------------------------
* table_pfd.sp: up and dn pulse widths with ref and fdiv aligned
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies ----------------------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vctl    vctl    0  {0.5*vdd}

* ---- ref and fdiv from one source through two bench drivers ------------------
.subckt driver in out vdd vss
rsource in a 1k
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

vclock  source  0  pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
xdref   source ref  vdd vss driver
xdfdiv  source fdiv vdd vss driver

* ---- detector into the pump at code 16 ---------------------------------------
xbias   high ibias_cp ibias_vco vdd vss                                   bias
xpfd    ref fdiv high up upb dn dnb vdd vss                               pfd
xcp     up upb dn dnb high vss vss vss vss vss ibias_cp high vctl vdd vss cp
xvcob   ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* The pulse widths are set by the Newton tolerance more than by the step.
* With reltol 1e-4 and 50 ps they agree with a 5 ps, reltol 1e-5 run within
* 1 ps at tt, where the default tolerance at 10 ps was 1.1 ps off. The second
* pulse pair ends by 26 ns.
.options reltol=1e-4

.control
set num_threads=1
set numdgt = 9
let half = @vsupply[dc]/2
save up dn ref
tran 5p 28n 0 50p

* second cycle, so the first edge's start-up is left out
let up_on = -1
let up_off = -1
let dn_on = -1
let dn_off = -1
meas tran up_on  when v(up)=$&half rise=1 td=20n
meas tran up_off when v(up)=$&half fall=1 td=20n
meas tran dn_on  when v(dn)=$&half rise=1 td=20n
meas tran dn_off when v(dn)=$&half fall=1 td=20n
let up_width = up_off - up_on
let dn_width = dn_off - dn_on
echo pfd_pulse $&up_on $&up_off $&dn_on $&dn_off
rusage all
quit
.endc
.end
