* ---------------------------------------------------------------------------
* divider.spice: behavioural divide by 4P + S
* ---------------------------------------------------------------------------

* A master and slave count register, in volts a count. The slave takes the
* master's value on each ck rising edge, and fdiv is high from count N/2 to
* N - 1. Reset holds the count at -N/2, so the first fdiv edge comes N ck
* edges after rst falls, as in the transistor divider.
*
* fdiv's rising edge is gated from ck itself rather than from the count, so
* its timing is as fine as the ring's and not set by the time step.

.subckt divider ck p[3] p[2] p[1] p[0] s[1] s[0] rst fdiv vdd vss
.param half = {vdd / 2}

Bmod modulus vss V = 4 * (8 * 0.5 * (1 + tanh((v(p[3]) - half) / 0.05)) + 4 * 0.5 * (1 + tanh((v(p[2]) - half) / 0.05))
+ + 2 * 0.5 * (1 + tanh((v(p[1]) - half) / 0.05)) + 0.5 * (1 + tanh((v(p[0]) - half) / 0.05)))
+ + 2 * 0.5 * (1 + tanh((v(s[1]) - half) / 0.05)) + 0.5 * (1 + tanh((v(s[0]) - half) / 0.05))

Blow  low  vss V = 0.5 * (1 - tanh((v(ck) - 0.4 * vdd) / 0.03))
Bhigh high vss V = 0.5 * (1 + tanh((v(ck) - 0.6 * vdd) / 0.03))
Breset reset vss V = 0.5 * (1 + tanh((v(rst) - half) / 0.05))
Bnext next vss V = v(slave) > v(modulus) - 1.5 ? 0 : v(slave) + 1

* master tracks while ck is low, slave while ck is high, never both
Bmaster vss master I = 5m * ((1 - v(reset)) * v(low) * (v(next) - v(master)) + v(reset) * (1 - v(modulus) / 2 - v(master)))
Bslave  vss slave  I = 5m * ((1 - v(reset)) * v(high) * (v(master) - v(slave)) + v(reset) * (-v(modulus) / 2 - v(slave)))
Cmaster master vss 10f
Cslave  slave  vss 10f
Rmaster master vss 1g
Rslave  slave  vss 1g

Bsel  sel  vss V = exp(-pow((v(master) - v(modulus) / 2) / 0.3, 2)) * 0.5 * (1 + tanh((v(ck) - half) / 0.05))
Bstay stay vss V = 0.5 * (1 + tanh((v(slave) - v(modulus) / 2 + 0.5) / 0.1))
Bout  outi vss V = v(vdd, vss) * (1 - v(reset)) * (v(stay) + (1 - v(stay)) * v(sel))
Rout outi fdiv 2k
Cin  ck vss 3f
.ends divider
