# Worst paths of a mapped design: their points and report_dcalc on every arc.
# sta -no_init -no_splash -exit paths.tcl; inputs: those of design.tcl, plus
#   YOVMIN_PATHS  number of worst paths     YOVMIN_OUT  folder for the results
# Writes $out/paths.txt (PATH, ARGS and POINT lines, times in the library time unit; LOAD lines:
# the load pins on each driver point's net, for paths whose deck yovmin writes itself)
# and $out/dcalc_<k>.txt (report_dcalc of every stage arc, each after a DCALC line).

source [file join [file dirname [info script]] design.tcl]
set out $::env(YOVMIN_OUT)
set n_paths $::env(YOVMIN_PATHS)

proc clock_groups {} {
  set groups {}
  foreach clk [all_clocks] { lappend groups [get_name $clk] }
  return $groups
}

proc edge_name { pt } {
  if { [$pt edge] == "^" } { return rise }
  return fall
}

# Load pins on the net a driver pin (instance output or input port) drives: {{pin cell} ...},
# cell "port" for an output port.  Empty for a pin that drives nothing.
proc net_loads { pin } {
  set loads {}
  if { ![$pin is_driver] } { return $loads }
  set it [$pin connected_pin_iterator]
  while { [$it has_next] } {
    set p [$it next]
    if { $p != $pin && [$p is_load] && ![$p is_hierarchical] } {
      set cell port
      if { ![$p is_top_level_port] } { set cell [get_property [$p instance] ref_name] }
      lappend loads [list [get_full_name $p] $cell]
    }
  }
  $it finish
  return [lsort -index 0 $loads]
}

# A path as plain data (path end objects die at the next search):
# {slack {{pin rf arrival slew cell loads} ...} unconstrained}
proc path_data { pe unconstrained } {
  set points {}
  foreach pt [get_property $pe points] {
    set pin [$pt pin]
    set rf [edge_name $pt]
    set cell port
    if { [string first / [get_full_name $pin]] >= 0 } {
      set cell [get_property [get_cells -of_objects $pin] ref_name]
    }
    lappend points [list [get_full_name $pin] $rf [get_property $pt arrival] \
                      [get_property $pin slew_max_$rf] $cell [net_loads $pin]]
  }
  return [list [get_property $pe slack] $points $unconstrained]
}

proc path_key { data } {
  set pts [lindex $data 1]
  return "[lindex [lindex $pts 0] 0]>[lindex [lindex $pts end] 0]"
}

proc arrival_of { data } { return [lindex [lindex [lindex $data 1] end] 2] }

proc compare_arrival { a b } {
  set x [arrival_of $a]
  set y [arrival_of $b]
  return [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
}

proc register_inputs {} {
  set pins {}
  foreach pin [get_pins -quiet -of_objects [all_registers -cells] -filter "direction==input"] {
    if { ![get_property $pin is_register_clock] } { lappend pins $pin }
  }
  return $pins
}

# The N latest-arriving paths (one per endpoint) among the clock groups' constrained paths and,
# where the library gives a register no setup check, the unconstrained paths into registers;
# then the worst path through each tristate buffer pin and the worst register-to-register path.
proc select_paths { n } {
  set found {}
  foreach pe [find_timing_paths -path_group [clock_groups] -group_path_count $n \
                -endpoint_path_count 1 -sort_by_slack] {
    lappend found [path_data $pe 0]
  }
  set data_pins [all_registers -data_pins]
  set reg_in [register_inputs]
  if { $data_pins == "" && $reg_in != "" } {
    foreach pe [find_timing_paths -unconstrained -to $reg_in -group_path_count $n -endpoint_path_count 1] {
      lappend found [path_data $pe 1]
    }
  }
  set found [lrange [lsort -decreasing -command compare_arrival $found] 0 [expr {$n - 1}]]
  set searches {}
  set tristate [get_cells -quiet -filter "ref_name =~ *__ebufn_*"]
  if { $tristate != "" } {
    foreach pin_name {A TE_B} {
      set pins {}
      foreach inst $tristate { lappend pins [get_full_name $inst]/$pin_name }
      lappend searches [list 0 -group_path_count 1 -through [get_pins $pins]]
    }
  }
  set clock_pins [all_registers -clock_pins]
  if { $clock_pins != "" && $data_pins != "" } {
    lappend searches [list 0 -group_path_count 1 -from $clock_pins -to $data_pins]
  } elseif { $clock_pins != "" && $reg_in != "" } {
    lappend searches [list 1 -unconstrained -group_path_count 1 -from $clock_pins -to $reg_in]
  }
  set keys {}
  foreach data $found { lappend keys [path_key $data] }
  foreach search $searches {
    set args [lrange $search 1 end]
    foreach pe [find_timing_paths {*}$args] {
      set data [path_data $pe [lindex $search 0]]
      if { [lsearch -exact $keys [path_key $data]] < 0 } {
        lappend keys [path_key $data]
        lappend found $data
      }
    }
  }
  return $found
}

proc write_path { f k data out } {
  set pts [lindex $data 1]
  set end [lindex $pts end]
  puts $f "PATH $k [lindex [lindex $pts 0] 0] [lindex $end 0] [lindex $data 0] [lindex $end 1]"
  flush $f
  set path_args {}
  if { [lindex $data 2] } { lappend path_args -unconstrained }
  set i 0
  foreach pt $pts {
    lassign $pt pin rf arrival slew cell loads
    puts $f "POINT $k $i $pin $rf $arrival $slew $cell"
    foreach load $loads { puts $f "LOAD $k $pin [lindex $load 0] [lindex $load 1]" }
    flush $f
    if { $i == 0 } {
      lappend path_args -from $pin
    } elseif { $i == [llength $pts] - 1 } {
      lappend path_args -${rf}_to $pin
    } else {
      lappend path_args -${rf}_through $pin
    }
    incr i
  }
  puts $f "ARGS $k $path_args"
  # report_dcalc on every arc of the path: cell arcs run from an input pin to an output pin of one instance.
  sta::redirect_file_begin $out/dcalc_$k.txt
  set first [lindex [lindex $pts 0] 0]
  set inst [get_cells -quiet -of_objects [get_pins -quiet $first]]
  if { $inst != "" } {
    foreach clk_pin [get_pins -quiet -of_objects $inst -filter "is_register_clock==1"] {
      sta::report_line "DCALC [get_full_name $clk_pin] $first"
      report_dcalc -from [get_full_name $clk_pin] -to $first -max -digits 6
    }
  }
  for {set i 1} {$i < [llength $pts]} {incr i} {
    set from [lindex [lindex $pts [expr {$i - 1}]] 0]
    set to [lindex [lindex $pts $i] 0]
    set fi [get_cells -quiet -of_objects [get_pins -quiet $from]]
    set ti [get_cells -quiet -of_objects [get_pins -quiet $to]]
    if { $fi != "" && $ti != "" && [get_full_name $fi] == [get_full_name $ti] } {
      sta::report_line "DCALC $from $to"
      report_dcalc -from $from -to $to -max -digits 6
    }
  }
  sta::redirect_file_end
}

set f [open $out/paths.txt w]
set k 0
foreach pe [select_paths $n_paths] {
  incr k
  write_path $f $k $pe $out
}
close $f
puts "YOVMIN paths $k"
