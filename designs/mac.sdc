# Clock and ports of the multiply-accumulate. The worst register-to-register setup path has slack near zero at
# ss_n40C_1v60 with the shipped Liberty. The clock and input transitions are the ramps the path decks use.
create_clock -name clk -period 6.7 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition 0.1 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
