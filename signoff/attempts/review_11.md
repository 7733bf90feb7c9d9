# review_11: ring phase noise at 1 MHz

The case holds the free-running ring's L(1 MHz) at tt at −92 dBc/Hz or better, the design aim behind
the 7.7 ps jitter budget of the architecture. Every figure is the noise budget
(`model/noise_budget.py`), an estimate from the schematic, run on the band whose mid-rail frequency
is nearest 1 GHz. The runs of this session called the budget's command line on a scratch copy of the
ring sheet, at tt, with vctl at 0.92 V (0.96 V for attempt 4), the tt filter values and pump code
10, so their jitter column is a comparison between attempts and not the model bench's figure. Levels
are in dBc/Hz.

| Attempt | Change | L(1 MHz) | White part | Jitter (ps) | Run |
|---|---|---|---|---|---|
| 0 | Three tails fed from one master, W 4 / L 0.3 µm, at a ratio of 11.25 | −77.6 | not recorded | 19.7 | recorded in `doc/failures.rst`, section 8 |
| 1 | Converter at eight times the current with eight copies of each device, mirror ratio 1.41 (sheet as committed) | −84.7 (−84.77) | −90.4 (−90.49) | 9.30 (8.83) | model bench in the sign-off run; brackets: noise budget, band 22, this session |
| 2 | Attempt 1 with the tail master and the three tails at L = 0.6 µm and twice the width (W 8 and 90 µm) | −86.91 | −90.67 | 7.44 | noise budget, band 20 |
| 3 | Attempt 2 with the converter at 16 copies (four degeneration resistors), the stages, band switches and MIM units doubled, and the floor taken from the full-drive device alone (M5 off, M21 at 32 copies) | −93.17 | −96.75 | 4.57 | noise budget, band 18 |
| 4 | Attempt 3 with the ibias floor restored through an RC filter (res_high_po_0p35, L 100 µm, and a 30 × 30 µm MIM to vss on the gate of M5), M21 at 16 copies and the tails at W 75 µm | −90.20 | −94.53 | 5.42 | noise budget, band 22 |

Attempt 3 meets the aim at tt, but in the ring bench at ff_cold (scratch copy, `make bench BENCH=vco
CORNER=ff_cold`) band 0 settles at 0.977 GHz at mid-rail against the 0.927 GHz of `search_low`, the
gain is 197 MHz/V with a 34.7% spread, and the ring takes 10.2 mW. The full-drive floor alone grows
too strong at −40 °C and 1.89 V. Attempt 2 in the ring bench at ff_cold kept the range, band and
gain rows (band 0 at 0.895 GHz, 301 MHz/V) but raised the gain spread from 27.5 to 31.8%. Attempt 4
in the ring bench met every ring row at tt and ff_cold, with gain spreads of 22.0 and 24.1%, and the
ring drew 5.66 mW at tt against 2.92 mW. At ss_hot the bench stopped on its pushing check (one
pushing run moved 0.171% between its windows, against 0.1%). Read from that run's table, the gain
there is 228.6 MHz/V and the largest band step 6.32%, which miss `ring_gain` and `search_step`.

Analysis: at tt the committed ring's L(1 MHz) is set by the bias path, not by the stages. The tail
master is half of it, the bias cell reaches the tails through the 8:1 floor mirror (about a quarter
with that mirror), and the tail-gate switch and the tails carry most of the rest. Each of these
sources drives all three tails in phase, so none of them averages out over the stages. A longer
master and tails cut the flicker part by 4.4 dB at the master, but the white part stays at −90.7
dBc/Hz, above the aim on its own. Only more current in the whole ring and converter, with the bias
cell's noise kept out of the floor, lowers the white part as well, and that moves the bands and the
gain at the corners. Attempt 4 keeps the floor's temperature split and filters the bias cell out of
it, which leaves the tail master (41%) and the tail-gate switch (22%) on top at −90.2 dBc/Hz.
Cutting either further is likely to cost gain spread, because a wider switch stiffens the tail gates
(`doc/failures.rst`, section 8) and the longer master of attempt 2 already raised the ff_cold spread
to 31.8%. The best figure is −93.2 dBc/Hz at tt (attempt 3), which breaks `search_low`, `ring_gain`
and `ring_gain_spread` at ff_cold. Attempt 4 reaches −90.2 dBc/Hz and keeps every ring row at tt and
ff_cold, but not the gain and band step at ss_hot.
