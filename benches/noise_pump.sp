noise_pump: pump noise current at lock and the detector's reset pulse
.include header.spice
.include cells.spice
.include values.spice
* ---------------------------------------------------------------------------
* noise_pump.sp: pump output noise and reset pulse width at lock
* ---------------------------------------------------------------------------

.param period = 20n  lead = 4n  edge = 80p  width = 10n

* ---- supplies and controls -------------------------------------------------
vsupply  vdd    0  {vdd}
venable  en     0  {vdd}
vlow     low    0  0
vhigh    high   0  {vdd}
vi4      icp4   0  {c4*vdd}
vi3      icp3   0  {c3*vdd}
vi2      icp2   0  {c2*vdd}
vi1      icp1   0  {c1*vdd}
vi0      icp0   0  {c0*vdd}

* ---- clock drivers: 1 kohm source, two inverters ---------------------------
.subckt driver in out vdd vss
rsource in a 1k
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

* ref and fdiv arrive together, as in lock
vref     ref_source   0  pulse(0 {vdd} {lead} {edge} {edge} {width-edge} {period})
vfdiv    fdiv_source  0  pulse(0 {vdd} {lead} {edge} {edge} {width-edge} {period})
xdref    ref_source   ref   vdd 0 driver
xdfdiv   fdiv_source  fdiv  vdd 0 driver

* ---- detection chain at lock -----------------------------------------------
xbias1   en ibias_cp1 ibias_vco1 vdd 0 bias
xload1   ibias_vco1 ibias_vco1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xpfd     ref fdiv en up upb dn dnb vdd 0 pfd
xcp1     up upb dn dnb icp4 icp3 icp2 icp1 icp0 low ibias_cp1 en vctl1 vdd 0 cp
xlf      vctl1 low low low vdd 0 lf
.ic v(vctl1)={vctl}

* ---- pump for the noise runs -----------------------------------------------
* A second pump with its own bias has its switches held as the detector holds
* them during the reset pulse, and its output held at the lock voltage. Its
* noise current flows in the holding source, which the sense source reads as
* a voltage (1 V per A).
xbias2   en ibias_cp2 ibias_vco2 vdd 0 bias
xload2   ibias_vco2 ibias_vco2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
vsu      su   0  {vdd}
vsub     sub  0  0
vsd      sd   0  {vdd}
vsdb     sdb  0  0
xcp2     su sub sd sdb icp4 icp3 icp2 icp1 icp0 low ibias_cp2 en held vdd 0 cp
vhold    held 0  dc {vctl} ac 1
hsense   sense 0 vhold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 8

* ---- reset pulse width ------------------------------------------------------
let half = @vsupply[dc]/2
tran 10p 28n 0 10p
let up_on = -1
let up_off = -1
let dn_on = -1
let dn_off = -1
* second pair of edges, at 24 ns
meas tran up_on when v(up)=$&half rise=1 td=22n
meas tran up_off when v(up)=$&half fall=1 td=22n
meas tran dn_on when v(dn)=$&half rise=1 td=22n
meas tran dn_off when v(dn)=$&half fall=1 td=22n
if up_on le 0 or up_off le up_on or dn_on le 0 or dn_off le dn_on
  echo "error: no reset pulse on up and dn"
  quit 1
end
let up_width = up_off - up_on
let dn_width = dn_off - dn_on
echo "pump_pulse $&up_width $&dn_width"
set chain = $curplot
setplot const
destroy $chain
* KLU gives wrong noise figures, so the sparse solver is kept here.
option sparse

* ---- held pump: noise on and off --------------------------------------------
noise v(sense) vhold dec 1 10k 10meg 1
setplot previous
wrdata noise_pump_on.txt onoise_spectrum
let rail = 2*half
alter vsu dc = 0
alter vsub dc = $&rail
alter vsd dc = 0
alter vsdb dc = $&rail
noise v(sense) vhold dec 1 10k 10meg 1
setplot previous
wrdata noise_pump_off.txt onoise_spectrum
echo "noise_runs 2"
rusage accept
quit
.endc
.end
