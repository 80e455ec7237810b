current_design conversion_control

set period 125.0
set input_share 0.4
set output_share 0.2

create_clock -name clk -period $period [get_ports CLK]

# comparator output
set_input_delay -clock clk -max [expr {$period * $input_share}] [get_ports CMP]
set_input_delay -clock clk -min 0.0 [get_ports CMP]

# RST_N and EN are asynchronous and pass a two-flop synchroniser inside, so they keep
# only a one-period bound and no hold check
set_max_delay $period -ignore_clock_latency -from [get_ports {RST_N EN}]
set_false_path -hold -from [get_ports {RST_N EN}]

# analog core inputs
set_output_delay -clock clk -max [expr {$period * $output_share}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# each output drives a drive chain's 60 um input stage, about 0.1 pF
set_load 0.1 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
