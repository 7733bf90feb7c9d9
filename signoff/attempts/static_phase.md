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
