# Row sequencer at 40 MHz

current_design row_sequencer

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {rst_n start tch[*]}]
set outputs [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# Port budgets
# The row-control block launches start and tch from its own flops on the same
# clock tree, and releases rst_n from its reset synchroniser, so we count from
# the mean clock arrival. Its outputs arrive at least 0.2 ns (a fast
# clock-to-q) and at most 10 ns (40% of the period, leaving it room for output
# logic and wire) after that edge. Our outputs feed that block and the row
# drivers, which get 10 ns of the period before their setup and need nothing
# held past the edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
