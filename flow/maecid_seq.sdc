current_design maecid_seq

set clk_period 100.0
set io_delay 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# rst_n is timed like the other inputs, for recovery and removal at both clock edges. This holds only
# if its release comes from logic on clk, since the sequencer has no reset synchroniser of its own
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]

# outputs into the level shifters
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
