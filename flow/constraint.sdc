# terda_sequencer constraints

current_design terda_sequencer

# Clock. The sequencer runs at 20 MHz and is timed at 50 MHz (20 ns). The 1 ns setup
# uncertainty is our margin on top of that for jitter and the slow corner's wires.
set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# 5 percent derate, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The enables and targets come from the radio controller's registers on the same clock, and
# the outputs drive the level shifters of the analog paths. We leave a fifth of the period on
# each side for the wiring between the macros.
set io_delay [expr {0.2 * $clock_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
