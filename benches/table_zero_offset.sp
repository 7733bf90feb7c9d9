detection-chain charge per cycle at zero phase offset against vctl, code and boost
* ---------------------------------------------------------------------------
* table_zero_offset.sp: chain charge at zero offset over the window
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* The detector, pump and filter of the pfdcp bench with ref and fdiv aligned,
* boost low and high on the pump and the filter together. The drivers, the
* chain and the tolerance are those of benches/pfdcp_boost.sp, so that a
* charge here reads as the charge at zero offset there.

.param period = 20n  lead = 4n  edge = 80p  width = 10n

* ---- supplies and controls --------------------------------------------------
vsupply  vdd   0  {vdd}
venable  en    0  {vdd}
* the detector leaves reset before the first edge, as the sequencer releases it
vstart   start 0  pwl(0 0 2n 0 2.1n {vdd})
vlow     low   0  0
vhigh    high  0  {vdd}
vboost   boost 0  0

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

* ref and fdiv from twin sources and twin drivers, so their edges meet at the
* detector with no offset
vref  ref_source  0 pulse(0 {vdd} {lead} {edge} {edge} {width-edge} {period})
vfdiv fdiv_source 0 pulse(0 {vdd} {lead} {edge} {edge} {width-edge} {period})
xdrive_ref  ref_source  ref  vdd 0 driver
xdrive_fdiv fdiv_source fdiv vdd 0 driver

* ---- chain under test -------------------------------------------------------
xbias en ibias_cp ibias_vco vdd 0 bias
xpfd ref fdiv start up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias_cp en pump vdd 0 cp

* zero-volt ammeter between pump and filter
vprobe pump vctl 0
xlf vctl low low boost vdd 0 lf
xvco vctl high low low low low low ibias_vco ring_ck vdd 0 vco

* The operating point puts vctl at the level through 100 kohm, with the
* filter's capacitors open. Through a run vctl moves by well under 1 mV, so the
* holding resistor takes less than 0.01 fC a cycle, and the probe between pump
* and filter reads the pump's own charge in any case.
vlevel level 0 {0.5*vdd}
rhold  level vctl 100k

* ---- simulator tolerance ----------------------------------------------------
* As in benches/pfdcp_boost.sp, where the choice is explained.
.option reltol=2e-4 trtol=1

.control
set num_threads=1
set numdgt = 9

* ---- two settling cycles, then the measured one -------------------------------
* Cycle 2 runs from 42 to 62 ns. The charge is read off the running
* trapezoidal integral of the probe current, the simulator's own rule.
let supply = @vsupply[dc]
let fractions = vector(5)*0.1 + 0.3
let count = length(fractions)
let levels = fractions*supply
let charge = vector(count)
set ok = 1
foreach boost 0 1
  alter vboost dc = $boost*supply
  foreach pick 0 31
    alter vicp4 dc = supply*floor($pick/16)
    alter vicp3 dc = supply*(floor($pick/8) - 2*floor($pick/16))
    alter vicp2 dc = supply*(floor($pick/4) - 2*floor($pick/8))
    alter vicp1 dc = supply*(floor($pick/2) - 2*floor($pick/4))
    alter vicp0 dc = supply*($pick - 2*floor($pick/2))
    let point = 0
    while point lt count
      let level = levels[point]
      alter vlevel dc = level
      tran 1p 63n 0 1n
      set run = $curplot
      let delivered = integ(i(vprobe))
      let q_from = 1e9
      let q_to = 1e9
      let held = 0
      meas tran q_from find delivered at=42n
      meas tran q_to find delivered at=62n
      meas tran held find v(vctl) at=40n
      if q_from > 1e8 or q_to > 1e8 or abs(held - level) > 5e-3
        set ok = 0
      end
      setplot const
      let charge[point] = {$run}.q_to - {$run}.q_from
      destroy $run
      let point = point + 1
    end
    echo zero_offset $boost $pick $&charge
  end
end
echo zero_offset_vctl $&levels
if $ok = 0
  echo "error: a charge or level measure failed"
  quit 1
end
rusage all
quit
.endc
.end
