# review_5_wake_phase: the first pump pulse after wake

Finding 5 asks for a first pump pulse under 1 ns in the transistor wake bench. At wake the logic
releases the divider on a reference edge (`rst` falls 300 ps after it in `benches/wake.sp`), and
the divider counts from the first ring edge after the release, so the first `fdiv` edge lands
anywhere in one ring period. The detector then turns on for that offset plus its reset pulse. The
wake sequence's edges are fixed, so every attempt below leaves `en_vco`, `rst_div`, `preset`,
`en_cp`, `en_pfd` and `boost` where the logic puts them, except attempt 1, which shows the release
moved for comparison.

Every run is a scratch copy of the wake bench deck at tt, as `signoff sim` assembles it on the
extracted detector and pump, with the second pump (the turn-on figure) and the control-step
measures taken out and the run stopped 4 ns after the first comparison. At the bench's own ring
phase the copy gives 499.5 ps against 499.4 ps from the full deck. The ring phase is set by the
start of the bench's ideal 1 GHz divider clock (`skew`); each attempt is run at the two ends of
the phase range, the ring edge just counted after the release and the one just missed. Offsets
are `fdiv` against `ref` at the detector, positive when `fdiv` is late. The pulse is the longer of
`up` and `dn`.

| Attempt | Change | Early end: offset, pulse (ps) | Late end: offset, pulse (ps) | Worst pulse (ps) | Run |
|---|---|---|---|---|---|
| 0 | None | −211, 641 (`skew` 280p) | +758, 1252 (`skew` 250p) | 1252 | scratch copy, tt, extracted |
| 1 | Divider released at the reference edge, 300 ps earlier (changes the release edge, for comparison) | −513, 943 (`skew` 980p) | +458, 952 (`skew` 950p) | 952 | as 0, `release` at the wake edge |
| 2 | Reference into the detector delayed by 300 ps; logic and divider untouched | −511, 940 (`skew` 280p) | +459, 952 (`skew` 250p) | 952 | as 0, the detector's `ref` source 300 ps later |
| 3 | Attempt 2 with the held band 2% off the target, the divider's clock at 0.98 and 1.02 ns | −891, 1322 (0.98 ns, `skew` 380p) | +859, 1353 (1.02 ns, `skew` 150p) | 1353 | as 2, clock period changed |

Analysis: the offset spans one ring period, from the ring edge counted just after the release to
the one just missed, −0.21 to +0.76 ns at the phases run at tt. `up` lasts the offset plus
0.49 ns and `dn` the offset plus 0.43 ns, the drawn detector's reset pulse. The 1.07 ns of the
review was measured on the detector's sheet, whose reset pulse was shorter (294 ps at zero
offset). On the extracted detector the worst phase gives 1.25 ns.

Centring the range on the reference edge is all that a release point can do, because the divider
cannot count a fraction of a ring period. The best shift puts the two ends at equal pulses,
0.53 ns early and 0.47 ns late, which gives 0.96 ns. Moving the release 300 ps earlier (attempt 1)
and delaying the detector's reference by 300 ps (attempt 2) are the same shift. Attempt 1 needs
`rst_div` before the clock edge that makes it, which the logic's flip-flop cannot give without
changing the wake sequence. Attempt 2 keeps every edge of the logic and moves only the point at
which the detector sees `ref`, so the locked output keeps a fixed 300 ps offset to the reference
pin, which the specification does not bound. It meets the 1 ns aim at tt by 48 ps in the
bench, with an ideal ring.

In the loop the ring is not ideal. The first frame runs at the held band's mid-rail frequency, off
the target by the band residual, so the first edge moves a further 20 ns times the residual: up to
0.4 ns for a 2% residual (attempt 3), and more with the temperature drift that finding R2.2
allows. No release point and no delay then keeps every first pulse under 1 ns, and the pulse
grows with the reset pulse at ss_hot (627 ps, finding 24). Pulses of that size are ordinary in
acquisition, and far from the 20 ns pulse of finding 5, which the held detector removed.

Best figure: 0.95 ns worst over ring phases at tt with the detector's reference delayed by 300 ps
(attempt 2), against 1.25 ns now. It is not built, because it needs a delay in the detector's
reference path, which is outside the logic, and because the residual takes the pulse past 1 ns
again.
