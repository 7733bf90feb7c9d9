* ---------------------------------------------------------------------------
* bias.spice: behavioural bias, two 10 uA sources
* ---------------------------------------------------------------------------

.subckt bias en ibias_cp ibias_vco vdd vss
Bcp  vdd ibias_cp  I = 10u * 0.5 * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.05))
Bvco vdd ibias_vco I = 10u * 0.5 * (1 + tanh((v(en, vss) - v(vdd, vss) / 2) / 0.05))
.ends bias
