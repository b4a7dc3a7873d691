# the adder has no register, so its ports are timed against a virtual clock
current_design adder8

set period 20.0
set port_share 0.2

create_clock -name virtual_clock -period $period
set_input_delay [expr {$period * $port_share}] -clock virtual_clock [all_inputs]
set_output_delay [expr {$period * $port_share}] -clock virtual_clock [all_outputs]

# ports are driven and loaded by the library's own inverter
set_driving_cell -lib_cell INV_X1 -pin Y [all_inputs]
set_load [expr {4 * [get_property [lindex [get_lib_pins */INV_X1/A] 0] capacitance]}] [all_outputs]
