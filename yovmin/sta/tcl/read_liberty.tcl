# Read every Liberty in $YOVMIN_LIBS (space-separated) and list its cells.
# sta -no_init -no_splash -exit read_liberty.tcl ; callers fail on any Warning or Error line.
foreach lib $::env(YOVMIN_LIBS) {
  read_liberty $lib
}
foreach lib [get_libs *] {
  foreach cell [get_lib_cells [get_name $lib]/*] {
    puts "YOVMIN_CELL [get_name $lib] [get_name $cell]"
  }
}
