# Sequencer constraints

current_design sequencer

# Clock at 10 MHz
create_clock -name clk -period 100.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Inputs from the column register on the same clock
set inputs [get_ports {RSTN DIN[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 2.0 $inputs

# Outputs into the level shifters and the chip's logic
# BIT and RST leave on the falling edge and are timed to the next rising edge,
# where the core's latches close.
set outputs [get_ports {BIT RST TRK DONE}]
set_load 0.02 $outputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
