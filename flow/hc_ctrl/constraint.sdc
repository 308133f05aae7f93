current_design hc_ctrl

# clocks
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# hitl and hith each clock their own capture flop (D = 1). Their edges come from the
# comparators at any time, so the period only serves the pulse-width check.
create_clock -name hitl -period $clk_period [get_ports hitl]
create_clock -name hith -period $clk_period [get_ports hith]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.10 [all_clocks]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The bench drives rst_n from its own power-on reset, released up to 10 ns after a clk edge,
# so the release keeps a recovery and a removal check against clk.
set_input_delay {*}$outside -max 10.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# en comes from the bench and biasok and quiet from the analog blocks, each at any time.
# Every one of them is taken by a two-flop synchroniser, so the delay here is nominal.
set asynchronous_inputs [get_ports {en biasok quiet}]
set_input_delay {*}$outside -max 0.0 $asynchronous_inputs
set_input_delay {*}$outside -min 0.0 $asynchronous_inputs

# Outputs are sampled by the bench on the next clk edge, with 10 ns left for the board and its
# setup. fast and prst drive the holder and the preamplifier, which need no tighter bound.
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The asynchronous inputs only reach the first synchroniser stage. Bound that wire to a fifth
# of the period so that it leaves the synchroniser its resolution time, and drop the hold
# check, which has no meaning without a related edge.
set_max_delay 10.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# hitl and the captured flags enter clk's synchronisers from the capture clocks, and
# capture_clear clears the capture flops asynchronously to their own clocks. Each crossing
# keeps the same bound and loses its hold (removal) check.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks {hitl hith}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {hitl hith}] -to [get_clocks clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {hitl hith}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {hitl hith}]

# Once the freeze is armed, fast follows the raw quiet input through one gate and no clock,
# so that the settling mode stops within a gate delay of a pulse leaving the window.
set_false_path -from [get_ports quiet] -to [get_ports fast]
