# ring_gain_spread: ring gain over the control window

The project's row holds the largest departure of the ring's gain at 0.3 and 0.7·VDD from its
mid-rail value, in the band nearest 1 GHz at mid-rail, at most 25%. Every figure is the ring bench
(`benches/vco.sp`) on the schematic, in percent.

| Attempt | Control path | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | vctl through a pass gate onto the tail gates (first cut) | about 90 (33 to 411 MHz/V over the window, band 20) | not run | not run |
| 2 | Native NMOS with 10 kΩ of res_high_po degeneration, mirrored into the tails | about 40 (band 16) | not run | not run |
| 3 | Native NMOS in square law with 0.26 kΩ, a floor from one ibias unit and a full-drive device | 24.9 | 22.6 | 26.9 |
| 4 | Attempt 3 with the converter scaled by eight for flicker noise, tail-gate switch doubled | 25.1 | 22.4 | 27.5 |
| 5 | Attempt 4 with the switches of band bits 2 and 4 at half width, for band 31's reach at ss_hot; gain from six runs at one step (period/100) | 25.1 (25.1) | 22.2 (22.2) | 27.5 (27.4) |
| 6 | Attempt 5 with a PMOS tail above each pull-up (pfet_01v8_lvt L 0.5 µm, 8 × 22.5 µm, gate on `cd`, 1.41 times the converter current) | 23.4 | not run | 26.4 |
| 7 | As 6, PMOS tails 8 × 45 µm | 27.3 | not run | not run |
| 8 | One PMOS tail (8 × 20 µm) for all three pull-ups with 1 pF of MIM on its node | 26.3 | not run | not run |
| 9 | As 6, full-drive floor device off and the ibias floor doubled | 22.8 | not run | not run |
| 10 | Tail master and tails at L 0.6 µm, converter at 16 copies, stages and bands doubled, floor from the full-drive device alone (`review_11.md`, attempt 3) | not run | not run | 34.7 |
| 11 | Tail master and tails at L 0.6 µm, converter at 16 copies, stages and bands doubled, ibias floor through an RC filter, tails at W 75 µm (`review_11.md`, attempt 4) | 22.0 | 19.2, bench stopped | 24.1 |

Analysis: near 1 GHz the L = 0.3 µm stages run close to their unstarved speed, so the frequency
grows only as the tail current to the power 0.4 to 0.6. A current linear in vctl therefore gives a
falling gain, and the native device's square law only partly offsets it. Stacked or narrower
native devices, more of the full-drive floor and degeneration from 0.13 to 10 kΩ each moved the
spread by a point at most or broke a range row. A wider tail-gate switch lowers the jitter and
raises the spread. The loop's bandwidth and margin rows are computed at the local gain at the
window ends that residual and drift allow, so the spread is judged there as well. Figures in
brackets are attempt 4 through the same deck. The earlier deck took the 0.3 and 0.7·VDD points
from the sweep at a step of period/50, which moved the spread by up to 0.8 point.

Attempts 6 to 11 were scratch copies of the sheet, each run with `make bench BENCH=vco` at the
corners that show a figure (`supply_pushing.md` and `review_11.md` hold their other figures). A PMOS
tail above each pull-up (attempt 6) gives 23.4% at tt with every ring row met there, a gain of 338
MHz/V and a pushing of 1024 MHz/V. At ff_cold it gives 26.4% with the other rows met. It slows band
31 at mid-rail by 9.6% at tt, while the committed sheet keeps only 5.6% over 1.067 GHz at ss_hot, so
its ss_hot run was not made. Attempt 9 gives 22.8% at tt and misses `ring_gain` (404 MHz/V). The
longer tail master and tails of the noise attempts raise the spread at ff_cold to 31.8 to 34.7%
while the floor is unfiltered or comes from the full-drive device alone. Attempt 11, with the ibias
floor filtered, meets 25% at tt (22.0%) and ff_cold (24.1%) with every ring row met there, and draws
5.66 mW at tt against 2.92 mW. At ss_hot the bench stopped on its pushing check (the run at 1.685 V
moved 0.171% between its windows, against 0.1%), so that corner has no figures. Read from its run
table with the formulas of `model/ring_figures.py`, the spread there is 19.2%, but the gain is 228.6
MHz/V against the 250 MHz/V of `ring_gain` and the largest band step 6.32% against the 6% of
`search_step`. The best figure over the three corners is therefore still 26.9% at ff_cold (attempt
3), against 27.5% for the committed sheet.
