pump current after en_cp rises from standby
* ---------------------------------------------------------------------------
* table_pump_on.sp: up current into vctl after en_cp rises
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include values.spice

* ---- supplies and controls -------------------------------------------------
vsupply vdd     0  {vdd}
vhigh   high    0  {vdd}
vss     vss     0  0
vi4     icp4    0  {vdd*i4}
vi3     icp3    0  {vdd*i3}
vi2     icp2    0  {vdd*i2}
vi1     icp1    0  {vdd*i1}
vi0     icp0    0  {vdd*i0}
vout    out     0  {vctl}

* ---- en_cp through a bench driver --------------------------------------------
.subckt driver in out vdd vss
rsource in a 1k
xp1 b   a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 b   a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
xn2 out b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends

.param enable = 5n
ven     en_source 0 pwl(0 0 {enable} 0 {enable + 80p} {vdd})
xdrive  en_source en_cp vdd vss driver

* ---- pump with up held on, bias running as in standby ------------------------
xbias   high ibias_cp ibias_vco vdd vss                                        bias
xcp     high vss vss high icp4 icp3 icp2 icp1 icp0 vss ibias_cp en_cp out vdd vss  cp
xvcob   ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

* A tight tolerance pays for a long step here. The delay agrees within 0.1 ps
* with a 10 ps, reltol 1e-5 run at tt, in less than half the iterations.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en_cp vout#branch
tran 5p 250n 0 50p
wrdata pump_on.txt v(en_cp) i(vout)
rusage all
quit
.endc
.end
