# PICXO self-test constraints for the ORFS flow on sky130hd

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name tck -period 1000.0 [get_ports tck]
create_clock -name clk_xo -period 62.5 [get_ports clk_xo]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# tck comes from the tester and clk_xo from the slicer, with no phase relation.
# -allow_paths keeps the crossings timed, so the bounds below apply. Without it
# OpenSTA drops every path between the groups, max-delay bounds included.
set_clock_groups -name unrelated -asynchronous -allow_paths \
  -group [get_clocks tck] -group [get_clocks clk_xo]

# Crossings
# From tck, window_en and the clear of the release synchroniser. From clk_xo,
# the two acknowledge toggles and the count, which is sampled into pass only
# after the closing toggle has come back. Each path is bounded to a third of a
# clk_xo period so the count bits arrive well inside one count, and none has a
# hold check because the clocks are unrelated.
set crossing_ns 20.0
set_max_delay -ignore_clock_latency -from [get_clocks tck] -to [get_clocks clk_xo] $crossing_ns
set_max_delay -ignore_clock_latency -from [get_clocks clk_xo] -to [get_clocks tck] $crossing_ns
set_false_path -hold -from [get_clocks tck] -to [get_clocks clk_xo]
set_false_path -hold -from [get_clocks clk_xo] -to [get_clocks tck]

# Asynchronous inputs
# start goes through its own synchroniser. rst_n clears both sides at once and
# is released through a synchroniser on each side. Both get the crossing bound
# and no hold check.
# The zero input delay only gives them the tester's clock, because the bound
# on the port wins over it.
set async_inputs [get_ports {rst_n start}]
set_input_delay 0.0 -clock tck $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $crossing_ns
set_false_path -hold -from $async_inputs

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# Outputs, budgeted from the mean clock arrival
set tck_outputs [get_ports {test_mode done pass}]
set outside [at_mean_arrival tck]
set_output_delay {*}$outside -max 200.0 $tck_outputs
set_output_delay {*}$outside -min 0.0 $tck_outputs
