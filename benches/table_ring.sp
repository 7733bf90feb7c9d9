ring frequency table over band and control voltage
* ---------------------------------------------------------------------------
* table_ring.sp: ring frequency against band and vctl
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and controls -------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vctl    vctl    0  {0.5*vdd}
vmc     mc      0  0
vrst    rst     0  0
vb4     band4   0  0
vb3     band3   0  0
vb2     band2   0  0
vb1     band1   0  0
vb0     band0   0  0

* ---- ring with its buffer, prescaler and bias ------------------------------
xbias   high ibias_cp ibias vdd vss                               bias
xvco    vctl band4 band3 band2 band1 band0 high ibias ck vdd vss  vco
xbuf    ck out vdd vss                                            outbuf
cload   out vss 100f
xpre    ck mc rst pck vdd vss                                     presc45

* pump's bias diode and the counters' clock input
xcpd    ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xpckp   pckb pck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckn   pckb pck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
cpck    pckb vss 5f

* Every run starts from the operating point at its own vctl, with the first
* stage held at ground, so the ring's bias is settled before the first edge.
.csparam g0 = {g0}  g1 = {g1}  g2 = {g2}  g3 = {g3}  g4 = {g4}
.csparam g5 = {g5}  g6 = {g6}  g7 = {g7}  g8 = {g8}
.csparam target_a = {target_a}  target_b = {target_b}  target_c = {target_c}
.csparam row_band = {row_band}
.ic v(xvco.n1)=0

.control
set num_threads=1

* ---- grid and targets -------------------------------------------------------
* The grid holds the three preset taps at points 3, 4 and 5, so the band
* search and the gain calibration read the table at a grid point.
let vd      = @vsupply[dc]
let half    = vd/2
* The frequency is counted from rising edge 3 to 7. Against runs at half the
* step it is within 0.18% in every band at mid-rail at tt, as it is when
* counted to edge 9.
let skip    = 3
let last    = 7
let grid    = vector(9)
let grid[0] = g0
let grid[1] = g1
let grid[2] = g2
let grid[3] = g3
let grid[4] = g4
let grid[5] = g5
let grid[6] = g6
let grid[7] = g7
let grid[8] = g8
let targets = vector(3)
let targets[0] = target_a
let targets[1] = target_b
let targets[2] = target_c
let table   = vector(288)*0
let reach   = vector(32)*0
let bad     = 0

* ---- all bands at the mid-rail tap, then the window for bands in reach -----
* A band is in reach when it is the nearest below or above a target at the
* mid-rail tap. Frequency rises with band and vctl, so the previous run's
* period bounds the next one. A run that finds too few edges is repeated at
* twice and then four times the length, which the first point of a row run
* past the window needs.
* With row_band -2 only the mid-rail tap runs. With row_band 0 to 31 only
* that band's window runs, from the mid-rail column that an earlier run left
* in ring_mid.raw. The column is read from the binary rawfile, because a
* printed or .param value loses the last bits of the frequency that sets the
* window's step, and then its runs would differ from a run of every band.
if row_band ge 0
  load ring_mid.raw
  set mids = $curplot
  setplot const
  let column = {$mids}.table
  destroy $mids
  let table[9*row_band + 4] = column[9*row_band + 4]
  let reach[row_band] = 1
end
let pass = 0
while pass lt 2
  let band = 0
  let period = 3n
  while band lt 32
    let point = 0
    if pass eq 0
      let point = 4
    end
    if pass eq 1 and reach[band] gt 0
      let period = 1.6/table[9*band + 4]
    end
    while point lt 9
      let go = 0
      if pass eq 0 and point eq 4 and row_band lt 0
        let go = 1
      end
      if pass eq 1 and reach[band] gt 0 and point ne 4
        let go = 1
      end
      if go gt 0
        let k = 0
        foreach source vb0 vb1 vb2 vb3 vb4
          let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
          alter $source dc = bit*vd
          let k = k + 1
        end
        let level = grid[point]
        alter vctl dc = level
        let tries = 0
        let f = -1
        while tries lt 3
          let tstop = (last + 2)*period*2^tries
          let tmax  = period/50
          tran $&tmax $&tstop 0 $&tmax
          set run = $curplot
          let t1 = -1
          let t2 = -1
          let fr = -1
          meas tran t1 when v(ck)=$&half rise=$&skip
          meas tran t2 when v(ck)=$&half rise=$&last
          if t1 gt 0 and t2 gt t1
            let fr = (last - skip)/(t2 - t1)
          end
          setplot const
          let f = {$run}.fr
          destroy $run
          if f gt 0
            let tries = 3
          else
            let tries = tries + 1
          end
        end
        if f le 0
          echo "error: no oscillation in band $&band at $&level V"
          let bad = bad + 1
        else
          let period = 1/f
          let table[9*band + point] = f
        end
      end
      if pass eq 0
        let point = 9
      else
        let point = point + 1
      end
    end
    let band = band + 1
  end

  * bands nearest each target at mid-rail, below and above, and one more
  * either side, because the settled-frequency scaling applied later can move
  * a band across the target
  if pass eq 0 and row_band eq -1
    let t = 0
    while t lt 3
      let below = -1
      let above = -1
      let band = 0
      while band lt 32
        let f = table[9*band + 4]
        if f le targets[t]
          let below = band
        end
        if f ge targets[t] and above lt 0
          let above = band
        end
        let band = band + 1
      end
      if below ge 0
        let reach[below] = 1
        if below gt 0
          let reach[below - 1] = 1
        end
      end
      if above ge 0
        let reach[above] = 1
        if above lt 31
          let reach[above + 1] = 1
        end
      end
      let t = t + 1
    end
  end
  let pass = pass + 1
end

* ---- table --------------------------------------------------------------------
set numdgt = 9
let band = 0
while band lt 32
  let row = table[9*band,9*band + 8]
  echo ring $&band $&row
  let band = band + 1
end
echo ring_vctl $&grid
echo ring_failures $&bad
if row_band lt 0
  set filetype = binary
  write ring_mid.raw table
end
rusage all
quit
.endc
.end
