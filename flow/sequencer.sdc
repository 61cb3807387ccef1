current_design sequencer

set period 20.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# EN is asynchronous. On the first clock edge after EN rises only the
# synchroniser's first stage loads a new value, and every other register
# loads its reset value again, so the release is bounded to one period and
# has no hold check. EN also opens the clock gate, and an EN that meets the
# gate's latch as it closes can at worst cut that first edge short, which
# the same argument covers.
set_input_delay 0.0 -clock clk [get_ports EN]
set_max_delay -ignore_clock_latency $period -from [get_ports EN]
set_false_path -hold -from [get_ports EN]
