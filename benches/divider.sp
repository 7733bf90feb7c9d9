divider: exact count for N = 18, 20 and 22 at lock and at the top clock
* ---------------------------------------------------------------------------
* divider.sp: divider count at lock and at the top clock
* ---------------------------------------------------------------------------

.include $ROOT/spice/divider.spice

.param per=1n
.param p3=0 p2=1 p1=0 p0=1 s1=0 s0=0
.param clock_on=1 ring_on=0

* rst falls about a quarter period after a ck edge, four cycles into the run
.param trel={4.3*per}

* ---- supplies and static codes ---------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vp3   p3   0 {p3*vdd}
vp2   p2   0 {p2*vdd}
vp1   p1   0 {p1*vdd}
vp0   p0   0 {p0*vdd}
vs1   s1   0 {s1*vdd}
vs0   s0   0 {s0*vdd}
vrst  rst  0 pulse({vdd} 0 {trel} 100p 100p 1 2)

* ---- clock through a source impedance --------------------------------------
vck   src  0 pulse(0 {clock_on*vdd} 0 {0.15*per} {0.15*per} {0.35*per} {per})
rck   src  ca 100
xb1   ca   cb  vdd vss bench_inv
xb2   cb   ck  vdd vss bench_inv

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+  ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+  ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ---- divider and a PFD-like input load -------------------------------------
xdiv  ck p3 p2 p1 p0 s1 s0 rst fdiv vdd vss divider
xlp   fdivn fdiv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb  fdivn vdd  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xln   fdivn fdiv nl  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb  nl    vdd  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- ring at band 31 and 0.7 VDD, loaded as in the loop --------------------
* The ring sets the top clock of this corner. It is stopped by its enable
* while the divider runs, so that it costs no time steps there.
vten  ten  0 {ring_on*vdd}
vtop  vtop 0 {0.7*vdd}
vlo   lo   0 0
xbias ten ibias_cp ibias_vco vdd vss bias
xcpd  ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xvco  vtop vdd vdd vdd vdd vdd ten ibias_vco ring vdd vss vco
xbuf  ring out vdd vss outbuf
cout  out vss 100f
xpre  ring lo lo pck vdd vss presc45
cpck  pck vss 5f

* The ring is released from a rail state so that it starts at once.
.ic v(xvco.n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12
save ck fdiv rst ring vdd

* ---- top clock ---------------------------------------------------------------

* The clock runs 1.25 times the ring's band 31 at 0.7 VDD, above the 1.2 that
* the divider must reach, so that the measured ratio keeps its margin. A
* failed measure stops the run, because the period rests on it.
alterparam clock_on=0
alterparam ring_on=1
reset
tran 10p 20n 0 10p
let vh = 0.5*v(vdd)[0]
meas tran tring1 when v(ring)=$&vh rise=10
meas tran tring2 when v(ring)=$&vh rise=20
wrdata divider_ring.txt v(ring) v(vdd)
let top = (tring2 - tring1)/10/1.25
set top = "$&top"
destroy all
alterparam clock_on=1
alterparam ring_on=0

* ---- count at lock and at the top clock ------------------------------------

foreach n 18 20 22
  if $n = 18
    alterparam p3=0
    alterparam p2=1
    alterparam p1=0
    alterparam p0=0
    alterparam s1=1
    alterparam s0=0
  end
  if $n = 20
    alterparam p3=0
    alterparam p2=1
    alterparam p1=0
    alterparam p0=1
    alterparam s1=0
    alterparam s0=0
  end
  if $n = 22
    alterparam p3=0
    alterparam p2=1
    alterparam p1=0
    alterparam p0=1
    alterparam s1=1
    alterparam s0=0
  end
  * The step must resolve the divider's own edges, which do not speed up
  * with the clock, so the top runs take about the lock runs' step in time.
  * Halving it there moves the fdiv edges by less than 1% of a ck period.
  foreach clock 0 1
    if $clock = 0
      let period = 1/($n*50e6)
      let dt = period/25
      set tag = lock
    else
      let period = $top
      let dt = period/12.5
      set tag = top
    end
    alterparam per=$&period
    reset
    let stop = (3*$n + 8)*period
    tran $&dt $&stop 0 $&dt
    wrdata divider_{$n}_{$tag}.txt v(ck) v(fdiv) v(rst) v(vdd)
    destroy all
  end
end
.endc
.end
