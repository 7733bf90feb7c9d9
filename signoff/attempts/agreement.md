# agreement: model against the transistor wake run

The row holds the worst cycle-by-cycle difference of the detector phase error between the loop
model and the whole transistor loop, in percent of the start error, at most 20%. Every run below
is the loop bench (`model/characterise.py loop`) on the schematic netlists unless it says otherwise.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | Model with measured ring, pump, filter, detector and divider tables | 20.8 | 34.8 | 17.7 | loop bench, ring before its converter was scaled |
| 2 | Ring table scaled to the ring's settled frequency in the wake run, and the pump's boost-off charge added, both measured by hand from block runs | 6.9 | 10.1 | not run | scratch rerun of the model against the saved transistor runs of attempt 1 |
| 3 | The loop bench measures the settled frequency and the boost-off charge itself (`table_wake.sp`, `table_boost_off.sp`) | 30.3 | 23.0 | 29.2 | loop bench on the committed sheets |
| 4 | The model's pump loads vctl with its measured capacitance while it drives (`table_pump_cap.sp`), and the wake band's ring row runs from 0.05 to 0.95·VDD; each corner wakes the model's worst relock case | 19.8 | 24.1 | 12.9 | loop bench, one `signoff sim` run a corner, schematic |
| 5 | Attempt 4 on the mended sheets: clean boost exit (replica sink on `en`, balanced filter switch), R/2.75 in boost, 36-cycle boost, matched detector drivers; ff_cold wakes N = 18 in band 3, its worst model case now | 26.9 | 30.7 | 11.8 | sign-off run of `.ci/run` on a clean clone, schematic |
| 6 | Attempt 5 with the detector and pump drawn and extracted, the steering switches widened, and the model's parameters measured on those netlists | 28.8 | 31.2 | 14.3 | sign-off run of `.ci/run` on a clean clone, extracted detector and pump |
| 7 | Attempt 6 with `pll_ctrl` sequencing the transistor wake in `d_cosim`: the release falls on edge k = 2, and the start error comes from a step of the reference edges from k = 3 on, which the model run takes as well | 42.2 | 33.9 | 30.9 | loop bench, one `signoff sim` run a corner, extracted detector and pump |
| 8 | Attempt 7 with the detection chain's charge at zero offset in the model, boosted and not, and each corner's wake chosen by lock point: N = 18 in band 17 (0.59·VDD, fdiv leading) at tt, band 27 (0.43·VDD, fdiv leading) at ss_hot and band 1 (0.55·VDD, ref leading) at ff_cold | 27.3 | 34.6 | 42.8 | loop bench, one `signoff sim` run a corner, extracted detector and pump (`signoff/attempts/relock.md`) |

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

Two block runs at tt (plain ngspice with the sign-off's `.spiceinit`, schematic netlists) place the
deficit in the pump. The ring in band 16 at 0.9 V, with vctl stepped up by 0.15 V for 1.25 ns,
gained 66 ps of phase against 76 ps for a ring that follows vctl at once, so the ring's own lag
takes about 14%. The detector, pump (code 8, boost high) and the ring's input, driven with fdiv
1.25 ns behind ref, delivered 300.7 fC a cycle into vctl held at 0.9 V (240 uA, as the pump table
gives) and 164 fC a cycle into the filter with boost, where vctl peaks at 1.37 V. While it drives,
the pump therefore loads vctl with about 0.29 pF of its own, about C2 again, which the model's
filter does not have. The up branch was tried once as an extra C2 (attempt 1's study); the down
branch is not measured. The model now takes the pump current to zero at the rails past the table's
grid, which clears the rail assertion at ff_cold and gives 31.5% at tt, 27.1% at ss_hot and 20.7%
at ff_cold (loop bench in the sign-off run of `.ci/run`, schematic).

Attempt 4 changes the case as well as the model. Each corner now wakes the model bench's worst
relock case: N = 22 in band 26 (+3.36% residual once the ring settles) at tt, N = 18 in band 27
(+3.63%, `fdiv` leading) at ss_hot and N = 22 in band 14 (+1.92%) at ff_cold.
On the ss_hot case the model of attempt 3 gives 51.3%, because it corrected the early
boosted cycles up to 840 ps ahead of the transistors (at the ninth), with its vctl at 0.10 V against
0.31 V in the first pulse. The pump's capacitance and the wide ring row bring that to 24.1%. The
worst cycle is still an early boosted one (the eighth, model −1047 ps against −1442 ps on
transistors). The transistors hold the start error between −1620 and −1662 ps for five cycles,
while the model starts to correct at the third. From the boost-off kick on, the two runs agree
within 60 ps, and both relock 1060 ns after standby exit. At tt and ff_cold the method meets the
row, with 19.8% and 12.9%. At ff_cold the transistors hold −43 ps of static error while boosted
where the model settles to 0, so the boost-off kick takes the transistors to −130 ps and the
model only to −91 ps, and the transistors relock at 980 ns against the model's 520 ns from the
same start. The boosted static error is not modelled.

Attempt 5 keeps the method of attempt 4 on the mended sheets. The boost-off kick is gone and every
wake relocks by 600 ns from standby exit on transistors (540, 600 and 520 ns at tt, ss_hot and
ff_cold), with the model within 40 ns of each. The worst cycle is still early in boost. At ss_hot
the transistors' error grows from −1644 to −2000 ps over five cycles before it turns, where the
model's turns at −1810 ps after three, and the two are 504 ps apart at the tenth cycle (270 ns).
In those cycles the boosted down pulses take vctl to 0.30 to 0.33 V at the reference edge on
transistors, far below the window, where the ring's response to the spikes is not modelled beyond
its static row. Before the detector's drivers were matched, the same method gave 22.3, 27.2 and
15.6% (loop bench, `signoff sim`, ff_cold at N = 22).

Attempt 7 changes how the wake run starts, not the model. The controls now come from `pll_ctrl`
itself, so the divider is released on the reference edge k = 2 instead of at a time chosen from
the probe, and the reference edges from k = 3 on are moved instead (by −1.412 ns at tt,
+1.381 ns at ss_hot and −1.507 ns at ff_cold), which gives the planned start error of 1.2 ns with
either sign. The model and the transistors start within 6.5 ps of each other at every corner. The
worst cycle is again early in boost. In the first boosted cycle the transistors take 674 ps off
the start error at tt and 135 ps at ff_cold, where the model takes 960 and 410 ps, and at ff_cold
the two are 371 ps apart at the third cycle. At tt the transistors' error falls to −1809 ps at
the ninth cycle (229 ns), counting the start as the first, where the model's turns at −1508 ps at
the seventh, and the two are 506 ps apart at the tenth. At ss_hot the transistors turn at
−1763 ps at the sixth cycle and the model at −1655 ps at the fourth, 407 ps apart at the
eleventh. The model and its parameters are those of attempt 6 and only the start of the run
differs (the release time and the moved reference), so the change at every corner comes from the
case. Which part of the start moves the boosted cycles was not run, and the boosted dynamics that
attempts 5 and 6 point to are still not modelled. The transistors and the model relock 559 and
519 ns after standby exit at tt, 601 and 581 ns at ss_hot, and 519 and 439 ns at ff_cold.

In absolute terms the worst difference of attempt 7 is 506, 407 and 371 ps at tt, ss_hot and
ff_cold, against 439, 512 and 260 ps in attempt 6 (28.8% of 1523 ps, 31.2% of 1641 ps and 14.3%
of 1818 ps). The start error is now exactly the 1.2 ns aimed at, where the release candidates of
attempt 6 gave the smallest error of 1.2 ns or more, 1.5 to 1.8 ns, so a third to a half of the
rise in the row's percentage comes from the smaller start error it is divided by. The start error
is not raised to lower the percentage.

Attempt 8 moves the model at every corner and the case at tt and ff_cold, so the two cannot be
told apart by it. At ss_hot the case is that of attempt 7, and the chain's charge at zero offset
moves the row from 33.9 to 34.6%. The wakes towards 0.55 to 0.61·VDD overshoot further on
transistors than in the model, and one such wake at ss_hot (band 25, 0.61·VDD) gives 72.2%.

With the pump whose boost switches take the detector's outputs through pass gates
(`signoff/attempts/boost_case.md`, attempt 6), the same wake cases give 34.5% at tt, 9.6% at
ss_hot and 31.6% at ff_cold (sign-off run of `.ci/run` on `240deca`, extracted detector and pump).
At ss_hot, whose case is that of attempt 7, the matched boosted chain takes the row from 34.6 to
9.6%, so most of the miss there was the boosted chain's offset, which the transistors carried and
the model did not. The wakes at tt and ff_cold run towards 0.59 and 0.55·VDD and still overshoot
further on transistors than in the model. The pulse-charge tables and the ring's lag are not in
the model yet.
