* ---------------------------------------------------------------------------
* pll_core.spice: analog loop from detector to output buffer
* ---------------------------------------------------------------------------

.subckt pll_core ref fdiv out band[4] band[3] band[2] band[1] band[0]
+ icp[4] icp[3] icp[2] icp[1] icp[0] boost preset[1] preset[0]
+ p[3] p[2] p[1] p[0] s[1] s[0] en_bias en_vco en_pfd en_cp rst_div vdd vss

* ---- bias ----------------------------------------------------------------
xbias  en_bias ibias_cp ibias_vco vdd vss bias

* ---- detector, pump and filter -------------------------------------------
xpfd   ref fdiv en_pfd up upb dn dnb vdd vss pfd
xcp    up upb dn dnb icp[4] icp[3] icp[2] icp[1] icp[0] boost ibias_cp en_cp vctl vdd vss cp
xlf    vctl preset[1] preset[0] boost vdd vss lf

* ---- oscillator and output -----------------------------------------------
xvco   vctl band[4] band[3] band[2] band[1] band[0] en_vco ibias_vco ck vdd vss vco
xbuf   ck out vdd vss outbuf

* ---- feedback divider ----------------------------------------------------
xdiv   ck p[3] p[2] p[1] p[0] s[1] s[0] rst_div fdiv vdd vss divider

.ends pll_core
