# kloslope controller constraints

current_design kloslope_ctrl

set period 5.0

# Create the count clock
create_clock -name clk -period $period [get_ports clk]

# Create the comparator latch clock
# latch_clk is clk through an AND gate with the gate latch and the reset.
# The clock is -combinational so that its latency follows the clk input of
# the gate and never the enable through the latch.
create_generated_clock -name latch_clk -source [get_ports clk] -combinational [get_ports latch_clk]

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set port drive and load
# Every port meets a sky130_fd_sc_hd buffer in the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the comparator decision
# The latch settles trip about 1.5 ns after latch_clk rises, and its
# set-reset stage holds trip until the next decision, so trip never changes
# before latch_clk rises.
# With both corners in one session the flow takes the fast corner's
# latch_clk latency for hold at the slow corner too, so it adds hold
# buffers on trip that a check at one corner does not ask for.
set_input_delay -clock latch_clk -max 1.5 [get_ports trip]
set_input_delay -clock latch_clk -min 0.0 [get_ports trip]

# Bound the asynchronous inputs
# rst_n clears the reset synchroniser and pd enters its own two-stage
# synchroniser, so their hold checks are void. A one-period bound keeps
# the wiring short.
set_max_delay $period -ignore_clock_latency -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# Budget the analog control lines
# No register captures these lines. 1 ns covers the buffer and line to each switch.
set_output_delay -clock clk -max 1.0 [get_ports {track sample hold_gnd ramp_rst boost}]
set_output_delay -clock clk -min 0.0 [get_ports {track sample hold_gnd ramp_rst boost}]

# Budget the results
# The system samples them on clk and keeps half the period for its wiring and setup.
set_output_delay -clock clk -max 2.5 [get_ports {code[*] valid ovr ready}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] valid ovr ready}]
