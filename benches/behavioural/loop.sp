behavioural loop locking at N = 20
* ---------------------------------------------------------------------------
* loop.sp: pll_core on behavioural blocks, lock from a phase error
* ---------------------------------------------------------------------------

.param vdd = 1.8
.include bias.spice
.include pfd.spice
.include cp.spice
.include lf.spice
.include vco.spice
.include outbuf.spice
.include divider.spice
.include ../../spice/pll_core.spice

* ---- supply and controls --------------------------------------------------
Vdd   vdd   0 {vdd}
Vhi   hi    0 {vdd}
Vlo   lo    0 0
Vbias en_bias 0 {vdd}
Vcp   en_cp   0 {vdd}
Vvco  en_vco  0 PWL(0 0 0.2n 0 0.25n {vdd})
Vrst  rst_div 0 PWL(0 {vdd} 4.6n {vdd} 4.65n 0)
Vpfd  en_pfd  0 PWL(0 0 10n 0 10.05n {vdd})

* ---- reference ------------------------------------------------------------
* The divider leaves reset 2.6 ns after the first ref edge and its first
* edge comes on the Nth ck edge, so fdiv starts 1.2 to 2.6 ns late.
Vref  refsrc 0 PULSE(0 {vdd} 2n 80p 80p 9.92n 20n)
Rref  refsrc ref 50

* ---- loop: band 14, icp 12, P = 5, S = 0 ----------------------------------
xcore ref fdiv out lo hi hi hi lo  lo hi hi lo lo  lo  lo lo
+ lo hi lo hi lo lo  en_bias en_vco en_pfd en_cp rst_div vdd 0 pll_core
Cout  out 0 100f

.ic v(xcore.vctl)=0.897

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time ref fdiv out xcore.vctl vdd#branch
tran 5p 1u 0 20p
wrdata loop.txt v(ref) v(fdiv) v(xcore.vctl) v(out) i(vdd)
.endc
.end
