lf: preset settling, released leakage and boost switch resistance
* ---------------------------------------------------------------------------
* lf.sp: preset settling, leakage and boost switch
* ---------------------------------------------------------------------------

* ---- supplies ----------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vhi   hi   0 {vdd}

* ---- filter in standby, from 0.3 VDD through every preset code ---------------
* Biases run, the pump's switches and the ring are off, as the logic holds
* them in standby. Codes 10, 01, 11 and 10 follow each other every 3 us, the
* order of a calibration.
vp1   p1   0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd})
vp0   p0   0 pwl(0 0 3u 0 3.0001u {vdd} 9u {vdd} 9.0001u 0)
xbias hi ibias_cp ibias_vco vdd vss bias
xcp   vss vdd vss vdd vss vss vss vss vss vss ibias_cp vss vctl vdd vss cp
xlf   vctl p1 p0 vss vdd vss lf
xvco  vctl vss vss vss vss vss vss ibias_vco ck vdd vss vco
.ic v(vctl)={0.3*vdd} v(xlf.top)={0.3*vdd}

* ---- filter alone with vctl forced, for leakage and switch resistance --------
* A test current into the filter's inner node top (through C1's plate) gives
* R/2 from mid to top, alone and with the boost switch across it.
vforce  fvctl 0 {0.5*vdd}
vboost  fboost 0 0
xforce  fvctl vss vss fboost vdd vss lf
itest   0 xforce.top 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12
let vd = @vdd[dc]

* ---- static points: leakage, then R/2 alone and with the switch -------------
echo "fraction leak half shorted" > lf_static.txt
foreach fraction 0.3 0.5 0.7
  let level = $fraction*vd
  alter vforce dc = $&level
  alter itest dc = 0
  alter vboost dc = 0
  op
  let leak = -i(vforce)
  set leak = "$&leak"
  alter itest dc = 1u
  op
  let half = v(xforce.top) - v(xforce.mid)
  set half = "$&half"
  alter vboost dc = $&vd
  op
  let shorted = v(xforce.top) - v(xforce.mid)
  echo "$fraction $leak $half $&shorted" >> lf_static.txt
end

* ---- preset transient --------------------------------------------------------
alter itest dc = 0
alter vboost dc = 0
tran 2n 12u 0 10n
wrdata lf_settle.txt v(vctl) v(p1) v(p0) v(vdd)
.endc
.end
