# Map a Verilog design onto a cell library with only the characterised cells.
# yosys -c synth.tcl, inputs from the environment:
#   YOVMIN_DESIGN  Verilog file          YOVMIN_TOP      top module
#   YOVMIN_LIB     Liberty to map onto   YOVMIN_OUT      mapped Verilog to write
#   YOVMIN_DONT_USE  space-separated cell-name globs ABC/dfflibmap must not use
#   YOVMIN_MAPS    folder of techmap files (tristate and full-adder cells)
#   YOVMIN_USE_FA  1 to map full adders onto fa_1 (only when the library has it)
yosys -import

set lib $::env(YOVMIN_LIB)
set dont_use {}
foreach g $::env(YOVMIN_DONT_USE) { lappend dont_use -dont_use $g }

read_liberty -lib $lib
read_verilog $::env(YOVMIN_DESIGN)
hierarchy -check -top $::env(YOVMIN_TOP)
yosys proc
tribuf
synth -top $::env(YOVMIN_TOP)
if { $::env(YOVMIN_USE_FA) } {
  extract_fa
  techmap -map $::env(YOVMIN_MAPS)/fa_map.v
}
techmap -map $::env(YOVMIN_MAPS)/tbuf_map.v
techmap
opt_clean
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
check -assert
tee -o $::env(YOVMIN_OUT).stat stat -liberty $lib
write_verilog -noattr -noexpr $::env(YOVMIN_OUT)
