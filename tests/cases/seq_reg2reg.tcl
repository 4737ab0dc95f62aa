# Reads YOVMIN_LIBS (our dfrtp_1 and ebufn_2 Liberty) and times r1 -> r2 with setup and hold.
foreach lib $::env(YOVMIN_LIBS) { read_liberty $lib }
read_verilog $::env(YOVMIN_VERILOG)
link_design seq_reg2reg
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d en_n rst_n}]
set_output_delay 0 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports q]
report_checks -from [get_pins r1/CLK] -to [get_pins r2/D] -path_delay max -digits 4
report_checks -from [get_pins r1/CLK] -to [get_pins r2/D] -path_delay min -digits 4
report_checks -to [get_pins r2/RESET_B] -path_delay max -digits 4
