# reset_pulse: the drawn detector's reset pulse

The detector's reset pulse (t_reset, the shorter of the up and dn pulses with ref and fdiv
aligned) has a budget of 400 ps at every corner (design review, finding 10). The drawn detector
gives 627 ps at ss_hot, 467 ps at tt and 358 ps at ff_cold. Every pulse below is
`benches/table_pfd.sp`, the model bench's detector table, run on its own in a scratch folder with
the sign-off header of the corner and the extracted detector and pump of a scratch copy of the
project (`make netlists layout extract` after the change to `layout/pfd.tcl`). The static phase
is the pfdcp bench, which needs the sheet `xschem/pfd.sch` to carry the same sizes before
`signoff sim` accepts the extraction, through
`signoff sim signoff/pll.toml pfdcp --corner ss_hot --samples 0` in the same copy: nominal, worst
of codes 0 and 31 at vfrac 0.3, 0.5 and 0.7, against 39.6 ps for the unchanged detector in the
same run. Attempts 1 and 2 are attempts 3 and 4 of `static_phase.md`.

| Attempt | Change | t_reset at ss_hot (ps) | Static phase at ss_hot (ps) | Run |
|---|---|---|---|---|
| 0 | None (the detector as drawn) | 627.4 | 39.6 nominal; 55.9 worst of 12 samples | detector table and pfdcp bench, scratch copy; samples from `signoff/pfdcp.toml` in the sign-off run |
| 1 | Reset delay inverters at L = 0.3 (a longer pulse) | not measured | 60.8, four worst samples | extracted netlist edited in a scratch copy, before the wider steering switches |
| 2 | Reset delay inverters at twice their width (a shorter pulse) | not measured | 62.3, four worst samples | as attempt 1 |
| 3 | The dn side's NAND input moved to the dn end of the reset logic, so that q_dn no longer crosses the middle; `both_b` and the NAND's inner node on two new tracks below the others | 642.8 | not run | detector table, scratch copy |
| 4 | Reset path at twice its width: NAND 2/4 um, reset gate 4/4 um, clear devices 2/4 um, q inverters 8/6 um | 610.7 | not run | detector table, scratch copy |
| 5 | Reset delay inverters at twice their width (1.68/0.84 um) | 537.6 | not run | detector table, scratch copy |
| 6 | Attempts 4 and 5 together | 484.2 | not run | detector table, scratch copy |
| 7 | Attempt 4 with the delay inverters at four times their width (3.36/1.68 um) | 434.6 | not run | detector table, scratch copy |
| 8 | Attempt 7 with the lvt qb pull-ups at 8 um, sheet and layout | 387.3 | 50.3 nominal | detector table and pfdcp bench, scratch copy |

The detector as drawn, and the same detector without its delay chain (the planted fault
`pfd_no_reset_delay`), give the pulses below at every corner, from the same detector table.

| Detector | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|
| As drawn | 467.1 | 627.4 | 357.7 |
| Without the delay chain | 306.9 | 404.3 | 235.7 |
| Attempt 8 | 298.5 | 387.3 | 219.1 |

In attempt 8 the nominal static phase at ss_hot is 50.3, 15.5 and 23.9 ps at code 0 and 20.0,
16.7 and 8.4 ps at code 31 for vfrac 0.3, 0.5 and 0.7, against 39.6, 19.8 and 15.4 ps and 15.9,
18.7 and 9.7 ps for the detector as drawn. The dead-zone gain is 111.8 to 117.0% against 110.3
to 119.5%.

Analysis: much of the wires' cost falls on the delay chain. It takes 223 ps of the pulse at
ss_hot (627 ps with it, 404 ps without it), against 110 ps on the sheet, because its 0.84/0.42 um
inverters drive their own drops to the channel and the reset gate's 2 um inputs, and twice their
width alone saves 90 ps (attempt 5). Moving the dn side's NAND input to the dn end (attempt 3)
shortens q_dn but needs two more tracks, and the longer drops to the lowered n row cost more than
the shorter wire saves. The reset path at twice its width (attempt 4) gains only 17 ps, because the wider
q inverters load qb, which a 4 um lvt pull-up at L = 0.35 um raises. The pulse falls to 387 ps
only when the delay inverters are four times wider and the qb pull-up twice as wide
(attempt 8), which meets the 400 ps budget at ss_hot.

Attempt 8 is not adopted. Its shorter pulse adds down charge at zero offset at ss_hot and
0.3·VDD (-1.07 to -1.43 fC at code 0) and raises the nominal static phase there from 39.6 to
50.3 ps, so the worst of the 12 samples, 55.9 ps now, would most likely pass 60 ps, as it does
for the detector without its delay chain (52.8 ps nominal and 77.6 ps worst of 12 samples there,
`pfd_no_reset_delay.md`). The pulse cannot be shortened until the pump's switching offset at the
low end of the window is smaller (`static_phase.md`). The samples and the other corners of
attempt 8 were not run in the pfdcp bench.

The sizes of attempt 8, on sheet and layout alike, are: q inverters 8/6 um, lvt qb pull-ups
8 um at L = 0.35 um, clear devices 2 um (pfet) and 4 um (nfet), reset NAND 2/4 um, delay
inverters 3.36/1.68 um, reset gate 4/4 um, and the nfet row's rail moved to 6.6 um from the
channel for the 6 um q inverter nfets. `signoff sim` accepted its extraction as the sheet's, but
DRC and the full LVS of that layout were not run.

Best figure: 387.3 ps at ss_hot (attempt 8), with the nominal static phase at ss_hot raised to
50.3 ps; 627.4 ps with the static phase held (attempt 0).
