# Clock and ports of the SDF test netlists, with the clock and input transitions of designs/mac.sdc
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition 0.1 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
