vco ring bench
* ---------------------------------------------------------------------------
* vco.sp: ring frequency over bands, control window and supply
* ---------------------------------------------------------------------------

* ---- supplies and controls -------------------------------------------------
vring   vring   0  {vdd}
vbuf    vbuf    0  {vdd}
vaux    vaux    0  {vdd}
vss     vss     0  0
vctl    vctl    0  {0.5*vdd}
ven     en      0  {vdd}
vmc     mc      0  0
vrst    rst     0  0
vb4     band4   0  0
vb3     band3   0  0
vb2     band2   0  0
vb1     band1   0  0
vb0     band0   0  0

* ---- ring, its loads and its bias -------------------------------------------
xbias   en ibias_cp ibias vaux vss                           bias
xvco    vctl band4 band3 band2 band1 band0 en ibias ck vring vss  vco
xbuf    ck out vbuf vss                                      outbuf
cload   out vss 100f
xpre    ck mc rst pck vaux vss                               presc45

* pump's bias diode and the counters' clock input
xcpd    ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xpckp   pckb pck vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckn   pckb pck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
cpck    pckb vss 5f

* The ring is released from a rail state so that every run starts at once.
.ic v(xvco.n1)=0

.control
set num_threads=1

* ---- settings -------------------------------------------------------------
let vd      = @vring[dc]
let half    = vd/2
let skip    = 3
let last    = 9
let fracs   = vector(3)*0.2 + 0.3
let fmid    = vector(32)*0
let pring   = vector(32)*0
let pbuf    = vector(32)*0
let kband   = -1
let bad     = 0
let period  = 3n
let ring_mw = -1
let buf_mw  = -1
let codes   = vector(102)*0
let vfrac   = vector(102)*0
let f_ghz   = vector(102)*0
let kskip   = 10
let klast   = 40
let settle  = 400
let window  = 100
let sf_ghz  = vector(2)*0
let sprev   = vector(2)*0
compose kfracs values 0.3 0.35 0.45 0.55 0.65 0.7
compose sband  values 0 31

* ---- 96 runs over bands and window, then six on the Kvco band --------------
* The Kvco runs share one time step and read later cycles, because the gain is
* a difference of frequencies 0.05 VDD apart and a step of period/50 moved the
* spread by up to 0.8 of a point.
let job = 0
while job lt 102
  if job lt 96
    let fi   = floor(job/32)
    let band = job - 32*fi
    let frac = fracs[fi]
    let rise1 = skip
    let rise2 = last
    let steps = 50
    if band eq 0
      let period = 3n
    end
    let step_period = period
    let run_period  = period
  else
    if job eq 96
      let err = abs(fmid - 1)
      let kband = 0
      let b = 1
      while b lt 32
        if err[b] lt err[kband]
          let kband = b
        end
        let b = b + 1
      end
      let kperiod = 1n/fmid[kband]
    end
    let band = kband
    let frac = kfracs[job - 96]
    let rise1 = kskip
    let rise2 = klast
    let steps = 100
    let step_period = kperiod

    * The run length comes from the sweep's frequency of this band at this
    * control voltage, on the chord between its sweep points, plus 6%. That
    * leaves 7% after the last rise at ss and -40 C, where the ring slows as
    * it runs, and about 10% at the other corners.
    let fk = f_ghz[32 + kband]
    if frac lt 0.5
      let fk = f_ghz[kband] + (fk - f_ghz[kband])*(frac - 0.3)/0.2
    end
    if frac gt 0.5
      let fk = fk + (f_ghz[64 + kband] - fk)*(frac - 0.5)/0.2
    end
    let run_period = 1.06n/fk
  end

  alter vctl dc = frac*vd
  let k = 0
  foreach source vb0 vb1 vb2 vb3 vb4
    let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
    alter $source dc = bit*vd
    let k = k + 1
  end

  * Bands rise in frequency, so the last period bounds this run. A run that
  * finds too few edges is repeated once at twice the length.
  let tries = 0
  let f = -1
  while tries lt 2
    let tstop = (rise2 + 1)*run_period*(1 + tries)
    let tmax  = step_period/steps
    tran $&tmax $&tstop 0 $&tmax
    set run = $curplot
    let t1 = -1
    let t2 = -1
    let fr = -1
    let pr = -1
    let pb = -1
    meas tran t1 when v(ck)=$&half rise=$&rise1
    meas tran t2 when v(ck)=$&half rise=$&rise2
    if t1 gt 0 and t2 gt t1
      let fr = (rise2 - rise1)/(t2 - t1)
      let ir = -1
      let ib = -1
      meas tran ir avg i(vring) from=$&t1 to=$&t2
      meas tran ib avg i(vbuf) from=$&t1 to=$&t2
      let pr = -ir*vd*1e3
      let pb = -ib*vd*1e3
    end
    setplot const
    let f  = {$run}.fr
    let pr = {$run}.pr
    let pb = {$run}.pb
    destroy $run
    if f gt 0
      let tries = 2
    else
      let tries = tries + 1
    end
  end

  if f le 0
    echo "error: no oscillation in band $&band at $&frac VDD"
    let bad = bad + 1
  else
    let period = 1/f
  end
  let fg = f/1e9
  let codes[job] = band
  let vfrac[job] = frac
  let f_ghz[job] = fg
  if job lt 96
    if fi eq 1
      let fmid[band]  = fg
      let pring[band] = pr
      let pbuf[band]  = pb
    end
  end
  let job = job + 1
end

* ---- bands 0 and 31 at mid-rail, settled ------------------------------------
* The plates behind open band switches drift for hundreds of cycles after the
* start, so these two runs last settle cycles and are read over the last two
* windows.
let job = 0
while job lt 2
  let band = sband[job]
  alter vctl dc = half
  let k = 0
  foreach source vb0 vb1 vb2 vb3 vb4
    let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
    alter $source dc = bit*vd
    let k = k + 1
  end
  let period = 3n
  if fmid[band] gt 0
    let period = 1/(fmid[band]*1e9)
  end
  let first  = settle - 2*window
  let middle = settle - window

  * The run is 10% longer than the first cycles' period asks for, because the
  * ring can settle slower than it starts (ss, -40 C) and a short first try
  * leaves a failed measure in the log.
  let tries = 0
  let f = -1
  while tries lt 2
    let tstop = 1.1*(settle + 2)*period*(1 + tries)
    let tmax  = period/50
    tran $&tmax $&tstop 0 $&tmax
    set run = $curplot
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let fr = -1
    let fp = -1
    meas tran t1 when v(ck)=$&half rise=$&first
    meas tran t2 when v(ck)=$&half rise=$&middle
    meas tran t3 when v(ck)=$&half rise=$&settle
    if t1 gt 0 and t2 gt t1 and t3 gt t2
      let fp = window/(t2 - t1)
      let fr = window/(t3 - t2)
    end
    setplot const
    let f  = {$run}.fr
    let fp = {$run}.fp
    destroy $run
    if f gt 0
      let tries = 2
    else
      let tries = tries + 1
    end
  end

  if f le 0
    echo "error: band $&band at mid-rail did not run $&settle cycles"
    let bad = bad + 1
  end
  let sf_ghz[job] = f/1e9
  let sprev[job]  = fp/1e9
  let job = job + 1
end

* ---- supply pushing of the Kvco band ----------------------------------------
* vctl stays at mid-rail of the corner's supply while every supply and logic
* level of the bench moves by pstep either side. The difference of the two
* frequencies is settled within 0.1% from the tenth rise, although each one
* still creeps by about 0.03% over 400 cycles, so short runs read over rises
* 10 to 25 and 25 to 40 serve.
let pstep  = 0.025
let pmid   = 25
let psup   = vector(2)*0
let pf_ghz = vector(2)*0
let pprev  = vector(2)*0
let job = 0
while job lt 2
  let sup   = vd + (2*job - 1)*pstep
  let phalf = sup/2
  alter vring dc = sup
  alter vbuf  dc = sup
  alter vaux  dc = sup
  alter ven   dc = sup
  alter vctl  dc = half
  let k = 0
  foreach source vb0 vb1 vb2 vb3 vb4
    let bit = floor(kband/2^k) - 2*floor(kband/2^(k+1))
    alter $source dc = bit*sup
    let k = k + 1
  end

  let tries = 0
  let f = -1
  while tries lt 2
    let tstop = 1.1*(klast + 1)*kperiod*(1 + tries)
    let tmax  = kperiod/50
    tran $&tmax $&tstop 0 $&tmax
    set run = $curplot
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let fr = -1
    let fp = -1
    meas tran t1 when v(ck)=$&phalf rise=$&kskip
    meas tran t2 when v(ck)=$&phalf rise=$&pmid
    meas tran t3 when v(ck)=$&phalf rise=$&klast
    if t1 gt 0 and t2 gt t1 and t3 gt t2
      let fp = (pmid - kskip)/(t2 - t1)
      let fr = (klast - pmid)/(t3 - t2)
    end
    setplot const
    let f  = {$run}.fr
    let fp = {$run}.fp
    destroy $run
    if f gt 0
      let tries = 2
    else
      let tries = tries + 1
    end
  end

  if f le 0
    echo "error: band $&kband at $&sup V supply did not run $&klast cycles"
    let bad = bad + 1
  end
  let psup[job]   = sup
  let pf_ghz[job] = f/1e9
  let pprev[job]  = fp/1e9
  let job = job + 1
end

* ---- run table --------------------------------------------------------------
* The table is written by wrdata at numdgt digits because echo keeps only six,
* which would move the last digit of the figures in ring_figures.py.
set numdgt = 15
set wr_singlescale
set wr_vecnames
let band = codes
setscale band
wrdata vco_table.txt vfrac f_ghz
let band = sband
let f_ghz = sf_ghz
let f_before_ghz = sprev
setscale band
wrdata vco_settled.txt f_ghz f_before_ghz
let supply = psup
let f_ghz = pf_ghz
let f_before_ghz = pprev
setscale supply
wrdata vco_pushing.txt f_ghz f_before_ghz
echo "vdd" > vco_supply.txt
echo "$&vd" >> vco_supply.txt

* ---- figures ----------------------------------------------------------------
* A failed run prints no figure, so every row of this bench reads as missing.
if bad gt 0
  echo "error: $&bad runs gave no frequency"
  quit 1
end

let ring_mw = pring[kband]
let buf_mw  = pbuf[kband]
echo "kvco_band = $&kband"
echo "ring_mw = $&ring_mw"
echo "outbuf_mw = $&buf_mw"
.endc
.end
