pfdcp: detector, pump and filter charge against phase offset
* ----------------------------------------------------------------------------
* pfdcp.sp: detection-chain charge per reference cycle
* ----------------------------------------------------------------------------

.param vfrac = 0.5

* ---- phase offsets (fdiv after ref), one per reference cycle ----------------
* Cycle 0 settles the chain, cycles 1 to 11 are measured in this order. A
* second settle cycle moved no charge by more than 0.03 fC, but without any the
* first measured cycle read 0.07 fC off.
* A charge also depends on the offsets of the cycles before it, so the order
* must stay. Leaving out the 20 ps rows moved the -10 ps charge by up to
* 0.085 fC and the dead-zone gain by 5.7 points at ss_hot (reltol 1e-5 scratch
* runs, extracted detector).
* Cycle 12 leads with fdiv by 2 ns, so the pump sinks alone for 2 ns.
.param o1  = -200p  o2  = -100p  o3  = -40p  o4  = -20p  o5  = -10p
.param o6  = 0      o7  = 10p    o8  = 20p   o9  = 40p   o10 = 100p  o11 = 200p
.param o12 = -2n

.param period = 20n  lead = 4n  edge = 80p  width = 10n

* ---- supplies and controls --------------------------------------------------
vsupply  vdd   0  {vdd}
venable  en    0  {vdd}
* the detector leaves reset before the first edge, as the sequencer releases it
vstart   start 0  pwl(0 0 2n 0 2.1n {vdd})
vlow     low   0  0
vhigh    high  0  {vdd}

* icp code bits, set for each code in the control block
vicp4 icp4 0 0
vicp3 icp3 0 0
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0

* ---- clock drivers: 1 kohm source, two inverters ----------------------------
.subckt driver in out vdd vss
rsource in a 1k
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

vref ref_source 0 pulse(0 {vdd} {lead} {edge} {edge} {width-edge} {period})
* fdiv falls together with ref in every cycle, so that both falling ramps share
* their breakpoints. The detector acts on rising edges only.
vfdiv fdiv_source 0 pwl(
+ 0 0
+ {lead}                    0      {lead+edge}                 {vdd}
+ {lead+width}              {vdd}  {lead+width+edge}           0
+ {lead+period+o1}          0      {lead+period+o1+edge}       {vdd}
+ {lead+period+width}       {vdd}  {lead+period+width+edge}    0
+ {lead+2*period+o2}        0      {lead+2*period+o2+edge}     {vdd}
+ {lead+2*period+width}     {vdd}  {lead+2*period+width+edge}  0
+ {lead+3*period+o3}        0      {lead+3*period+o3+edge}     {vdd}
+ {lead+3*period+width}     {vdd}  {lead+3*period+width+edge}  0
+ {lead+4*period+o4}        0      {lead+4*period+o4+edge}     {vdd}
+ {lead+4*period+width}     {vdd}  {lead+4*period+width+edge}  0
+ {lead+5*period+o5}        0      {lead+5*period+o5+edge}     {vdd}
+ {lead+5*period+width}     {vdd}  {lead+5*period+width+edge}  0
+ {lead+6*period+o6}        0      {lead+6*period+o6+edge}     {vdd}
+ {lead+6*period+width}     {vdd}  {lead+6*period+width+edge}  0
+ {lead+7*period+o7}        0      {lead+7*period+o7+edge}     {vdd}
+ {lead+7*period+width}     {vdd}  {lead+7*period+width+edge}  0
+ {lead+8*period+o8}        0      {lead+8*period+o8+edge}     {vdd}
+ {lead+8*period+width}     {vdd}  {lead+8*period+width+edge}  0
+ {lead+9*period+o9}        0      {lead+9*period+o9+edge}     {vdd}
+ {lead+9*period+width}     {vdd}  {lead+9*period+width+edge}  0
+ {lead+10*period+o10}      0      {lead+10*period+o10+edge}   {vdd}
+ {lead+10*period+width}    {vdd}  {lead+10*period+width+edge} 0
+ {lead+11*period+o11}      0      {lead+11*period+o11+edge}   {vdd}
+ {lead+11*period+width}    {vdd}  {lead+11*period+width+edge} 0
+ {lead+12*period+o12}      0      {lead+12*period+o12+edge}   {vdd}
+ {lead+12*period+width}    {vdd}  {lead+12*period+width+edge} 0 )

xdrive_ref  ref_source  ref  vdd 0 driver
xdrive_fdiv fdiv_source fdiv vdd 0 driver

* ---- chain under test -------------------------------------------------------
xbias en ibias_cp ibias_vco vdd 0 bias

xpfd ref fdiv start up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 low ibias_cp en pump vdd 0 cp

* ---- wire beyond the detector's outputs ------------------------------------
* The drawn detector carries its own output wires. make pfdcp-wires adds the
* route to a pump placed apart, and the defaults add none.
.param wire_up = 0  wire_upb = 0  wire_dn = 0  wire_dnb = 0
cwire_up  up  0 {wire_up}
cwire_upb upb 0 {wire_upb}
cwire_dn  dn  0 {wire_dn}
cwire_dnb dnb 0 {wire_dnb}

* zero-volt ammeter between pump and filter
vprobe pump vctl 0
xlf vctl low low low vdd 0 lf

* The ring's input loads vctl and its converter stays biased from ibias_vco.
* Its enable is low, so the bench runs no oscillator.
xvco vctl high low low low low low ibias_vco ring_ck vdd 0 vco

* control voltage starts at vfrac of the supply
.ic v(vctl)={vfrac*vdd}
* The replica's dummy is given the same start. Without it the operating point
* of the boosted pump at ff_cold can fail every stepping method, and the run
* then starts from vctl near ground.
.nodeset v(xcp.dummy)={vfrac*vdd}

* ---- simulator tolerance ----------------------------------------------------
* The charge of each pump pulse is set by the truncation-error tolerance across
* the pulse. Against reltol 1e-5, at tt, ss_hot and ff_cold for the nominal run
* and samples 1 and 2 (vfrac 0.5, scratch runs, extracted detector), the values
* below move a charge by up to 0.070 fC, the static phase by 0.44 ps, the
* dead-zone gain by 2.6 points and the dummy residual by 0.24 mV. The reltol
* 1e-5 run is itself within 0.003 fC and 0.13 points of one at 2e-6 (ss_hot,
* nominal).
* The errors follow the product of reltol and trtol, and the dead-zone gain
* converges slowly. In three of those runs, products of 7e-5 and 5e-5 still
* left it 0.66 and 1.0 points off, for 44% and 61% more time points. Gear
* integration and a 2 ns step limit cost as much or read worse. Device bypass
* is not used, because it read charges up to 70 fC off.
* Each operating point takes 370 to 2200 Newton iterations of gmin stepping.
* Source stepping (gminsteps=0) is cheaper, but at ff_cold it settled code 31
* in a state whose pump sources charge in every cycle.
.option reltol=2e-4 trtol=1

.control
set num_threads=1
* Results are kept in variables, because each analysis opens a new plot and
* vectors stay behind in the plot that made them.
set ok = 1

* ---- charge and offset of each measured cycle, at each code -----------------
* The step limit only lets the quiet part of a cycle pass in a few steps. The
* tolerance above sets the steps across each pulse.
set dummy_mv = 0
set dummy_end_mv = 0
foreach pick 0 31
  * The bits are altered in place. alterparam would need a reset, which
  * re-loads the whole netlist for each code.
  let supply = @vsupply[dc]
  alter vicp4 dc = supply*floor($pick/16)
  alter vicp3 dc = supply*(floor($pick/8) - 2*floor($pick/16))
  alter vicp2 dc = supply*(floor($pick/4) - 2*floor($pick/8))
  alter vicp1 dc = supply*(floor($pick/2) - 2*floor($pick/4))
  alter vicp0 dc = supply*($pick - 2*floor($pick/2))
  tran 1p 263n 0 1n

  let count = 11
  let offset = vector(count)
  let charge = vector(count)
  let half = 0.5*v(vdd)[0]
  let t_end = time[length(time) - 1]

  * The charge is read off the running trapezoidal integral of the probe
  * current, the rule the simulator integrates with. meas integ switches to
  * Simpson's rule wherever three steps are equal, and across the corners of a
  * pump pulse that read up to 0.28 fC off at a 400 ps step limit.
  let delivered = integ(i(vprobe))
  let k = 0
  while k < count
    let cycle = k + 1
    let t_from = 4n + 20n*cycle - 2n
    let t_to = t_from + 20n
    let q_from = 1e9
    let q_to = 1e9
    let tr = -1
    let tf = -1
    meas tran q_from find delivered at=$&t_from
    meas tran q_to find delivered at=$&t_to
    let rise = cycle + 1
    meas tran tr when v(ref)=$&half rise=$&rise
    meas tran tf when v(fdiv)=$&half rise=$&rise
    if t_to > t_end or q_from > 1e8 or q_to > 1e8 or tr < 0 or tf < 0
      set ok = 0
    end
    let charge[k] = q_to - q_from
    let offset[k] = tf - tr
    let k = k + 1
  end

  * dummy against vctl from the down edge of cycle 12 to the next ref edge,
  * and what is left of it at that edge
  let t_down = 4n + 20n*12 - 2n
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
