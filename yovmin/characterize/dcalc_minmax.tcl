# OpenSTA report_dcalc lookups of one cell for the seq/tristate held-out check: as
# yovmin/sta/tcl/dcalc_cell.tcl, plus "-min" lookups for YOVMIN_MIN_ARCS (report_dcalc shows
# only the max analysis, so hold checks appear only with -min).
read_liberty $::env(YOVMIN_LIB)
read_verilog $::env(YOVMIN_VERILOG)
link_design top
foreach {slew load} $::env(YOVMIN_POINTS) {
  set_input_transition $slew [all_inputs]
  set_load $load [all_outputs]
  foreach {from to} $::env(YOVMIN_ARCS) {
    puts "YOVMIN_POINT $slew $load $from $to"
    report_dcalc -from u1/$from -to u1/$to -digits 8
  }
  foreach {from to} $::env(YOVMIN_MIN_ARCS) {
    puts "YOVMIN_POINT $slew $load $from $to"
    report_dcalc -min -from u1/$from -to u1/$to -digits 8
  }
}
