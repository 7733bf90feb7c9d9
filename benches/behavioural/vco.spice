* ---------------------------------------------------------------------------
* vco.spice: behavioural three-stage RC ring
* ---------------------------------------------------------------------------

* Each stage is a sharp inverter charging 10 fF through a conductance that
* scales with the target frequency, so the ring runs near fset and stops
* with en low. fset is 1.0 GHz at band 14 and 0.9 V, 3.4% a band step.

.subckt vco vctl band[4] band[3] band[2] band[1] band[0] en ibias ck vdd vss
.param half  = {vdd / 2}
.param kvco  = 300e6
.param ratio = 2.93

Bcode code vss V = 16 * 0.5 * (1 + tanh((v(band[4]) - half) / 0.05)) + 8 * 0.5 * (1 + tanh((v(band[3]) - half) / 0.05))
+ + 4 * 0.5 * (1 + tanh((v(band[2]) - half) / 0.05)) + 2 * 0.5 * (1 + tanh((v(band[1]) - half) / 0.05))
+ + 0.5 * (1 + tanh((v(band[0]) - half) / 0.05))
Bfset fset vss V = max(0.2, 1.0 * pow(1.034, v(code) - 14) + kvco * 1e-9 * (v(vctl) - 0.9))
Bgain gain vss V = 10f * ratio * 1e9 * v(fset) * 0.5 * (1 + tanh((v(en) - half) / 0.05))

* ring
Ba vss a I = v(gain) * (v(vdd, vss) * 0.5 * (1 - tanh((v(c) - half) / 0.05)) - v(a))
Bb vss b I = v(gain) * (v(vdd, vss) * 0.5 * (1 - tanh((v(a) - half) / 0.05)) - v(b))
Bc vss c I = v(gain) * (v(vdd, vss) * 0.5 * (1 - tanh((v(b) - half) / 0.05)) - v(c))
* start-up kick
Ikick vss a PULSE(0 20u 0 10p 10p 50p 1)

Ca a vss 10f
Cb b vss 10f
Cc c vss 10f
Ra a vss 1g
Rb b vss 1g
Rc c vss 1g

* output
Bck  cki vss V = v(vdd, vss) * 0.5 * (1 + tanh((v(c) - half) / 0.05))
Rck  cki ck  200
Rbias ibias vss 60k
.ends vco
