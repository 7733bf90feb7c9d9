# flow_setup_slow: pll_ctrl through the stock flow

The row holds the worst setup slack of the routed `pll_ctrl` at the flow's slow corner
(`sky130_fd_sc_hd__ss_100C_1v60`) with the 5% derate of `flow/pll_ctrl.sdc`, at least 0 ns. Every
figure below is that corner's worst setup slack in ns, from `flow/config.mk` on two cores unless it
says otherwise.

| Attempt | Change | Synthesized netlist | Floorplan | Placed | After global route | Routed | Run |
|---|---|---|---|---|---|---|---|
| 0 | Platform adders (ripple chains of full-adder cells) | -12.85 | -10.4 (stalled) | not run | not run | not run | `make flow`, stopped during the floorplan's repair |
| 1 | Adders left to abc (`ADDER_MAP_FILE` empty) | -3.66 | -2.38 | -3.19 | -2.65 | -2.3953 | `signoff sim signoff/pll.toml flow` |
| 2 | As 1, on a scratch copy of the RTL in which `pll_ctrl` registers the decoded count on the rising ref edge | not run | 1.71 | 1.36 | 1.35 | 1.3716 | `make flow` steps with `VERILOG_FILES` on the copy, outside the repository |
| 3 | As 1, with the synchroniser's second stage (`sync_second`) taken on the rising ref edge in `rtl/fdiv_counter.sv`, so the count reaches the sequencer in the same cycle as before | not run | not run | not run | not run | 1.3811 | `flow/run.sh` on four cores, `NUM_CORES=4` |

The synthesized netlist was timed in OpenSTA with ideal clocks and no wires. The other figures are
the flow's metrics files of each step (`finish__timing__setup__ws` for the routed block, which
equals the corner report's figure).

Analysis: the worst path in every attempt starts at `counter.sync_second`, which samples the Gray
count on the falling ref edge, and ends in a rising-edge register of the sequencer (`product`,
`unlocked_windows`, `icp_found`, `window_base`). Between them lie the Gray decode (a chain of
exclusive-ORs), `window_count = fdiv_count - window_base`, the window error or the gain difference,
and the state logic, all within half a reference period. In attempt 1 the routed path takes 11.95
ns from the clock pin of `sync_second` against 9.56 ns available after the uncertainty, the setup
time and the derate. The resizer sized up the path and placed 598 buffers in the block, and the
repairs after the tree and after global route gained about 0.8 ns on the placed figure.

The flow cannot make up 2.4 ns on this path. The path is real: during the band search fdiv runs
freely, the count changes at almost every falling edge, and the sequencer captures it at the end of
each window. The change belongs in the RTL, which this flow does not edit.

Attempt 2 tried one such change for timing alone. A rising-edge register between `fdiv_counter`
and `fdiv_count` leaves the falling-to-rising half period only the Gray decode and gives the
arithmetic a whole period. The routed block then met all five rows: no routing violation, and
setup and hold slacks of 1.3716 and 0.2698 ns at the slow corner and 1.7965 and 0.0851 ns at the
fast corner, with 186 resizer buffers in place of 598 and a flow time of 1040 s in place of 1730 s
(two cores, busy machine). Every count is read one reference cycle later than now, which shifts the
start and end of each window alike. The logic bench was not run on the copy, so whether the
sequencer's timing of the close and the lock windows still holds is not shown.

Attempt 3 is the change taken. The first stage still samples the Gray count on the falling edge,
and the second stage takes it half a period later on the rising edge, so the decode and the window
arithmetic have a whole period and every consumer sees the same count in the same cycle as with two
falling-edge stages. The logic bench gave the same figures as before (failures 0, cases 35,
`make logic`), and the routed block met all five rows: no routing violation, setup and hold slacks
of 1.3811 and 0.2735 ns at the slow corner and 1.7998 and 0.0940 ns at the fast corner, in 771 s
on four cores of a lightly loaded machine.
