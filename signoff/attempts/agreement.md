# agreement: model against the transistor wake run

The row holds the worst cycle-by-cycle difference of the detector phase error between the loop
model and the whole transistor loop, in percent of the start error, at most 20%. Every run below
is the loop bench (`model/characterise.py loop`) on the schematic netlists unless it says otherwise.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | Model with measured ring, pump, filter, detector and divider tables | 20.8 | 34.8 | 17.7 | loop bench, ring before its converter was scaled |
| 2 | Ring table scaled to the ring's settled frequency in the wake run, and the pump's boost-off charge added, both measured by hand from block runs | 6.9 | 10.1 | not run | scratch rerun of the model against the saved transistor runs of attempt 1 |
| 3 | The loop bench measures the settled frequency and the boost-off charge itself (`table_wake.sp`, `table_boost_off.sp`) | 30.3 | 23.0 | 29.2 | loop bench on the committed sheets |

Analysis: in attempt 1 the model corrected the first boosted cycles faster than the transistors,
because the ring table, read in the ring's first cycles, runs 0.5 to 1.5% fast against the settled
ring, and it had no boost-off kick. Attempt 2 removed both. Attempt 3 measures the settled ratio at
the wake band and the mid-rail tap, 0.998 at tt, where the hand measurement of attempt 2 gave
0.993, and the worst cycle moved back to the first boosted cycles. A charge deficit of the pump on
long boosted pulses (0.56 to 0.79 of the table charge while vctl swings, seen in a replay of the
transistor run) is not modelled in any attempt.

On the current ring sheet, with the switches of band bits 2 and 4 at half width, the method of
attempt 3 gives 31.5% at tt, 27.5% at ss_hot and 21.5% at ff_cold (loop bench, schematic). A study
of the tt run before that change found the worst cycle third: in its first boosted cycle the model
corrected 419 ps of a 1310 ps start against 210 ps on transistors, with the model's vctl at 1.66 V
during the pulse, past the ring table's end at 1.26 V, where the table is held flat and the model's
ring follows vctl at once. The ring's response to such spikes and the pump current with vctl past
the table are not modelled.
