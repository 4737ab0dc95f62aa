# Write the design's delays as SDF and read them back (CI: no error, no warning).
#   design.tcl inputs, plus YOVMIN_SDF (file to write)
source [file join [file dirname [info script]] design.tcl]
write_sdf -digits 6 $::env(YOVMIN_SDF)
read_sdf $::env(YOVMIN_SDF)
report_annotated_delay
puts "YOVMIN sdf $::env(YOVMIN_SDF)"
