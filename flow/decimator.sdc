# apptj decimator constraints

set clk_period 3125.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# BSL changes 58 ns to 79 ns after the rising edge in the sensor bench at its
# four corners; the 40 ns minimum leaves room for the supply and temperature
# crossings that the bench does not run. rst_n is released away from an edge.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 1000.0 [get_ports {bs rst_n}]
set_input_delay -clock clk -min 40.0 [get_ports bs]
set_input_delay -clock clk -min 100.0 [get_ports rst_n]

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 1000.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
