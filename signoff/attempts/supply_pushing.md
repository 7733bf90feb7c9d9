# supply_pushing: the ring's supply pushing

The case holds the ring's supply pushing, read by the ring bench (`benches/vco.sp`) in the band
nearest 1 GHz with vctl held at 0.5·VDD of the corner and every supply and logic level moved 25 mV
either side. The design review asks for the PMOS side to be starved from the same current as the
NMOS side, or for a ring supply regulated from the control voltage. The aim taken here is a pushing
no larger than the ring's control gain (about 340 MHz/V at tt) while the range, overlap, gain and
band rows still hold. Every attempt was a scratch copy of the ring sheet, run with `make bench
BENCH=vco CORNER=tt` on the schematic. Figures are in MHz/V unless marked.

| Attempt | Change | Pushing | Gain at 0.5·VDD | Spread (%) | Band 31 at 0.5·VDD (GHz) | Run |
|---|---|---|---|---|---|---|
| 0 | Sheet as committed, NMOS side starved, pull-ups on vdd | 876 (850 ss_hot, 919 ff_cold) | 339 | 25.1 | 1.384 | ring bench, tt, this session and the sign-off run (`doc/failures.rst`, section 5) |
| 1 | A PMOS tail above each pull-up, pfet_01v8_lvt L 0.5 µm, 8 × 22.5 µm, gate on `cd`, so 1.41 times the converter current as on the NMOS side | 1024 | 338 | 23.4 | 1.251 | ring bench, tt |
| 2 | As 1, PMOS tails 8 × 45 µm (2.8 times the converter current) | 963 | 342 | 27.3 | 1.337 | ring bench, tt |
| 3 | One PMOS tail feeding all three pull-ups, 8 × 20 µm (1.25 times), with 1 pF of MIM on the shared node, so the ring runs from a current-fed supply | 897 | 380 | 26.3 | 1.142 | ring bench, tt |
| 4 | As 1, with the full-drive floor device (M21, gate on vdd) off and the ibias floor (M5) doubled | 833 | 404 | 22.8 | 1.184 | ring bench, tt |

Every attempt at tt kept the range and overlap rows (0.35 to 0.46 GHz at the bottom, 1.27 to 1.46
GHz at the top, overlap 17.7% or more) and the band step at 4.9% or less. Attempts 1, 3 and 4 slow
band 31 at mid-rail by 9.6 to 17.5% at tt. The committed sheet reaches 1.127 GHz at ss_hot, so the
same loss would leave band 31 below the 1.067 GHz that the band search needs there. Attempt 1 at
ff_cold (same command) pushed 999 MHz/V against the committed 919, with a 26.4% gain spread and
every other ring row met. Attempts 2 to 4 were not run at ss_hot or ff_cold, and attempt 1 not at
ss_hot.

Analysis: near 1 GHz the L = 0.3 µm stages run close to their unstarved speed, so the edge rate is
set by the switches' gate drive, which is the supply itself. A tail on the PMOS side, matched to the
NMOS tail or stronger, is too strong to fix the pull-ups' current, so it passes the supply through
to them with a series resistance that slows the ring (its operating point over the cycle was not
checked). The pushing rises rather than falls (attempts 1 and 2). Feeding the ring from one current
source with a reservoir capacitor starves it harder and costs 17.5% of the top band, yet the pushing
only returns to the committed figure (attempt 3), partly because the converter's own current moves
with the supply as well. The full-drive floor device, whose gate is vdd, carries about 190 MHz/V of
it (attempt 4 against attempt 1), and taking it out breaks the ring gain row and the floor's
temperature balance (`doc/failures.rst`, section 8). A pushing near the control gain needs a ring
that is starved hard enough for the tail current alone to set the frequency, on a supply regulated
from a reference, with the bands re-centred for the lost speed at ss_hot. That is a new ring, not a
change to this one. The best figure is 833 MHz/V at tt (attempt 4), which misses the ring gain row
(404 MHz/V), and the best that keeps every ring row at tt is the committed 876 MHz/V.
