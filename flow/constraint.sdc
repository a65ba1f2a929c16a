current_design lmq_sar

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator, decided at most 4 ns after the rising edge
set_input_delay -max 4.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]

# en is asynchronous and clears the synchroniser directly. Its release may
# fall inside the removal window of the first stage, which the second stage
# absorbs, so only the late side is timed.
set_input_delay -max 2.0 -clock clk [get_ports en]
set_input_delay -min 0.0 -clock clk [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs into the analog blocks
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
