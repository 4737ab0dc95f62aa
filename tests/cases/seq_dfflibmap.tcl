# yosys -c: map the flops of seq_dff.v onto our dfrtp_1 Liberty (YOVMIN_LIB, YOVMIN_VERILOG)
yosys -import
read_liberty -lib $::env(YOVMIN_LIB)
read_verilog $::env(YOVMIN_VERILOG)
synth -top seq_dff
dfflibmap -liberty $::env(YOVMIN_LIB)
opt_clean
stat -liberty $::env(YOVMIN_LIB)
