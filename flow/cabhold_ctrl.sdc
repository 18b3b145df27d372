# cabhold_ctrl constraints

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drive and load the pins
set inputs [list [get_ports rst_n] [get_ports test_en] [get_ports sdi] [get_ports sen]]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [concat [get_ports clk] $inputs]
set_load 0.01 [all_outputs]

# Time the tester's pins from the rising edge of clk
# The tester changes them on the rising edge and the flops capture on the falling one.
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Time the outputs to the next rising edge of clk
# The clock generator acts on samp_en at that edge, and the test path settles within it.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
