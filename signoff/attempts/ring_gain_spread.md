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

Analysis: near 1 GHz the L = 0.3 µm stages run close to their unstarved speed, so the frequency
grows only as the tail current to the power 0.4 to 0.6. A current linear in vctl therefore gives a
falling gain, and the native device's square law only partly offsets it. Stacked or narrower
native devices, more of the full-drive floor and degeneration from 0.13 to 10 kΩ each moved the
spread by a point at most or broke a range row. A wider tail-gate switch lowers the jitter and
raises the spread. The loop's bandwidth and margin rows are computed at the local gain at the
window ends that residual and drift allow, so the spread is judged there as well. Figures in
brackets are attempt 4 through the same deck. The earlier deck took the 0.3 and 0.7·VDD points
from the sweep at a step of period/50, which moved the spread by up to 0.8 point.
