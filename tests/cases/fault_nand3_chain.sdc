# fault_nand3_chain: the default constraints (yovmin/sta/tcl/default.sdc) with the inputs'
# falling edges false: the timed path is a rising input, where every nand3_1 stage is X^->Yv
# and its output falls through the nMOS stack (the planted fault doubles one nMOS length).
# At 0.25 V the x-falling path (nand3_1 Cv->Y^, pull-up) is the later one and the fault
# moves it by 1.7 % only.
create_clock -name clk -period $::env(YOVMIN_PERIOD) [get_ports $::env(YOVMIN_CLOCK_PORT)]
set_clock_transition $::env(YOVMIN_INPUT_SLEW) [get_clocks clk]
set data_inputs [delete_from_list [all_inputs] [get_ports $::env(YOVMIN_CLOCK_PORT)]]
set_input_delay 0 -clock clk $data_inputs
set_output_delay 0 -clock clk [all_outputs]
set_input_transition $::env(YOVMIN_INPUT_SLEW) $data_inputs
set_load $::env(YOVMIN_OUTPUT_LOAD) [all_outputs]
set_false_path -fall_from $data_inputs
