current_design encoder

create_clock -name clk -period 5.0 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [get_ports {thermometer[*] rst_n}]
set_load 0.01 [get_ports {code[*]}]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the latches resolve 1.2 ns after their clock, which leads clk by 2.5 ns, and change only after
# their next clock, so the thermometer arrives 3.7 ns after one clk edge and holds until 2.5 ns after the next.
set_input_delay {*}$outside -max 3.7 [get_ports {thermometer[*]}]
set_input_delay {*}$outside -min 2.5 [get_ports {thermometer[*]}]

# the integrator's register past the pins gets 2 ns of the period
set_output_delay {*}$outside -max 2.0 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*]}]

# rst_n is asynchronous, so its tree is held to a bound instead of recovery and removal against clk
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 2.5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
