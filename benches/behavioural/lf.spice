* ---------------------------------------------------------------------------
* lf.spice: behavioural filter, ideal R, C1, C2 and preset
* ---------------------------------------------------------------------------

.subckt lf vctl preset[1] preset[0] boost vdd vss
.param half = {vdd / 2}

R1 vctl mid   7.5k
R2 mid  zero  7.5k
C1 zero vss   24p
C2 vctl vss   0.8p

* boost shorts one half
Bboost mid zero I = 1m * 0.5 * (1 + tanh((v(boost) - half) / 0.05)) * v(mid, zero)

* preset taps at 0.45, 0.50 and 0.55 VDD
Btap tap vss V = v(vdd, vss) * (0.40 + 0.05 * (2 * 0.5 * (1 + tanh((v(preset[1]) - half) / 0.05))
+ + 0.5 * (1 + tanh((v(preset[0]) - half) / 0.05))))
Bset vctl tap I = 1m * v(vctl, tap) * (1 - 0.5 * (1 - tanh((v(preset[1]) - half) / 0.05)) * 0.5 * (1 - tanh((v(preset[0]) - half) / 0.05)))
.ends lf
