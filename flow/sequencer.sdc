current_design sequencer

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
} else {
    set_clock_transition 0.10 [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ASYNCHRONOUS INPUTS
# pd and rst_n clear the registers at once and are released through the two-stage
# synchroniser, so they keep only a bound on their delay and no hold check.
set asynchronous_inputs [get_ports {pd rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# The bias takes bias_en, ref_en and ready within a fifth of the period. clk_en and hold are
# launched on the falling edge and meet the unbuffered clk at the clock generator's NOR through
# one inverter, so they need only settle 0.3 ns ahead of the rising edge.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en ref_en ready}]
set_output_delay -max 0.3 -clock clk [get_ports {clk_en hold}]
set_output_delay -min 0.0 -clock clk [all_outputs]
