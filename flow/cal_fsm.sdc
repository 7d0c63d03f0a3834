# cal_fsm at 40 MHz

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# A wake edge sets the capture flop directly, and the synchronizer takes it
# into the clk domain, so the two clocks are timed apart.
create_clock -name wake -period 25.0 [get_ports wake]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks wake]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {clk wake}]
}

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set inputs [get_ports {rst_n mode_lo}]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# The comparator decides while clk is low, so cmp_out moves only after the
# falling edge.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp_out]

set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
