* ---------------------------------------------------------------------------
* outbuf.spice: behavioural buffer into its load
* ---------------------------------------------------------------------------

.subckt outbuf ck out vdd vss
.param half = {vdd / 2}
Bdrive drive vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(ck) - half) / 0.05))
Rout   drive out 200
Cin    ck vss 5f
.ends outbuf
