# crossing_jitter: jitter at the slow and cold crossing

The case holds the model's random jitter estimate, 10 kHz to 25 MHz at N = 20, at 12 ps or less at
the crossings of `make crossings`. It misses only at ss_cold (ss, 1.71 V, −40 °C, passives high),
where the ring sets almost all of it. The first row is the model bench of `make crossings`. The
others are the noise budget (`model/noise_budget.py`) on a scratch copy of the ring sheet, an
estimate from the schematic, with the crossing's header written by `benches/crossings.py`. These
runs take the band nearest 1 GHz at mid-rail with vctl at 0.84 to 0.90 V for about 1 GHz, the filter
of the ss_hot parameter file (R 18.07 kΩ, C1 27.4 pF, C2 0.38 pF), a ring gain of 483 MHz/V and a
pump current of 37.3 µA (code 0), which hold Icp·Kvco at the ss_hot calibration. The budget's supply
pushing runs do not settle at this crossing (one moved 1.6% between its windows), so these runs
called the budget's own steps from a short script without them, and the supply term takes the 840
MHz/V of the ss_hot lock point. Levels are in dBc/Hz and jitter in ps.

| Attempt | Change | Band | Ring L(1 MHz) | White part | Ring share | Jitter | Run |
|---|---|---|---|---|---|---|---|
| 0 | Sheets before the detector's output stages (crossing run) | not recorded | −80.6 | −83.5 | not recorded | 14.9 | model bench at ss_cold, `make crossings`, `doc/datasheet.rst` section 9 |
| 0, rerun | Ring sheet as committed | 29 | −80.89 | −83.52 | 14.81 | 15.03 | noise budget at ss_cold, this session |
| 1 | Tail master and tails at L = 0.6 µm, twice the width | 28 | −84.40 | −87.11 | 9.82 | 10.15 | noise budget at ss_cold |
| 2 | Attempt 1 with the converter at 16 copies, the stages, switches and MIM units doubled, floor from the full-drive device alone (`review_11.md`, attempt 3) | 26 | −89.92 | −92.40 | 5.18 | 5.79 | noise budget at ss_cold |
| 3 | Attempt 2 with the ibias floor restored through an RC filter, M21 at 16 copies and the tails at W 75 µm (`review_11.md`, attempt 4) | 29 | −87.45 | −89.82 | 7.01 | 7.46 | noise budget at ss_cold |

The second row reproduces the crossing run within 0.3 dB and 0.13 ps, so the loop values above stand
in for the crossing's calibration.

The ring of attempt 3 met every ring row at tt and ff_cold in the ring bench, but at ss_hot its gain
is 228.6 MHz/V and its largest band step 6.32%, and the bench stopped on its pushing check there
(`review_11.md`). The ring of attempt 2 breaks `search_low`, `ring_gain` and `ring_gain_spread` at
ff_cold. These rings were not run at the crossings in the ring bench.

Analysis: at ss_cold the committed ring's L(1 MHz) is about 4 dB worse than at tt, and the loop,
held at its calibrated crossover, suppresses the ring's noise only below about 2.5 MHz, so the ring
sets 14.8 of the 15.0 ps. The bias path that drives the three tails in phase is the source
(`review_11.md`), and every attempt that quiets it brings the estimate under 12 ps here: 10.15 ps
with the longer tail master and tails alone, 7.46 ps with the bias cell filtered out of the floor as
well. The row is out of reach this session only because the ring sheet is not changed, and the
longer master alone raises the gain spread at ff_cold to 31.8%. The best figure is 5.79 ps (attempt
2), whose ring breaks three rows at ff_cold, and 7.46 ps (attempt 3), whose ring misses two rows at
ss_hot.
