# dulcet_cal timing constraints

current_design dulcet_cal

# 1 MHz calibration clock
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# Port budgets, a fifth of the period at most and zero at least
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
