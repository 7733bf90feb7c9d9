pump current table over code, control voltage and boost
* ---------------------------------------------------------------------------
* table_pump.sp: up and down currents against icp, vctl and boost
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
vi4     icp4    0  0
vi3     icp3    0  0
vi2     icp2    0  0
vi1     icp1    0  0
vi0     icp0    0  0
vout    out     0  {0.5*vdd}
.csparam code_first = {code_first}  code_last = {code_last}

* ---- pump with its bias; the ring's bias input loads ibias_vco -------------
xbias   high ibias_cp ibias_vco vdd vss                                  bias
xcp     up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias_cp high out vdd vss  cp
xvco    out vss vss vss vss vss vss ibias_vco ck vdd vss                 vco

.control
set num_threads=1
set numdgt = 9

* ---- solver ------------------------------------------------------------------
* In HSPICE compatibility mode (the sign-off's .spiceinit) ngspice solves
* every point of a dc sweep as a new operating point from the junction guess,
* not from the previous point. From there, Newton and gmin stepping both fail
* on the pump's replica loop (gate_up, through XMP_ref_cas, to ref_node), so
* each point goes straight to source stepping. The currents differ from the
* gmin-stepped ones by 6e-5 of their value at most (tt, ss_hot and ff_cold).
option noopiter gminsteps=0

* ---- one sweep per code, boost and direction ----------------------------------
* Each sweep starts from its own operating point. A staircase in one
* transient is no cheaper, because a code step rings for about 100 ns.
* Up current is the current into vctl and down current the current out of
* it, so both are positive in a working pump. The grid reaches close to the
* rails, where the currents fall, because large pulses take vctl there.
let vd    = @vsupply[dc]
let first = 0.05*vd
let last  = 0.951*vd
let step  = 0.1*vd
let code  = code_first
while code le code_last
  let k = 0
  foreach source vi0 vi1 vi2 vi3 vi4
    let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    alter $source dc = bit*vd
    let k = k + 1
  end
  foreach boost 0 1
    alter vboost dc = $boost*vd
    foreach upward 1 0
      alter vup dc = $upward*vd
      alter vupb dc = (1 - $upward)*vd
      alter vdn dc = (1 - $upward)*vd
      alter vdnb dc = $upward*vd
      dc vout $&first $&last $&step
      if $upward eq 1
        let current = i(vout)
        echo pump_up $boost $&code $&current
      else
        let current = -i(vout)
        echo pump_dn $boost $&code $&current
      end
      if code eq code_first and $boost eq 0 and $upward eq 1
        let grid = v(out)
        echo pump_vctl $&grid
      end
      destroy all
    end
  end
  let code = code + 1
end
rusage all
quit
.endc
.end
