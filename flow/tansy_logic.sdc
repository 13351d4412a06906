# tansy_logic constraints

current_design tansy_logic

# Bus bits of the d_cosim vectors
set clock_port [get_ports {in_vec[8]}]
set data_ports [get_ports {in_vec[10] in_vec[9] in_vec[7] in_vec[6] in_vec[5] in_vec[4] in_vec[3] in_vec[2] in_vec[1] in_vec[0]}]
set line_ports [get_ports {out_vec[*]}]

# Latch timing at the CLK fall, worst case of the latch timing record
set latch_setup 0.562
set setup_margin 0.300
set latch_hold 0.919

# Pin buffers at no load, 75 ps input slew, slow and fast Liberty: sg13g2_buf_1 on D, FMT
# and EN, sg13g2_buf_8 on CLK
# The driving cells below add the delay that each buffer's real load costs.
set pin_slew 0.075
set pin_buffer_slow 0.105
set pin_buffer_fast 0.054
set clock_buffer_slow 0.119
set clock_buffer_fast 0.064

# Line driver sg13g2_buf_2 into a latch input and its wire (20 fF, estimate), slow Liberty
set line_driver_slow 0.150

# Clock at the IP's CLK pin, as the latches see it
set period 4.0
create_clock -name clk_pin -period $period

# Clock of the registers behind the pin buffer
create_clock -name clk -period $period $clock_port
set_clock_latency -source -max $clock_buffer_slow [get_clocks clk]
set_clock_latency -source -min $clock_buffer_fast [get_clocks clk]

# Inputs change at the CLK fall at the pins and pass their own pin buffers
set_driving_cell -lib_cell sg13g2_buf_8 -pin X -input_transition_rise $pin_slew -input_transition_fall $pin_slew $clock_port
set_driving_cell -lib_cell sg13g2_buf_1 -pin X -input_transition_rise $pin_slew -input_transition_fall $pin_slew $data_ports
set_input_delay -clock clk_pin -clock_fall -max $pin_buffer_slow $data_ports
set_input_delay -clock clk_pin -clock_fall -min $pin_buffer_fast $data_ports

# Lines reach the latches by setup plus margin before the CLK fall, and hold past it
set_load 0.0025 $line_ports
set_output_delay -clock clk_pin -clock_fall -max [expr {$latch_setup + $setup_margin + $line_driver_slow}] $line_ports
set_output_delay -clock clk_pin -clock_fall -min [expr {-$latch_hold}] $line_ports

# Derate cells and wires by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
