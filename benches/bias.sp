bias start-up from a supply ramp
* ---------------------------------------------------------------------------
* bias.sp: bias cell start-up from a supply ramp
* ---------------------------------------------------------------------------

.param tramp=1u
.param tstart=100n
.csparam tramp={tramp}
.csparam supply_v={vdd}

* ---- supply and enable ----------------------------------------------------
vdd vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vss vss 0 0
* en follows the supply, so the start-up path runs during the ramp
ren vdd en 1k

xbias en cp vco vdd vss bias

* ---- user diodes ----------------------------------------------------------
* each output drives an NMOS diode like the pump's and the ring's inputs
vcp cp cpd 0
xdcp cpd cpd vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vvco vco vcod 0
xdvco vcod vcod vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let tstop = 3u + 2*tramp
tran 0.1n $&tstop 0 0.5n

* ---- final currents -------------------------------------------------------
let icp = i(vcp)*1e6
let ivco = i(vvco)*1e6
let tend = tstop - 100n
let icp_final = -1
let ivco_final = -1
let isupply = 1
meas tran icp_final avg icp from=$&tend to=$&tstop
meas tran ivco_final avg ivco from=$&tend to=$&tstop

* ---- start-up time --------------------------------------------------------
* A failed meas keeps an old value, so each one is preset to a sentinel.
let t90 = -1
let tcp = -1
let tvco = -1
meas tran t90 when v(vdd)=$&supply_v*0.9 rise=1
let errcp = abs(icp - icp_final) - 0.02*abs(icp_final)
let errvco = abs(ivco - ivco_final) - 0.02*abs(ivco_final)
meas tran tcp when errcp=0 cross=last
meas tran tvco when errvco=0 cross=last

let supply = i(vdd)
let tpow = tend
meas tran isupply avg supply from=$&tpow to=$&tstop

* Outputs already within 2% when the supply passes 90% count as zero.
if t90 > 0 & tcp > 0 & tvco > 0 & icp_final > 1 & ivco_final > 1 & isupply < 0
  let start_ns = max((max(tcp, tvco) - t90)*1e9, 0)
  let ibias_cp_ua = icp_final
  let ibias_vco_ua = ivco_final
  let power_uw = -isupply*supply_v*1e6
  echo "ibias_cp_ua = $&ibias_cp_ua"
  echo "ibias_vco_ua = $&ibias_vco_ua"
  echo "start_ns = $&start_ns"
  echo "power_uw = $&power_uw"
else
  echo "bias: start-up not measured"
end
.endc
.end
