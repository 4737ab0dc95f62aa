# Read a library, a mapped netlist and its constraints; sourced by paths.tcl, path_spice.tcl and sdf.tcl.
#   YOVMIN_LIB  Liberty     YOVMIN_NETLIST  mapped Verilog   YOVMIN_TOP  top module
#   YOVMIN_SDC  constraints (default.sdc reads its own YOVMIN_* values)
read_liberty $::env(YOVMIN_LIB)
read_verilog $::env(YOVMIN_NETLIST)
link_design $::env(YOVMIN_TOP)
read_sdc $::env(YOVMIN_SDC)
