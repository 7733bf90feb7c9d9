# pfd_no_reset_delay: the detector without its reset delay

The planted fault `tests/faults/pfd_no_reset_delay.patch` removes the two inverters between the
detector's NAND and its reset gate, on the sheet and in the layout alike, so the reset pulse is
shorter. Its sign-off target is the `dead_zone` row (gain within 10 ps of balance as a share of
the gain at 200 ps, 50 to 150%), and that row does not catch it: 107.8 to 119.7% at every corner
and vfrac. The fault stays as it is. The attempts below look for a bench that a designer would run
anyway and that sees it. Each runs on a scratch copy of the project with the patch applied and
`make netlists layout extract`, and on an unpatched copy built the same way for comparison. The
pfdcp runs are `signoff sim signoff/pll.toml pfdcp --samples 0` in those copies, nominal, with a
copy of the bench whose two offsets nearest balance are changed as given, read by the bench's own
post script (`model/chain_figures.py`), so that its dead-zone gain is taken at those offsets.

| Attempt | Bench and change | Fault | Without the fault | Corner | Run |
|---|---|---|---|---|---|
| 0 | Dead-zone gain at ±10 ps (the row) | 107.8 to 119.7% | 110.3 to 119.5% at ss_hot | every corner, vfrac 0.3, 0.5, 0.7 | fault run of signoff; ss_hot pfdcp run of the unpatched copy |
| 1 | Reset pulse from the model bench's detector table (`benches/table_pfd.sp`) | 306.9, 404.3 and 235.7 ps | 467.1, 627.4 and 357.7 ps | tt, ss_hot, ff_cold | the table run alone with each corner's sign-off header on the extracted detector of each copy |
| 2 | Dead-zone gain at ±5 ps (offsets of -5 and +5 ps in place of -10 and +10 ps) | 106.4 to 115.7% | 101.9 to 112.3% | ff_cold, vfrac 0.3, 0.5, 0.7 | pfdcp bench, scratch copies |
| 3 | Dead-zone gain at ±2 ps | 111.4 to 132.9% | not run | ff_cold, vfrac 0.3, 0.5, 0.7 | pfdcp bench, scratch copy |
| 4 | Static phase of the pfdcp bench, nominal, worst of codes 0 and 31 | 52.8, 21.6 and 17.3 ps | 39.6, 19.8 and 15.4 ps | ss_hot, vfrac 0.3, 0.5, 0.7 | pfdcp bench, scratch copies |
| 5 | Static phase row, 12 samples | 77.6 ps worst, 8 of 12 samples over 60 ps | 55.9 ps worst, none over 60 ps | ss_hot, vfrac 0.3 | `signoff sim signoff/pll.toml pfdcp --corner ss_hot --samples 12 --at vfrac=0.3` in each copy |

Analysis: a dead zone appears when the shortest pulse that the detector sends is too short for
the pump to move its current onto the filter before reset ends. Without its delay chain the
drawn detector still takes 236 to 404 ps to reset (attempt 1), because its flops' clear path, the
reset NAND and gate, and the drawn wires of `q_up`, `q_dn` and `rst` are slow on their own
(`reset_pulse.md`). The pump's sources run all the time and only its steering switches move. The
charge stays linear in the offset down to ±2 ps (attempts 2 and 3), so the overlap that is left
still lets both switches carry their current. Near balance the gain is above 100% of the large-signal gain,
where a dead zone would read below, so no step of the dead-zone row can see the fault.

The fault does show where the shorter overlap meets the pump's own offset. At ss_hot and
0.3·VDD the pump already delivers about 1 fC less up than down charge at zero offset, and the
shorter overlap adds 0.5 fC to it (-1.07 to -1.56 fC at code 0), so the nominal static phase
there rises from 39.6 to 52.8 ps (attempt 4), as it does for the shorter pulse of attempt 8 of `reset_pulse.md`. With the 12
fixed-seed samples of the static phase row each sample rises by 15 to 30 ps, the worst from 55.9
to 77.6 ps (sample 9 in both), and 8 of the 12 samples miss the 60 ps limit (attempt 5). The `static_phase` row therefore catches the fault,
where the `dead_zone` row, its target, does not. The catch rests on the pump's offset at the low
end of the window, so a pump with less offset could lose it, and a fault run on that row costs the
row's 12 samples at each corner and vfrac. The fault's target is left as it is. The reset pulse
itself falls by about 35% at every corner (attempt 1), but its budget is a maximum, which a
shorter pulse meets.

Best figure: dead-zone gain 107.8 to 119.7% at ±10 ps (the row), 106.4 to 115.7% at ±5 ps and
111.4 to 132.9% at ±2 ps at ff_cold; not caught by the dead-zone row. Caught
by the static phase row at ss_hot and 0.3·VDD: 77.6 ps worst of 12 samples against 60 ps.

The fault is now aimed at `static_phase_worst_point`, a project row that holds the static phase
row's 60 ps bound with its 12 samples at ss_hot and 0.3·VDD alone, so that a fault run costs 12
pfdcp runs in place of 108. The row and the fault sit in `signoff/pfdcp.toml`, the drawn blocks'
configuration, which holds the locked static phase row and shares its samples. There the fault was
caught (`signoff run signoff/pfdcp.toml --only faults`, 2 of 2 faults caught), and the sign-off
run of `.ci/run` judges it again.
