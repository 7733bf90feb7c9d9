noise_ring: stage noise currents at one bias point of the cycle
.include header.spice
.include cells.spice
.include values.spice
* ---------------------------------------------------------------------------
* noise_ring.sp: stage noise currents at one bias point
* ---------------------------------------------------------------------------

* ---- supplies and controls -------------------------------------------------
vring   vring   0  {vdd}
vaux    vaux    0  {vdd}
vss     vss     0  0
vctl    vctl    0  dc {vctl} ac 1
ven     en      0  {vdd}
vmc     mc      0  0
vrst    rst     0  0
vb4     band4   0  {b4*vdd}
vb3     band3   0  {b3*vdd}
vb2     band2   0  {b2*vdd}
vb1     band1   0  {b1*vdd}
vb0     band0   0  {b0*vdd}

* ---- ring, its loads and its bias ------------------------------------------
xbias   en ibias_cp ibias vaux vss                                   bias
xvco    vctl band4 band3 band2 band1 band0 en ibias ck vring vss
+       stage1 stage2 stage3                                          vco_probe
xbuf    ck out vaux vss                                              outbuf
cload   out vss 100f
xpre    ck mc rst pck vaux vss                                       presc45

xcpd    ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xpckp   pckb pck vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckn   pckb pck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
cpck    pckb vss 5f

* ---- stage outputs held at the cycle's voltages ----------------------------
* Each stage output is held where the free-running ring has it at this point
* of the cycle. The noise current of every device into a stage output then
* flows in that output's holding source, which the sense source reads as a
* voltage (1 V per A).
vhold1  stage1  0  {hold1}
vhold2  stage2  0  {hold2}
vhold3  stage3  0  {hold3}
hsense1 sense1  0  vhold1  1
hsense2 sense2  0  vhold2  1
hsense3 sense3  0  vhold3  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 8
* KLU gives wrong noise figures, so the sparse solver is kept here.
option sparse

* ---- capacitance of each stage output --------------------------------------
alter vhold1 ac = 1
ac lin 1 100meg 100meg
let farad = -imag(i(vhold1))/(2*pi*100e6)
echo stage_farad 1 $&farad
alter vhold1 ac = 0
alter vhold2 ac = 1
ac lin 1 100meg 100meg
let farad = -imag(i(vhold2))/(2*pi*100e6)
echo stage_farad 2 $&farad
alter vhold2 ac = 0
alter vhold3 ac = 1
ac lin 1 100meg 100meg
let farad = -imag(i(vhold3))/(2*pi*100e6)
echo stage_farad 3 $&farad
alter vhold3 ac = 0

* ---- noise current into each stage output ----------------------------------
* The spectra sit one plot before the integrated noise that each run leaves current.
noise v(sense1) vctl dec 1 10k 10meg 1
setplot previous
wrdata noise_stage1.txt all
noise v(sense2) vctl dec 1 10k 10meg 1
setplot previous
wrdata noise_stage2.txt all
noise v(sense3) vctl dec 1 10k 10meg 1
setplot previous
wrdata noise_stage3.txt all
echo "noise_runs 3"
quit
.endc
.end
