* ---------------------------------------------------------------------------
* pfd.spice: behavioural tristate detector, analog latches
* ---------------------------------------------------------------------------

* Each latch is a 10 fF node set by a 20 ps pulse on its input's rising edge
* and cleared 150 ps after both are set, which stands in for the reset delay.

.subckt pfd ref fdiv en up upb dn dnb vdd vss
.param half = {vdd / 2}

* edge pulses
Rref  ref  refd  3k
Cref  refd vss   10f
Rfdiv fdiv fdivd 3k
Cfdiv fdivd vss  10f

* reset after both set
Bboth both vss V = v(vdd, vss) * 0.25 * (1 + tanh((v(qu) - half) / 0.05)) * (1 + tanh((v(qd) - half) / 0.05))
Rboth both bothd 10k
Cboth bothd vss  15f
Bclr  clr  vss V = max(0.5 * (1 + tanh((v(bothd) - half) / 0.05)), 0.5 * (1 - tanh((v(en, vss) - half) / 0.05)))

* latches
Bqu vss qu I = 5m * 0.25 * (1 + tanh((v(ref) - half) / 0.05)) * (1 - tanh((v(refd) - half) / 0.05)) * (v(vdd, vss) - v(qu)) * (1 - v(clr))
+ - 5m * v(clr) * v(qu) + 1u * (v(vdd, vss) * 0.5 * (1 + tanh((v(qu) - half) / 0.05)) - v(qu))
Bqd vss qd I = 5m * 0.25 * (1 + tanh((v(fdiv) - half) / 0.05)) * (1 - tanh((v(fdivd) - half) / 0.05)) * (v(vdd, vss) - v(qd)) * (1 - v(clr))
+ - 5m * v(clr) * v(qd) + 1u * (v(vdd, vss) * 0.5 * (1 + tanh((v(qd) - half) / 0.05)) - v(qd))
Cqu qu vss 10f
Cqd qd vss 10f
Rqu qu vss 1g
Rqd qd vss 1g

* outputs
Bup  upi  vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(qu) - half) / 0.05))
Bupb upbi vss V = v(vdd, vss) * 0.5 * (1 - tanh((v(qu) - half) / 0.05))
Bdn  dni  vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(qd) - half) / 0.05))
Bdnb dnbi vss V = v(vdd, vss) * 0.5 * (1 - tanh((v(qd) - half) / 0.05))
Rup  upi  up  2k
Rupb upbi upb 2k
Rdn  dni  dn  2k
Rdnb dnbi dnb 2k
Cin1 ref  vss 2f
Cin2 fdiv vss 2f
.ends pfd
