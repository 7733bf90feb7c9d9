wake: first pump pulse and control step after standby
* ----------------------------------------------------------------------------
* wake.sp: detector, pump and divider at wake from standby
* ----------------------------------------------------------------------------

.include $ROOT/spice/divider.spice

* ---- timing ------------------------------------------------------------------
* Rising ref edges come at lead + k*period, and wake is the edge that ends
* the standby cycles. The run starts from the standby operating point, so
* three standby cycles are enough.
.param period = 20n  lead = 10n  edge = 80p  cycles = 3
.param wake   = {lead + cycles*period}
* rst and preset follow the wake edge as logic clocked by ref would
.param release = {wake + 300p}
.param enable  = {wake + 5n}
* The ring and the divider's clock start 5 ns before wake, not two reference
* cycles before it as the ring's enable does in the loop. The ring only loads
* vctl and the bias here, and the divider needs two ck edges while rst is
* high. At a 5 ps step this start and three standby cycles give the same
* figures as the enable's start and five standby cycles, within 0.1 ps and
* 0.001 mV at tt, ss_hot and ff_cold.
.param start   = {wake - 5n}
* The ck phase puts the first fdiv edge on the next ref edge at tt. Any other
* ring phase moves that edge by up to one ck period.
.param skew    = 500p
* the run ends 1 ns after the control step is read
.param stop    = {wake + 2.5*period + 1n}
.csparam wake = {wake}  period = {period}  stop = {stop}  supply = {vdd}

* ---- supplies and static controls --------------------------------------------
vsupply vdd  0 {vdd}
vhigh   high 0 {vdd}
vlow    low  0 0

* preset 10 holds vctl at mid-rail through standby and is released with rst
vpreset preset1 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
* boost is raised before wake and held, to keep its switching away from the pump
vboost  boost   0 {vdd}
vring   ring_en 0 pwl(0 0 {start} 0 {start+100p} {vdd})

* ---- bench drivers: source resistor, two inverters ---------------------------
.subckt driver in out vdd vss rsource=1k
rsource in a {rsource}
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

vref  ref_source  0 pulse(0 {vdd} {lead} {edge} {edge} {period/2-edge} {period})
vck   ck_source   0 pulse(0 {vdd} {start+skew} 150p 150p 350p 1n)
vrst  rst_source  0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
ven   en_source   0 pwl(0 0 {enable} 0 {enable+edge} {vdd})
vcpen cp_source   0 pwl(0 0 {release} 0 {release+edge} {vdd})

xdrive_ref ref_source ref    vdd 0 driver
xdrive_ck  ck_source  ck     vdd 0 driver rsource=100
xdrive_rst rst_source rst    vdd 0 driver
xdrive_en  en_source  pfd_en vdd 0 driver
xdrive_cp  cp_source  cp_en  vdd 0 driver

* ---- blocks ------------------------------------------------------------------
xbias high ibias_cp ibias_vco vdd 0 bias

* N = 20 (P = 5, S = 0)
xdiv ck low high low high low low rst fdiv vdd 0 divider

xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd

* icp = 16, pump enabled with rst as the sequencer does
xcp up upb dn dnb high low low low low boost ibias_cp cp_en vctl vdd 0 cp

xlf vctl preset1 low boost vdd 0 lf

* The ring loads vctl and ibias_vco as in the loop (band 16). Its clock only
* carries its wire load, because the bench clock drives the divider.
xvco vctl high low low low low ring_en ibias_vco ring_ck vdd 0 vco

* ---- pump turn-on after its enable -------------------------------------------
* A second pump has up and boost held high and its output held at mid-rail,
* and shares cp_en. Its current steps from Icp to 4 Icp when en admits the
* boost array, so it shows how soon the pump delivers after enable.
xbias_on high ibias_on ibias_on_vco vdd 0 bias
xring_on ibias_on_vco ibias_on_vco 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xcp_on high low low high high low low low low high ibias_on cp_en on_out vdd 0 cp
von on_out 0 {0.5*vdd}

.control
set num_threads=1
save ref fdiv up dn vctl pfd_en cp_en i(von)
* A tight truncation limit holds the pulse widths within a few ps of a 5 ps
* step, so the standby part can run at a 100 ps step. At trtol=2 the first
* pulse and offset move by 3 ps and the pump turn-on by 15 ps.
option trtol=1
tran 5p $&stop 0 100p

* ---- edges of the first comparison -------------------------------------------
* Every measure starts at a sentinel, because a failed one keeps its old value.
let half = 0.5*supply
let t_enable = -1
let t_ref = -1
let t_fdiv = -1
let up_on = -1
let up_off = -1
let dn_on = -1
let dn_off = -1
meas tran t_enable when v(pfd_en)=$&half rise=1
meas tran t_ref    when v(ref)=$&half    rise=1 td=$&t_enable
meas tran t_fdiv   when v(fdiv)=$&half   rise=1
meas tran up_on    when v(up)=$&half     rise=1 td=$&t_enable
meas tran up_off   when v(up)=$&half     fall=1 td=$&up_on
meas tran dn_on    when v(dn)=$&half     rise=1 td=$&t_enable
meas tran dn_off   when v(dn)=$&half     fall=1 td=$&dn_on

* ---- pump turn-on ------------------------------------------------------------
* Time from cp_en at half supply until the held pump's current last enters
* 10% of its value at the end of the run. A current that never leaves that
* band, before or after cp_en, counts as no delay.
let t_cp_en = -1
let t_settle = -1
let i_on = i(von)
let i_final = i_on[length(i_on) - 1]
let off_band = abs(i_on - i_final) gt 0.1*abs(i_final)
meas tran t_cp_en when v(cp_en)=$&half rise=1
meas tran t_settle when off_band=0.5 fall=last
if t_settle < 0 and vecmax(off_band) = 0
  let t_settle = 0
end

* ---- up through standby ------------------------------------------------------
let up_high = v(up) gt half
let standby_up = -1
meas tran standby_up integ up_high from=0 to=$&t_enable

* ---- control step over two reference cycles ----------------------------------
let t_before = wake
let t_after = wake + 2.5*period
let vctl_before = -1
let vctl_after = -1
meas tran vctl_before find v(vctl) at=$&t_before
meas tran vctl_after  find v(vctl) at=$&t_after

* ---- figures -----------------------------------------------------------------
let ok = 1
if t_enable < 0 or t_ref < t_enable or t_fdiv < t_enable
  let ok = 0
end
if up_on < t_enable or up_off < up_on or dn_on < t_enable or dn_off < dn_on
  let ok = 0
end
if standby_up < 0 or vctl_before < 0 or vctl_after < 0
  let ok = 0
end
if i_final < 1u or t_cp_en < 0 or t_settle < 0
  let ok = 0
end
if ok = 1
  let first_up_ps = 1e12*(up_off - up_on)
  let first_dn_ps = 1e12*(dn_off - dn_on)
  let first_pulse_ps = first_up_ps
  if first_dn_ps > first_up_ps
    let first_pulse_ps = first_dn_ps
  end
  let first_offset_ps = 1e12*(t_fdiv - t_ref)
  let standby_up_ps = 1e12*standby_up
  let vctl_step_mv = 1e3*(vctl_after - vctl_before)
  print first_pulse_ps first_up_ps first_dn_ps first_offset_ps
  let cp_on_ns = 0
  if t_settle > t_cp_en
    let cp_on_ns = 1e9*(t_settle - t_cp_en)
  end
  print standby_up_ps vctl_step_mv cp_on_ns
else
  echo "error: an edge or level measure failed"
  quit 1
end
.endc
.end
