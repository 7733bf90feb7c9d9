noise_kicks: ring phase shift after small charge kicks
.include header.spice
.include cells.spice
.include values.spice
* ---------------------------------------------------------------------------
* noise_kicks.sp: ring impulse sensitivity from charge kicks
* ---------------------------------------------------------------------------

* ---- supplies and controls -------------------------------------------------
vring   vring   0  {vdd}
vaux    vaux    0  {vdd}
vss     vss     0  0
vctl    vctl    0  {vctl}
ven     en      0  {vdd}
vmc     mc      0  0
vrst    rst     0  0
vb4     band4   0  {b4*vdd}
vb3     band3   0  {b3*vdd}
vb2     band2   0  {b2*vdd}
vb1     band1   0  {b1*vdd}
vb0     band0   0  {b0*vdd}

* ---- ring, its loads and its bias ------------------------------------------
* vco_probe is the ring's own netlist with its three stage outputs brought out
* as ports, so that kicks reach them from the bench.
xbias   en ibias_cp ibias vaux vss                                   bias
xvco    vctl band4 band3 band2 band1 band0 en ibias ck vring vss
+       stage1 stage2 stage3                                          vco_probe
xbuf    ck out vaux vss                                              outbuf
cload   out vss 100f
xpre    ck mc rst pck vaux vss                                       presc45

* pump's bias diode and the counters' clock input
xcpd    ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xpckp   pckb pck vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckn   pckb pck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
cpck    pckb vss 5f

* ---- kicks -----------------------------------------------------------------
* Test stimulus only. Each source stays at zero until its schedule is set
* from the measured period.
ikick1  vss stage1  pulse(0 0 1 5p 5p 10p 1)
ikick2  vss stage2  pulse(0 0 1 5p 5p 10p 1)
ikick3  vss stage3  pulse(0 0 1 5p 5p 10p 1)

.csparam gap = {gap}
.csparam kicks = {kicks}
.csparam settle = {settle}
.csparam charge = {charge}
.csparam steps = {steps}
.csparam kick_run = {kick_run}

.ic v(stage1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12

* ---- period of the free-running ring ---------------------------------------
let vd   = @vring[dc]
let half = vd/2
let width = 15p
let tmax = 5p
tran $&tmax 30n 0 $&tmax
let ta = -1
let tb = -1
meas tran ta when v(stage1)=$&half rise=8
meas tran tb when v(stage1)=$&half rise=18
if ta le 0 or tb le ta
  echo "error: the ring does not oscillate"
  quit 1
end
let measured = (tb - ta)/10
set ring = $curplot
setplot const
let period = {$ring}.measured
destroy $ring
rusage accept

* ---- schedule --------------------------------------------------------------
* Kicks take turns over the three stages, one every gap + 0.206 periods,
* so each stage's kicks step 0.618 of a cycle apart and cover it evenly.
let count  = kicks
let spacing = (gap + 0.206)*period
let first  = settle
let tstop  = first + (3*count - 0.1)*spacing
let tmax   = period/steps
echo "kick_schedule $&period $&spacing $&first $&count"

* ---- reference, one charge or twice the charge ----------------------------
* kick_run 0, 1 and 2 are three decks that each measure the same period
* first. The doubled run repeats only the first third of the schedule, enough
* to check that the phase steps scale with the charge.
let run = kick_run
let amp = run*charge/width
let td1 = first
let td2 = first + spacing
let td3 = first + 2*spacing
let per = 3*spacing
let tend = tstop
if run eq 2
  let tend = first + (count - 0.1)*spacing
end
alter @ikick1[pulse] = [ 0 $&amp $&td1 5p 5p 10p $&per ]
alter @ikick2[pulse] = [ 0 $&amp $&td2 5p 5p 10p $&per ]
alter @ikick3[pulse] = [ 0 $&amp $&td3 5p 5p 10p $&per ]
tran $&tmax $&tend 0 $&tmax
if run eq 0
  wrdata kicks_reference.txt v(stage1) v(stage2) v(stage3)
end
if run eq 1
  wrdata kicks_single.txt v(stage1) v(stage2) v(stage3)
end
if run eq 2
  wrdata kicks_double.txt v(stage1) v(stage2) v(stage3)
end
echo "kick_runs 1"
rusage accept
quit
.endc
.end
