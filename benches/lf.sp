lf: preset settling, released leakage, boost switch resistance and charge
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
* R2 from mid to top and the whole R from top to vctl, with boost low and
* high.
vforce  fvctl 0 {0.5*vdd}
vboost  fboost 0 0
xforce  fvctl vss vss fboost vdd vss lf
itest   0 xforce.top 0

* ---- released filter as boost falls, pump idle -------------------------------
* Three copies start at 0.3, 0.5 and 0.7 VDD with the preset released, and
* boost falls through a bench driver at 200 ns.
.subckt driver in out vdd vss rsource=1k
rsource in a {rsource}
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

vedge   edge_source 0 pwl(0 {vdd} 200n {vdd} 200.08n 0)
xdedge  edge_source eboost vdd vss driver
xedge3  evctl3 vss vss eboost vdd vss lf
xedge5  evctl5 vss vss eboost vdd vss lf
xedge7  evctl7 vss vss eboost vdd vss lf
.ic v(evctl3)={0.3*vdd} v(xedge3.top)={0.3*vdd}
.ic v(evctl5)={0.5*vdd} v(xedge5.top)={0.5*vdd}
.ic v(evctl7)={0.7*vdd} v(xedge7.top)={0.7*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12
let vd = @vdd[dc]
save all @c.xedge3.xc1.c1[i] @c.xedge3.xc2.c1[i] @c.xedge3.c3[i]
+ @c.xedge5.xc1.c1[i] @c.xedge5.xc2.c1[i] @c.xedge5.c3[i]
+ @c.xedge7.xc1.c1[i] @c.xedge7.xc2.c1[i] @c.xedge7.c3[i]

* ---- static points: leakage, then R2 and R with boost low and high ---------
echo "fraction leak half shorted whole boosted" > lf_static.txt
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
  let whole = v(xforce.top) - v(fvctl)
  set half = "$&half"
  set whole = "$&whole"
  alter vboost dc = $&vd
  op
  let shorted = v(xforce.top) - v(xforce.mid)
  let boosted = v(xforce.top) - v(fvctl)
  echo "$fraction $leak $half $&shorted $whole $&boosted" >> lf_static.txt
end

* ---- preset transient --------------------------------------------------------
alter itest dc = 0
alter vboost dc = 0
tran 2n 12u 0 10n
wrdata lf_settle.txt v(vctl) v(p1) v(p0) v(vdd)

* ---- charge into C1 and C2 (with the route) as boost falls -------------------
* The run keeps 10 ns before the edge to 190 ns after it, when vctl and top
* have long met again. The swings are vctl's largest rise and fall.
option reltol=1e-4
tran 10p 390n 190n 100p
echo "fraction c1 c2 rise fall" > lf_boost.txt
let level = v(evctl3)
let last = length(level) - 1
let c1 = integ(@c.xedge3.xc1.c1[i])[last]
let c2 = integ(@c.xedge3.xc2.c1[i])[last] + integ(@c.xedge3.c3[i])[last]
let rise = vecmax(level) - level[0]
let fall = level[0] - vecmin(level)
echo "0.3 $&c1 $&c2 $&rise $&fall" >> lf_boost.txt
let level = v(evctl5)
let last = length(level) - 1
let c1 = integ(@c.xedge5.xc1.c1[i])[last]
let c2 = integ(@c.xedge5.xc2.c1[i])[last] + integ(@c.xedge5.c3[i])[last]
let rise = vecmax(level) - level[0]
let fall = level[0] - vecmin(level)
echo "0.5 $&c1 $&c2 $&rise $&fall" >> lf_boost.txt
let level = v(evctl7)
let last = length(level) - 1
let c1 = integ(@c.xedge7.xc1.c1[i])[last]
let c2 = integ(@c.xedge7.xc2.c1[i])[last] + integ(@c.xedge7.c3[i])[last]
let rise = vecmax(level) - level[0]
let fall = level[0] - vecmin(level)
echo "0.7 $&c1 $&c2 $&rise $&fall" >> lf_boost.txt
.endc
.end
