filter preset taps and their source resistance
* ---------------------------------------------------------------------------
* table_preset.sp: preset tap voltages and switch resistance
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and controls -------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vp1     preset1 0  0
vp0     preset0 0  0

* ---- filter with the pump and ring on vctl, as in standby ------------------
xbias   high ibias_cp ibias_vco vdd vss                   bias
xcp     vss vdd vss vdd vss vss vss vss vss vss ibias_cp vss vctl vdd vss  cp
xlf     vctl preset1 preset0 vss vdd vss                  lf
xvco    vctl vss vss vss vss vss vss ibias_vco ck vdd vss vco
itest   0 vctl 0

.control
set num_threads=1
let vd = @vsupply[dc]

* ---- taps for codes 01, 10 and 11 ----------------------------------------
foreach code 1 2 3
  let p1 = floor($code/2)
  let p0 = $code - 2*p1
  alter vp1 dc = p1*vd
  alter vp0 dc = p0*vd
  op
  let tap = v(vctl)
  echo preset_tap $code $&tap
  destroy all
end

* ---- source resistance at the mid-rail tap, 1 uA either way -----------------
alter vp1 dc = vd
alter vp0 dc = 0
alter itest dc = 1u
op
set high_side = $curplot
alter itest dc = -1u
op
let resistance = ({$high_side}.v(vctl) - v(vctl))/2u
echo preset_source $&resistance
quit
.endc
.end
