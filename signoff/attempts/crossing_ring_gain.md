# crossing_ring_gain: ring gain at the crossings

The case holds the ring gain rows at the crossings of `make crossings`: the local gain at 0.45 to
0.55·VDD of the band nearest 1 GHz at mid-rail within 250 to 400 MHz/V (`ring_gain`), and its
largest departure at 0.3 and 0.7·VDD at most 25% (`ring_gain_spread`). The crossing run missed the
gain at ss_cold (483 MHz/V), ff_hot (202) and ss_rc_low (217), and the spread at ff_hot (30.3%) and
ff_rc_high (26.9%). Every attempt was a scratch copy of the ring sheet, run as `make crossings` runs
the ring bench (`benches/crossings.py --only <crossing> --benches vco`), on the schematic.

The ring bench now stops at ss_cold on the committed sheet as well as on the attempts, because its
supply pushing runs move 1.4 to 1.6% between their two windows there (`doc/failures.rst`, section
5). The figures of those runs were read from the bench's own run table with the formulas of
`model/ring_figures.py`, without the pushing. Gains are in MHz/V.

| Attempt | Change | ss_cold gain | ss_cold spread (%) | ff_hot gain | ff_hot spread (%) | Run |
|---|---|---|---|---|---|---|
| 0 | Ring sheet as committed | 482.7 | 24.47 | 202.1 | 30.33 | `make crossings` (`doc/datasheet.rst`, section 9); rerun at both crossings this session with the same figures |
| 1 | Converter degeneration four times larger (R1 and R2 at L 4 µm) | 466.3 | 23.30 | not run | not run | ring bench at ss_cold |
| 2 | Floor from the full-drive device alone (M5 off, M21 at 16 copies) | 353.1 | 28.09 | 229.2 | 29.96 | ring bench at ss_cold and ff_hot |
| 3 | Attempt 2 with the native input device at W 0.5 µm (from 0.45) for more gain | not run | not run | 223.9 | 33.17 | ring bench at ff_hot |

Attempt 1 also left band 31 at 1.066 GHz at mid-rail at ss_cold, just under the 1.067 GHz of
`search_high`. Every other range, overlap, step and band row held in these runs. The ss_rc_low and
ff_rc_high crossings were not run, because no attempt held both ends.

Analysis: the gain of the band nearest 1 GHz follows temperature much more than process. Cold raises
the native device's mobility, so more of the current follows vctl, while at 125 °C the lower
mobility and the beta multiplier's rising floor leave the ring nearer its unstarved speed, where f
grows only as I^0.4 to I^0.6. The committed ring spans 202 to 483 MHz/V over the crossings, a ratio
of 2.4 against the 1.6 that the row allows. A floor from the full-drive device alone, which falls
with temperature, narrows the ratio to 1.54 (353 and 229 MHz/V), but it sits below 250 MHz/V at
ff_hot, and its spread is 28 to 30%. More input width to lift it lowered the gain at ff_hot instead,
because the added current pushes the ring further towards its unstarved speed. More degeneration
trims the cold gain by only 3.5%. A gain that holds over the crossings needs a ring that stays
starved at ff_hot, which costs the reach of band 31 at ss_hot. The best figures are 353 MHz/V at
ss_cold and 229 MHz/V at ff_hot (attempt 2), and the best spread at ff_hot is the committed 30.3%.
