noise_supply: ring frequency with its supply moved either side
.include header.spice
.include cells.spice
.include values.spice
* ---------------------------------------------------------------------------
* noise_supply.sp: ring supply pushing at the lock point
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
xbias   en ibias_cp ibias vaux vss                                   bias
xvco    vctl band4 band3 band2 band1 band0 en ibias ck vring vss      vco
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

.csparam step = {supply_step}
.csparam period = {period}
.csparam bit0 = {b0}
.csparam bit1 = {b1}
.csparam bit2 = {b2}
.csparam bit3 = {b3}
.csparam bit4 = {b4}

.ic v(xvco.n1)=0

.control
set num_threads=1

* ---- two runs, supply low then high ---------------------------------------
* vctl stays where the values put it while every supply and logic level moves.
* A run that finds too few edges is repeated once at twice the length.
let vd    = @vring[dc]
let rise1 = 10
let rise2 = 25
let rise3 = 40
let job = 0
while job lt 2
  let sup  = vd + (2*job - 1)*step
  let half = sup/2
  alter vring dc = sup
  alter vaux  dc = sup
  alter ven   dc = sup
  alter vb0   dc = bit0*sup
  alter vb1   dc = bit1*sup
  alter vb2   dc = bit2*sup
  alter vb3   dc = bit3*sup
  alter vb4   dc = bit4*sup

  let tries = 0
  let f = -1
  while tries lt 2
    let tstop = 1.1*(rise3 + 1)*period*(1 + tries)
    let tmax  = period/50
    tran $&tmax $&tstop 0 $&tmax
    set run = $curplot
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let fr = -1
    let fp = -1
    meas tran t1 when v(ck)=$&half rise=$&rise1
    meas tran t2 when v(ck)=$&half rise=$&rise2
    meas tran t3 when v(ck)=$&half rise=$&rise3
    if t1 gt 0 and t2 gt t1 and t3 gt t2
      let fp = (rise2 - rise1)/(t2 - t1)
      let fr = (rise3 - rise2)/(t3 - t2)
    end
    setplot const
    let f  = {$run}.fr
    let fp = {$run}.fp
    destroy $run
    if f gt 0
      let tries = 2
    else
      let tries = tries + 1
    end
  end

  if f le 0
    echo "error: the ring did not run $&rise3 cycles at $&sup V"
    quit 1
  end
  echo "supply_run $&sup $&fp $&f"
  let job = job + 1
end
rusage accept
quit
.endc
.end
