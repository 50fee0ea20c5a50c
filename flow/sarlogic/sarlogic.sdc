source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 500 [get_ports comp]
set_input_delay {*}$outside -min 0.1 [get_ports comp]
set rising [get_ports {d[*] eoc comp_en track}]
set falling [get_ports az]
set both [get_ports {plate[*] lsb_reset msb_hold}]
set_output_delay {*}$outside -max 500 [concat $rising $both]
set_output_delay {*}$outside -min 0 [concat $rising $both]
set_output_delay {*}$outside -clock_fall -max 500 -add_delay [concat $falling $both]
set_output_delay {*}$outside -clock_fall -min 0 -add_delay [concat $falling $both]

# Plates and node switches move at both edges, and each move has its budget from the edge that
# launches it. A move from one edge is therefore not checked against the budget of the other.
set_false_path -rise_from [get_clocks clk] -through $both -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through $both -rise_to [get_clocks clk]

# PD and START are asynchronous to CLK and have no input delay. Each is bounded from the pin to its
# first flip-flops (the clears of the release pair, the first synchroniser stage), and hold is not
# checked because the release and the synchroniser take care of it.
set_max_delay 20 -ignore_clock_latency -from [get_ports {pd start}]
set_false_path -hold -from [get_ports {pd start}]
