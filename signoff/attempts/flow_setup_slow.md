# flow_setup_slow: pll_ctrl through the stock flow

The row holds the worst setup slack of the routed `pll_ctrl` at the flow's slow corner
(`sky130_fd_sc_hd__ss_100C_1v60`) with the 5% derate of `flow/pll_ctrl.sdc`, at least 0 ns. Every
figure below is that corner's worst setup slack in ns, from `flow/config.mk` on two cores unless it
says otherwise.

| Attempt | Change | Synthesized netlist | Floorplan | Placed | After global route | Routed | Run |
|---|---|---|---|---|---|---|---|
| 0 | Platform adders (ripple chains of full-adder cells) | -12.85 | -10.4 (stalled) | not run | not run | not run | `make flow`, stopped during the floorplan's repair |
| 1 | Adders left to abc (`ADDER_MAP_FILE` empty) | -3.66 | -2.38 | -3.19 | -2.65 | -2.3953 | `signoff sim signoff/pll.toml flow` |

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
each window. The change belongs in the RTL, which this flow does not edit, for example a register
of the decoded count on the rising edge, so that the arithmetic gets a whole period.
