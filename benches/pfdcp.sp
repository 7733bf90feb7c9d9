pfdcp: detector, pump and filter charge against phase offset
* ----------------------------------------------------------------------------
* pfdcp.sp: detection-chain charge per reference cycle
* ----------------------------------------------------------------------------

.param vfrac = 0.5
.param code = 0

* ---- phase offsets (fdiv after ref), one per reference cycle ----------------
* Cycles 0 and 1 settle the chain, cycles 2 to 12 are measured in this order.
* Cycle 13 leads with fdiv by 2 ns, so the pump sinks alone for 2 ns.
.param o2  = -200p  o3  = -100p  o4  = -40p  o5  = -20p  o6  = -10p
.param o7  = 0      o8  = 10p    o9  = 20p   o10 = 40p   o11 = 100p  o12 = 200p
.param o13 = -2n

.param period = 20n  lead = 4n  edge = 80p  width = 10n

* ---- supplies and controls --------------------------------------------------
vsupply  vdd   0  {vdd}
venable  en    0  {vdd}
* the detector leaves reset before the first edge, as the sequencer releases it
vstart   start 0  pwl(0 0 2n 0 2.1n {vdd})
vlow     low   0  0
vhigh    high  0  {vdd}

* icp code, one level per bit
vicp4 icp4 0 {vdd*floor(code/16)}
vicp3 icp3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vicp2 icp2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vicp1 icp1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vicp0 icp0 0 {vdd*(code-2*floor(code/2))}

* ---- clock drivers: 1 kohm source, two inverters ----------------------------
.subckt driver in out vdd vss
rsource in a 1k
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

vref ref_source 0 pulse(0 {vdd} {lead} {edge} {edge} {width-edge} {period})
vfdiv fdiv_source 0 pwl(
+ 0 0
+ {lead}                 0  {lead+edge}                 {vdd}
+ {lead+width}            {vdd}  {lead+width+edge}        0
+ {lead+period}          0  {lead+period+edge}          {vdd}
+ {lead+period+width}     {vdd}  {lead+period+width+edge} 0
+ {lead+2*period+o2}     0  {lead+2*period+o2+edge}     {vdd}
+ {lead+2*period+o2+width} {vdd}  {lead+2*period+o2+width+edge} 0
+ {lead+3*period+o3}     0  {lead+3*period+o3+edge}     {vdd}
+ {lead+3*period+o3+width} {vdd}  {lead+3*period+o3+width+edge} 0
+ {lead+4*period+o4}     0  {lead+4*period+o4+edge}     {vdd}
+ {lead+4*period+o4+width} {vdd}  {lead+4*period+o4+width+edge} 0
+ {lead+5*period+o5}     0  {lead+5*period+o5+edge}     {vdd}
+ {lead+5*period+o5+width} {vdd}  {lead+5*period+o5+width+edge} 0
+ {lead+6*period+o6}     0  {lead+6*period+o6+edge}     {vdd}
+ {lead+6*period+o6+width} {vdd}  {lead+6*period+o6+width+edge} 0
+ {lead+7*period+o7}     0  {lead+7*period+o7+edge}     {vdd}
+ {lead+7*period+o7+width} {vdd}  {lead+7*period+o7+width+edge} 0
+ {lead+8*period+o8}     0  {lead+8*period+o8+edge}     {vdd}
+ {lead+8*period+o8+width} {vdd}  {lead+8*period+o8+width+edge} 0
+ {lead+9*period+o9}     0  {lead+9*period+o9+edge}     {vdd}
+ {lead+9*period+o9+width} {vdd}  {lead+9*period+o9+width+edge} 0
+ {lead+10*period+o10}   0  {lead+10*period+o10+edge}   {vdd}
+ {lead+10*period+o10+width} {vdd}  {lead+10*period+o10+width+edge} 0
+ {lead+11*period+o11}   0  {lead+11*period+o11+edge}   {vdd}
+ {lead+11*period+o11+width} {vdd}  {lead+11*period+o11+width+edge} 0
+ {lead+12*period+o12}   0  {lead+12*period+o12+edge}   {vdd}
+ {lead+12*period+o12+width} {vdd}  {lead+12*period+o12+width+edge} 0
+ {lead+13*period+o13}   0  {lead+13*period+o13+edge}   {vdd}
+ {lead+13*period+o13+width} {vdd}  {lead+13*period+o13+width+edge} 0 )

xdrive_ref  ref_source  ref  vdd 0 driver
xdrive_fdiv fdiv_source fdiv vdd 0 driver

* ---- chain under test -------------------------------------------------------
xbias en ibias_cp ibias_vco vdd 0 bias

xpfd ref fdiv start up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 low ibias_cp en pump vdd 0 cp
* zero-volt ammeter between pump and filter
vprobe pump vctl 0
xlf vctl low low low vdd 0 lf

* The ring's input loads vctl and its converter stays biased from ibias_vco.
* Its enable is low, so the bench runs no oscillator.
xvco vctl high low low low low low ibias_vco ring_ck vdd 0 vco

* control voltage starts at vfrac of the supply
.ic v(vctl)={vfrac*vdd}

* ---- simulator tolerance ----------------------------------------------------
* The charge a cycle near zero offset is set by the truncation-error tolerance
* across each pump pulse, not by the step limit. At the default reltol and
* trtol a 10 ps step left it up to 0.22 fC off a reltol 1e-5 run, which read
* the code 0 dead-zone gain at tt as 84% against 111%. These values hold every
* charge within 0.06 fC of that run at the three corners. They are given as a
* dot option, because the reset before each code drops options set in .control.
.option reltol=1e-4 trtol=1

.control
set num_threads=1
* Results are kept in variables, because each analysis opens a new plot and
* vectors stay behind in the plot that made them.
set ok = 1

* ---- charge and offset of each measured cycle, at each code -----------------
* The step limit acts between pulses only. At 100 ps every charge stays within
* 0.06 fC of the reference, where 150 and 200 ps reach 0.1 fC at ff_cold.
set dummy_mv = 0
set dummy_end_mv = 0
foreach pick 0 31
  alterparam code = $pick
  reset
  tran 1p 284n 0 100p

  let count = 11
  let offset = vector(count)
  let charge = vector(count)
  let half = 0.5*v(vdd)[0]
  let t_end = time[length(time) - 1]
  let k = 0
  while k < count
    let cycle = k + 2
    let t_from = 4n + 20n*cycle - 2n
    let t_to = t_from + 20n
    let qk = 1e9
    let tr = -1
    let tf = -1
    meas tran qk integ i(vprobe) from=$&t_from to=$&t_to
    let rise = cycle + 1
    meas tran tr when v(ref)=$&half rise=$&rise
    meas tran tf when v(fdiv)=$&half rise=$&rise
    * integ returns zero for a window past the end, so check the window as well
    if t_to > t_end or qk > 1e8 or tr < 0 or tf < 0
      set ok = 0
    end
    let charge[k] = qk
    let offset[k] = tf - tr
    let k = k + 1
  end

  * dummy against vctl from the down edge of cycle 13 to the next ref edge,
  * and what is left of it at that edge
  let t_down = 4n + 20n*13 - 2n
  let t_next = t_down + 20n
  let excursion = -1
  let residual = -1
  let gap = abs(v(xcp.dummy) - v(vctl))
  meas tran excursion max gap from=$&t_down to=$&t_next
  meas tran residual find gap at=$&t_next
  if excursion < 0 or residual < 0 or t_next > t_end
    set ok = 0
  end
  let excursion_mv = 1e3*excursion
  let residual_mv = 1e3*residual
  if excursion_mv > $dummy_mv
    set dummy_mv = $&excursion_mv
  end
  if residual_mv > $dummy_end_mv
    set dummy_end_mv = $&residual_mv
  end

  * The table is written by wrdata at numdgt digits because echo keeps only six.
  if $ok = 1
    set numdgt = 15
    set wr_singlescale
    set wr_vecnames
    setscale offset
    set table = pfdcp_code$pick
    wrdata {$table}.txt charge
  end
end

* ---- figures ----------------------------------------------------------------
if $ok = 1
  echo "dummy_excursion_mv = $dummy_mv"
  echo "dummy_residual_mv = $dummy_end_mv"
else
  echo "error: a charge, edge or level measure failed"
  quit 1
end
.endc
.end
