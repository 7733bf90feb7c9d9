pump output capacitance against vctl while driving
* ---------------------------------------------------------------------------
* table_pump_cap.sp: capacitance at vctl with the pump idle and driving
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and controls -------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vboost  boost   0  0
vup     up      0  0
vupb    upb     0  {vdd}
vdn     dn      0  0
vdnb    dnb     0  {vdd}
vi4     icp4    0  {vdd*i4}
vi3     icp3    0  {vdd*i3}
vi2     icp2    0  {vdd*i2}
vi1     icp1    0  {vdd*i1}
vi0     icp0    0  {vdd*i0}
vout    out     0  dc {0.5*vdd} ac 1

* ---- pump with its bias; the ring's input loads vctl -------------------------
xbias   high ibias_cp ibias_vco vdd vss                                         bias
xcp     up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias_cp high out vdd vss  cp
xvco    out vss vss vss vss vss vss ibias_vco ck vdd vss                        vco

.control
set num_threads=1
set numdgt = 6

* same solver settings as table_pump.sp, for the same replica loop
option noopiter gminsteps=0

* ---- admittance at vctl, pump idle, up on and down on ------------------------
* The switches are held, so the nodes behind the switch that conducts follow
* vctl, as they do through a pump pulse. Each state's capacitance is read at
* 100 MHz, where a boosted pulse of 1 ns has most of its spectrum, on the
* grid of table_pump.sp.
let vd    = @vsupply[dc]
let f     = 100e6
let grid  = vector(10)*0.1*vd + 0.05*vd
let cap   = vector(10)*0
foreach boost 0 1
  alter vboost dc = $boost*vd
  foreach state 0 1 2
    alter vup  dc = 0
    alter vupb dc = vd
    alter vdn  dc = 0
    alter vdnb dc = vd
    if $state eq 1
      alter vup  dc = vd
      alter vupb dc = 0
    end
    if $state eq 2
      alter vdn  dc = vd
      alter vdnb dc = 0
    end
    let point = 0
    while point lt 10
      let level = grid[point]
      alter vout dc = level
      ac lin 1 $&f $&f
      set run = $curplot
      let cnode = imag(-i(vout))/(2*pi*f)
      setplot const
      let cap[point] = {$run}.cnode
      destroy $run
      let point = point + 1
    end
    echo pump_cap $boost $state $&cap
  end
end
echo pump_cap_vctl $&grid
rusage all
quit
.endc
.end
