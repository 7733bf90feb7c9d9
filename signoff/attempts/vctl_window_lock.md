# vctl_window_lock: a moved ring locked outside the control window

After standby the logic closes the loop on the held band and declares lock after four exact
128-cycle windows. If the ring has moved since calibration but the held band can still reach the
target, the loop locks with vctl outside the 0.3 to 0.7·VDD control window and the count is exact,
so no `lol` comes. The row's case is the logic bench's moved-ring case on the tt file at N = 22
with the ring 1.2 times faster after standby, which the held band 25 brings to 1.1 GHz at
0.259·VDD. Every figure below is the logic bench (`make logic`, model on the files in
`tests/cases/`) or a scratch copy of it, with boost on at the wake unless it says otherwise.

| Attempt | Change | Moved rings within the held band's reach | Wakes that must not fire | Run |
|---|---|---|---|---|
| 0 | None | lock at window 5 with no `lol`: 0.259·VDD (tt, ×1.2, N = 22), 0.195·VDD (ss_hot, ×1.15, N = 22), 0.806·VDD (ff_cold, ×0.87, N = 18) | every case passes | `make logic`, the three cases listed in `signoff/pending` |
| 1 | `lol` at one count of difference in the first window after a close, in place of two | none caught: every window of every moved case reads 0, as every normal close does | no change | scratch copy with a monitor of `window_slip` at every window end, the rule read from it, boost off in the moved cases |
| 2 | `lol` when the running count of the first window, from its eighth cycle on, leaves the value one below the cycles run | boost off: ff_cold ×0.87 (−2) and ss_hot ×1.15 (0) caught, tt ×1.2 not (−1 throughout). Boost on: none caught, −1 throughout in tt ×1.2 and ×1.22, ss_hot ×1.15 and ff_cold ×0.87 | every normal close and both temperature wakes read −1 throughout | scratch copies with a monitor of the running count (the full bench with boost off in the moved cases, and a short bench of the moved cases with boost on); 88 more generic cells in Yosys (2268 against 2180) |
| 3 | Before the first lock after a wake, the loop is opened, vctl preset to mid-rail, the held band counted over 512 cycles, and `lol` (with recalibration when enabled) raised if it misses the target by more than 51 counts (10%); otherwise the loop is parked and closed again | caught: `lol` at window 9 after the close in ss_hot ×1.15 and ff_cold ×0.87, and in tt ×1.2, recalibrated to 0.510·VDD (ff_cold, band 10) and 0.522·VDD (tt, band 19) | every wake declares lock about 1220 reference cycles (24 µs) later by the sequence's count, so the three standby-and-wake cases miss their lock within 1000 cycles and the case after the one at tt starts unlocked, and the output runs open for 578 cycles after the detector error has settled | scratch copy of the RTL with the full bench; 170 more generic cells (2350) |

Analysis: once the loop has settled the divided ring runs at the reference exactly wherever vctl
sits, so a count of `fdiv` against `ref` can only see the moved ring while the loop acquires. A
ring 13 to 22% off at the close is a frequency error of 6.5 to 11 MHz at the detector. The boosted
loop pulls it in within a few cycles, and the phase excursion it leaves stays under half a
reference period, the falling-edge read's resolution, so the count runs one below the cycles
throughout, as in a normal wake (attempts 1 and 2). Without boost the excursion passes half a
period at ss_hot ×1.15 and ff_cold ×0.87 but not at tt ×1.2, and how far it goes depends on the
loop's gain, not on the window's edges. No count rule in the closed loop separates a lock at
0.26·VDD from one at 0.5·VDD.

A count at a known vctl does separate them (attempt 3), but only with the loop open. Opened after
the wake, it undoes the relock: the clock runs free at the preset for 578 reference cycles after
the detector error has settled within 100 ps, every wake adds en_cp, en_pfd and rst_div edges
after the ones of the wake sequence, and lock is declared much later. Done before the close it
would change the wake sequence itself. Attempt 3 is therefore not taken.

The window can be seen without opening the loop only by sensing vctl, for example two comparators
against the preset ladder's 0.3 and 0.7·VDD points whose outputs the logic samples in tracking and
treats as a loss of lock. That is a change to the filter and to the logic's ports, outside this
row's files, and is not built. The moved-ring cases stay in the logic bench as misses listed in
`signoff/pending`, so they fail as soon as the row is removed.
