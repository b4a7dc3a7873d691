current_design accum8

set period 20.0
set port_share 0.2

create_clock -name clock -period $period [get_ports CLK]

# RESET_B clears the state without a clock, but its release must come from the
# clock domain, so it is timed like the data inputs and the timer checks
# recovery and removal at every DFFR_X1
set_input_delay [expr {$period * $port_share}] -clock clock [all_inputs -no_clocks]
set_output_delay [expr {$period * $port_share}] -clock clock [all_outputs]

# ports are driven and loaded by the library's own inverter
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]
set_load [expr {4 * [get_property [lindex [get_lib_pins */INV_X1/A] 0] capacitance]}] [all_outputs]
