current_design sequencer

# 32.768 kHz tester clock, in ns
set clk_period 30517.578
# port delays as shares of the period
set io_max_share 0.2
set io_min_share 0.0

create_clock -name clk -period $clk_period [get_ports clk]

# the kit buffers at the sequencer's edges; 10 fF, in pF, covers one buffer and its wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# comparator outputs, synchronised in two stages
set_input_delay -max [expr {$clk_period * $io_max_share}] -clock clk [get_ports {above below}]
set_input_delay -min [expr {$clk_period * $io_min_share}] -clock clk [get_ports {above below}]

set_output_delay -max [expr {$clk_period * $io_max_share}] -clock clk [all_outputs]
set_output_delay -min [expr {$clk_period * $io_min_share}] -clock clk [all_outputs]

# test_en and ready clear the sequencer asynchronously, and their release is
# synchronised in two stages, so they keep only a bound on their delay
set_max_delay [expr {$clk_period * $io_max_share}] -ignore_clock_latency -from [get_ports {test_en ready}]
set_false_path -hold -from [get_ports {test_en ready}]

# 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
