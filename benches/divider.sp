divider: exact count, first-edge latency and highest clock for N = 18, 20, 22
* ---------------------------------------------------------------------------
* divider.sp: count, latency and top clock of the divider
* ---------------------------------------------------------------------------

.include $ROOT/spice/divider.spice

.param per=1n
.param p3=0 p2=1 p1=0 p0=1 s1=0 s0=0

* rst falls about a quarter period after a ck edge, four cycles into the run
.param trel={4.3*per}

* ---- supplies and static codes ---------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vp3   p3   0 {p3*vdd}
vp2   p2   0 {p2*vdd}
vp1   p1   0 {p1*vdd}
vp0   p0   0 {p0*vdd}
vs1   s1   0 {s1*vdd}
vs0   s0   0 {s0*vdd}
vrst  rst  0 pulse({vdd} 0 {trel} 100p 100p 1 2)

* ---- clock through a source impedance --------------------------------------
vck   src  0 pulse(0 {vdd} 0 {0.15*per} {0.15*per} {0.35*per} {per})
rck   src  ca 100
xb1   ca   cb  vdd vss bench_inv
xb2   cb   ck  vdd vss bench_inv

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

* ---- divider and a PFD-like input load -------------------------------------
xdiv  ck p3 p2 p1 p0 s1 s0 rst fdiv vdd vss divider
xlp   fdivn fdiv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xlpb  fdivn vdd  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xln   fdivn fdiv nl  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xlnb  nl    vdd  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

.control
set num_threads=1
save ck fdiv vdd

* ---- count and latency at 1 GHz --------------------------------------------

* The latency counts ck rising edges from the first one after rst falls up to
* the one that raises fdiv. A failed measure here stops the run, because each
* name is used again.
let offset = 0
foreach n 18 20 22
  if $n = 18
    alterparam p3=0
    alterparam p2=1
    alterparam p1=0
    alterparam p0=0
    alterparam s1=1
    alterparam s0=0
  end
  if $n = 20
    alterparam p3=0
    alterparam p2=1
    alterparam p1=0
    alterparam p0=1
    alterparam s1=0
    alterparam s0=0
  end
  if $n = 22
    alterparam p3=0
    alterparam p2=1
    alterparam p1=0
    alterparam p0=1
    alterparam s1=1
    alterparam s0=0
  end
  alterparam per=1n
  reset
  let stop = (3*$n + 7.3)*1e-9
  tran 20p $&stop
  let vh = 0.5*v(vdd)[0]
  meas tran tfirst when v(fdiv)=$&vh rise=1
  meas tran tsecond when v(fdiv)=$&vh rise=2
  meas tran tthird when v(fdiv)=$&vh rise=3
  meas tran tedge when v(ck)=$&vh rise=1 td=4.3n
  meas tran held max v(fdiv) from=1n to=4.3n
  let first = (tsecond - tfirst)/1e-9
  let second = (tthird - tsecond)/1e-9
  let ratio = first
  if abs(second - $n) gt abs(first - $n)
    let ratio = second
  end
  let latency = floor((tfirst - tedge)/1e-9) + 1
  if held gt vh
    echo "fdiv rose while rst was high"
    let latency = 0
  end
  set ratio$n = "$&ratio"
  set latency$n = "$&latency"
  if abs(latency - $n) gt offset
    let offset = abs(latency - $n)
  end
  set offset = "$&offset"
  destroy all
  let offset = $offset
end

* ---- highest clock with every count exact ----------------------------------

* Steps of 0.4 GHz up to the first miss, then 0.1 GHz from the last pass, to
* 3.2 GHz at most. The search names (found1, found2) may fail above the top
* clock. Each is preset to zero, and a zero reads as a wrong count.
let fmax = 0
if abs($ratio18 - 18) lt 0.25 and abs($ratio20 - 20) lt 0.25 and abs($ratio22 - 22) lt 0.25
  let fmax = 1.0
end
let stride = 0.4
let ceiling = 3.25
while fmax gt 0 and fmax + 0.15 lt ceiling
  let ghz = fmax + stride
  if ghz gt 3.2
    let ghz = 3.2
  end
  let good = 1
  foreach n 18 20 22
    if good gt 0
      if $n = 18
        alterparam p3=0
        alterparam p2=1
        alterparam p1=0
        alterparam p0=0
        alterparam s1=1
        alterparam s0=0
      end
      if $n = 20
        alterparam p3=0
        alterparam p2=1
        alterparam p1=0
        alterparam p0=1
        alterparam s1=0
        alterparam s0=0
      end
      if $n = 22
        alterparam p3=0
        alterparam p2=1
        alterparam p1=0
        alterparam p0=1
        alterparam s1=1
        alterparam s0=0
      end
      let period = 1e-9/ghz
      alterparam per=$&period
      reset
      let dt = period/50
      let stop = (2*$n + 7.3)*period
      tran $&dt $&stop
      let vh = 0.5*v(vdd)[0]
      let found1 = 0
      let found2 = 0
      meas tran found1 when v(fdiv)=$&vh rise=1
      meas tran found2 when v(fdiv)=$&vh rise=2
      let miss = abs((found2 - found1)/period - $n)
      if found1 le 0 or found2 le found1 or miss gt 0.25
        let good = 0
      end
      set carry = "$&good $&ghz $&fmax $&stride $&ceiling"
      destroy all
      compose carry values $carry
      let good = carry[0]
      let ghz = carry[1]
      let fmax = carry[2]
      let stride = carry[3]
      let ceiling = carry[4]
    end
  end
  if good gt 0
    let fmax = ghz
  else
    let ceiling = ghz
    let stride = 0.1
  end
end

* ---- figures ----------------------------------------------------------------
echo "n18 = $ratio18"
echo "n20 = $ratio20"
echo "n22 = $ratio22"
echo "latency_cycles = $latency20"
echo "latency_offset_cycles = $offset"
let fmax_ghz = fmax
print fmax_ghz
.endc
.end
