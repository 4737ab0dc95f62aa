# Default constraints for path correlation; values come from the environment.
#   YOVMIN_CLOCK_PORT  clock port          YOVMIN_PERIOD       clock period (library time unit)
#   YOVMIN_INPUT_SLEW  input and clock transition     YOVMIN_OUTPUT_LOAD  load on every output (library cap unit)
create_clock -name clk -period $::env(YOVMIN_PERIOD) [get_ports $::env(YOVMIN_CLOCK_PORT)]
set_clock_transition $::env(YOVMIN_INPUT_SLEW) [get_clocks clk]
set data_inputs [delete_from_list [all_inputs] [get_ports $::env(YOVMIN_CLOCK_PORT)]]
set_input_delay 0 -clock clk $data_inputs
set_output_delay 0 -clock clk [all_outputs]
set_input_transition $::env(YOVMIN_INPUT_SLEW) $data_inputs
set_load $::env(YOVMIN_OUTPUT_LOAD) [all_outputs]
