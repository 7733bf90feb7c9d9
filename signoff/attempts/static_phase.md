# static_phase: the drawn detector and pump

The row holds the static phase error with no trim, worst of 12 fixed-seed samples at vfrac 0.3, 0.5
and 0.7 and codes 0 and 31, at most 60 ps, on the extracted detector and pump. Every figure below
is the pfdcp bench with `signoff/pfdcp.toml` (`signoff sim ... pfdcp`), whose netlists are the
sheets of the bias, filter and ring and the extractions of `make extract`, unless it says
otherwise.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 0 | Sheets with estimated wire loads (3 fF a detector output, 5 fF on `out`) | 36.3 | 49.3 | 28.4 | sign-off run of `.ci/run` before layout, schematic |
| 1 | Detector and pump drawn, merged devices with `m` alone | not run | 108.7 | not run | ss_hot, extracted |
| 2 | As 1, with `mult` equal to `m` on every merged device | 47.0 | 60.6 | 42.3 | every corner, extracted |
| 3 | As 2, reset delay inverters at L = 0.3 (a longer reset pulse) | not run | 60.8 | not run | the four worst samples of attempt 2 at ss_hot, extracted netlist edited in a scratch copy |
| 4 | As 2, reset delay inverters at twice their width (a shorter reset pulse) | not run | 62.3 | not run | as attempt 3 |
| 5 | As 2, up steering switches 9 um wide | not run | 56.1 | not run | as attempt 3 |
| 6 | As 2, up steering switches 9 um and down steering switches 4.5 um wide, sheet and layout | 42.1 | 55.9 | 38.4 | every corner, extracted |
| 7 | As 6, up steering switches 13.5 um wide, sheet and layout | not run | 58.4 nominal, against 39.6 nominal for attempt 6 | not run | ss_hot nominal, `signoff sim signoff/pll.toml pfdcp --samples 0` in a scratch copy, extracted |
| 8 | As 6, reset pulse 387 ps at ss_hot (attempt 8 of `reset_pulse.md`) | not run | 50.3 nominal | not run | as attempt 7 |

Analysis: attempt 1 read too much mismatch, not a design change. The kit scales each device's
mismatch by its `mult` parameter, and Magic's merged extraction writes only `m`, so a merged
k-finger device carried the mismatch of one finger. Attempt 2 gives it the sheet's form
(`mult = m`), which signoff's LVS and pex accept.

In attempt 2 every sample at ss_hot kept fdiv late, and the charge at zero offset was -1.12,
-0.76 and -0.15 fC at code 0 for vfrac 0.3, 0.5 and 0.7 (nominal), against -0.82 fC at 0.3 on the
sheets. The up switch turns on from vctl, so at 0.3·VDD (0.51 V at ss_hot) its gate drive is
0.5 V on a low-threshold device of about 0.4 V, and the down switch is as weak at 0.7·VDD. With the
drawn switched nodes (24 fF on the up side, 16 fF on the down side) a weak switch delivers less
of its pulse. A reset pulse changed in either direction (attempts 3 and 4) moves the worst sample
by less than 2 ps, because a longer pulse gives current mismatch more time while it lets the weak
switch settle. Wider switches (attempts 5 and 6) turn fully on at both ends of the window; the
wider down switch keeps the charge at 0.7·VDD from overshooting the other way. Extra wire on one
detector output moves the worst nominal figure by 0.3 to 0.5 ps per fF (4 fF on each line in
turn, ss_hot, extracted), too little to be a remedy.

The design aims at 40 ps, 20 ps inside the row. Attempts 3 to 8 each try to lower the worst
sample, and attempts 7 and 8 were run against that aim. At ss_hot the worst sample (sample 9,
code 0 at 0.3·VDD, 55.9 ps again in a scratch run of that vfrac) sits 16 ps above the nominal
run at the same point (39.6 ps), so the aim needs the nominal error there near 25 ps, about 0.4 fC less
down charge a cycle. Widening the up switch again (attempt 7) moves that point by only 0.06 fC
(-1.07 to -1.01 fC, 39.6 to 37.2 ps) but adds 1.1 fC of up charge at 0.7·VDD, where code 0 goes
from 15.4 ps with fdiv early to 58.4 ps, so the up switch no longer sets the error at 0.3·VDD.
A shorter reset pulse makes it worse (attempt 8, 39.6 to 50.3 ps at 0.3·VDD), and a longer one
does not help (attempt 3). What is left at 0.3·VDD was not isolated by a run. The charge that
the switched nodes share with `out` at each edge and the down switch's injection are the parts
still to be measured one by one.

Best figure: 55.9 ps worst of 12 samples at ss_hot (attempt 6, in `signoff/pfdcp.toml`), 42.1
at tt and 38.4 at ff_cold, against the 40 ps aim.
