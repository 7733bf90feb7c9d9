ring start after en_vco from standby
* ---------------------------------------------------------------------------
* table_wake.sp: ring frequency after en_vco rises from standby
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and standby controls -----------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vb4     band4   0  {vdd*b4}
vb3     band3   0  {vdd*b3}
vb2     band2   0  {vdd*b2}
vb1     band1   0  {vdd*b1}
vb0     band0   0  {vdd*b0}

* ---- en_vco through a bench driver -------------------------------------------
.subckt driver in out vdd vss
rsource in a 1k
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

.param wake = 5n
ven     en_source 0 pwl(0 0 {wake} 0 {wake + 80p} {vdd})
xdrive  en_source en_vco vdd vss driver

* ---- standby: pump off, preset at mid-rail, prescaler in reset -------------
xbias   high ibias_cp ibias_vco vdd vss                                     bias
xcp     vss vdd vss vdd high vss vss vss vss vss ibias_cp vss vctl vdd vss  cp
xlf     vctl high vss vss vdd vss                                           lf
xvco    vctl band4 band3 band2 band1 band0 en_vco ibias_vco ck vdd vss      vco
xbuf    ck out vdd vss                                                      outbuf
cload   out vss 100f
xpre    ck vss high pck vdd vss                                             presc45

* counters' clock input on pck
xpckp   pckb pck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckn   pckb pck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
cpck    pckb vss 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck en_vco vctl
tran 20p 105n 0 20p
wrdata wake.txt v(ck) v(en_vco) v(vctl)
rusage all
quit
.endc
.end
