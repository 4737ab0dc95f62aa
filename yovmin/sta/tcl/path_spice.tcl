# write_path_spice for one path (one sta process per path: OpenSTA 3.1.0 can crash on a path).
#   design.tcl inputs, plus YOVMIN_PATH_ARGS (find_timing_paths arguments of the path),
#   YOVMIN_SPICE_FILE (deck base name: OpenSTA writes <base>_1.sp), YOVMIN_STUBS (.subckt headers),
#   YOVMIN_MODELS (model file named in the deck), YOVMIN_POWER / YOVMIN_GROUND (supply pins)
source [file join [file dirname [info script]] design.tcl]
write_path_spice -path_args $::env(YOVMIN_PATH_ARGS) -spice_file $::env(YOVMIN_SPICE_FILE) \
  -lib_subckt_file $::env(YOVMIN_STUBS) -model_file $::env(YOVMIN_MODELS) \
  -power $::env(YOVMIN_POWER) -ground $::env(YOVMIN_GROUND) -simulator ngspice
puts "YOVMIN written $::env(YOVMIN_SPICE_FILE)_1.sp"
