# CLOCKS
create_clock -name clk -period 20 [get_ports clk]

# hold comes from control_driver, which stretches the fall of clk past the
# slowest wordline-off. The latches open on its fall and close on its rise,
# so it is a clock of its own: a copy of clk would open them up to 3.4 ns
# early and hide the late launch of every latched output. Its edges and
# transitions are those of the hold_edges bench at the latch gates, at each
# Liberty's own supply and temperature, so the port has no driving cell.
# One SDC serves both corners, so the fall spans both and the rise is the
# fast one (0.20 ns, 0.81 ns slow). A rise range would time the fast
# latches' hold against the slow control_driver, and the slow latches keep
# more than 3 ns of hold margin. The path from clk to hold lies outside the
# block, so the tools warn that the generated clock has no path from its
# master.
create_generated_clock -name hold -source [get_ports clk] -edges {1 2 3} [get_ports hold]
set_clock_latency -source -rise 0.20 [get_clocks hold]
set_clock_latency -source -fall -early 0.86 [get_clocks hold]
set_clock_latency -source -fall -late 3.41 [get_clocks hold]
set_input_transition -rise -min 0.19 [get_ports hold]
set_input_transition -rise -max 0.51 [get_ports hold]
set_input_transition -fall -min 0.11 [get_ports hold]
set_input_transition -fall -max 0.17 [get_ports hold]

# INPUTS
# A user's flop on the rising edge of clk launches every input. The largest
# delay is the clock-to-output of a kit dfxtp_1 at the slow corner, and an
# input may change at the edge itself.
set inputs [get_ports {ce we a[*] d[*]}]
set_input_delay -max 2.1 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk rstn ce we a[*] d[*]}]

# rstn is asserted asynchronously and released through the two falling-edge
# stages of the synchronizer.
set_false_path -from [get_ports rstn]

# OUTPUTS
# control_driver gates clk with the qualifiers, and the decoder and the write
# drivers take the latched word at the same edge, so every output settles
# 0.3 ns before the rising edge, the margin of the qualifier_settle row. An
# output may change once clk has fallen; that it waits for the wordline to
# turn off is shown by the march's release_margin.
set_output_delay -max 0.3 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]
# wr_q reaches 16 write drivers, every other output a few gates
set_load 0.150 [get_ports wr_q]
set_load 0.015 [get_ports {rd_q bias_en a_l[*] d_l[*]}]

# DERATE
# OpenSTA takes one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
