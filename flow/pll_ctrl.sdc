# ---------------------------------------------------------------------------
# pll_ctrl.sdc: clocks, port budgets and crossings of pll_ctrl
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---- clocks ---------------------------------------------------------------

# ref is the 50 MHz crystal reference. Its 1 ps of jitter is far below the
# uncertainty, which is set by the duty cycle of the reference driver, because
# the falling-edge registers see half periods.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
set_clock_uncertainty -setup 0.20 [get_clocks ref_clk]
set_clock_uncertainty -hold  0.05 [get_clocks ref_clk]

# fdiv runs at up to the ring's top frequency over 18 during the band search,
# about 110 MHz, and is asynchronous to ref until the loop locks.
create_clock -name fdiv -period 9.0 [get_ports fdiv]
set_clock_uncertainty -setup 0.20 [get_clocks fdiv]
set_clock_uncertainty -hold  0.05 [get_clocks fdiv]

# ---- drivers and loads ----------------------------------------------------

# ref comes from the reference driver of the loop benches, 80 ps edges through
# two inverters whose output stage (4 um over 2 um) lies between the kit's
# inv_2 and inv_4. The weaker inv_2 with the same edges is taken for ref and,
# as host logic of the same library, for every other input.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y \
  -input_transition_rise 0.08 -input_transition_fall 0.08 [all_inputs]

# Every output drives one kit inverter at the analog block or at the host, an
# inv_4 at most (9 fF), through up to 70 um of met2 between the blocks (10 fF
# at the flow's 0.14 fF/um).
set_load 0.020 [all_outputs]

# ---- port budgets ---------------------------------------------------------

set ref_edge [at_mean_arrival ref_clk]

set host_inputs  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set host_outputs [get_ports {reg_rdata[*] lock lol cal_fail}]
set analog_outputs [get_ports {band[*] icp[*] boost preset[*] p[*] s[*] \
                                en_bias en_vco en_pfd en_cp rst_div}]

# The register port and the status bits belong to a host clocked by ref, whose
# registers and route take up to 4 ns of the period either way. The earliest
# input change is one fast clock-to-output of a kit flip-flop.
set_input_delay  {*}$ref_edge -max 4.0 $host_inputs
set_input_delay  {*}$ref_edge -min 0.1 $host_inputs
set_output_delay {*}$ref_edge -max 4.0 $host_outputs
set_output_delay {*}$ref_edge -min 0.0 $host_outputs

# Each control passes a kit inverter (up to 0.5 ns at ss into its block) and
# must then settle before the ref edge that the loop acts on. The slowest of
# these is the pump, which takes 1.19 ns at ss_hot to reach its current after
# en_cp rises (pump_on row, wake bench), so 2 ns is kept.
set_output_delay {*}$ref_edge -max 2.0 $analog_outputs
set_output_delay {*}$ref_edge -min 0.0 $analog_outputs

# rst_n and stby reach only the first stage of their synchronisers. The bound
# keeps the pin-to-register route short, and their hold check means nothing.
set asynchronous_inputs [get_ports {rst_n stby}]
set_input_delay -clock ref_clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency 2.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# ---- clock-domain crossings -----------------------------------------------

# The Gray count crosses into the ref domain, where it is sampled on the falling
# ref edge. One bit moves at each fdiv edge, so the bus must arrive within one
# fdiv period for the sample to be one of two neighbouring counts. 8 ns leaves
# 1 ns for the skew of the two trees. Hold means nothing across the crossing.
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]

# reset_n releases the fdiv registers while the divider is still held by
# rst_div, so fdiv is stopped at the release. The same bound keeps the release
# within one fdiv period, and removal is cut like hold.
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks ref_clk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fdiv]

# ---- derates --------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
