* ---------------------------------------------------------------------------
* cp.spice: behavioural pump, Icp = Iu (12 + icp)
* ---------------------------------------------------------------------------

* Iu tracks VDD as the transistor pump's alpha VDD / Rref does.

.subckt cp up upb dn dnb icp[4] icp[3] icp[2] icp[1] icp[0] boost ibias en out vdd vss
.param half = {vdd / 2}
.param unit = 3.1u

Bcode code vss V = 16 * 0.5 * (1 + tanh((v(icp[4]) - half) / 0.05)) + 8 * 0.5 * (1 + tanh((v(icp[3]) - half) / 0.05))
+ + 4 * 0.5 * (1 + tanh((v(icp[2]) - half) / 0.05)) + 2 * 0.5 * (1 + tanh((v(icp[1]) - half) / 0.05))
+ + 0.5 * (1 + tanh((v(icp[0]) - half) / 0.05))
Bicp icp vss V = unit * v(vdd, vss) / 1.8 * (12 + v(code)) * (1 + 3 * 0.5 * (1 + tanh((v(boost) - half) / 0.05)))
+ * 0.5 * (1 + tanh((v(en) - half) / 0.05))

* Output current fades within 0.2 V of either rail.
Bout vss out I = v(icp) * (0.5 * (1 + tanh((v(up) - half) / 0.05)) * 0.5 * (1 + tanh((v(vdd, vss) - 0.2 - v(out)) / 0.05))
+ - 0.5 * (1 + tanh((v(dn) - half) / 0.05)) * 0.5 * (1 + tanh((v(out) - 0.2) / 0.05)))

Ribias ibias vss 60k
Cloads up  vss 5f
Cloadb upb vss 5f
Cloadd dn  vss 5f
Cloade dnb vss 5f
.ends cp
