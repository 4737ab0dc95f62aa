# NLDM lookups of one cell's arcs at given slews and loads, through OpenSTA's report_dcalc.
# Inputs: YOVMIN_LIB, YOVMIN_VERILOG (one-instance design, instance u1, top "top"),
#   YOVMIN_POINTS "slew_ns load_pF ..." pairs, YOVMIN_ARCS "from_pin to_pin ..." pairs, and
#   optionally YOVMIN_MIN_ARCS, looked up with "-min" (report_dcalc shows only the max analysis,
#   so hold checks appear only with -min).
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
  if {[info exists ::env(YOVMIN_MIN_ARCS)]} {
    foreach {from to} $::env(YOVMIN_MIN_ARCS) {
      puts "YOVMIN_POINT $slew $load $from $to"
      report_dcalc -min -from u1/$from -to u1/$to -digits 8
    }
  }
}
