# Map a design onto a characterised library with ABC, only the listed cells allowed.
# yosys -c yosys_map.tcl; inputs: YOVMIN_LIB, YOVMIN_DESIGN, YOVMIN_TOP, YOVMIN_OUT,
#   YOVMIN_DONT_USE (globs of cells ABC must not use).
yosys -import
set dont_use {}
foreach g $::env(YOVMIN_DONT_USE) { lappend dont_use -dont_use $g }
read_liberty -lib $::env(YOVMIN_LIB)
read_verilog $::env(YOVMIN_DESIGN)
synth -flatten -top $::env(YOVMIN_TOP)
abc -liberty $::env(YOVMIN_LIB) {*}$dont_use
opt_clean -purge
check -assert
tee -o $::env(YOVMIN_OUT).stat stat -liberty $::env(YOVMIN_LIB)
write_verilog -noattr $::env(YOVMIN_OUT)
