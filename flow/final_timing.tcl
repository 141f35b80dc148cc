# the Liberty lists and RESULTS_DIR come from the flow's environment, so this runs under make run

define_corners slow fast
foreach libFile $::env(SLOW_LIB_FILES) { read_liberty -corner slow $libFile }
foreach libFile $::env(FAST_LIB_FILES) { read_liberty -corner fast $libFile }

read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(GIALT_SDC)
set_propagated_clock [all_clocks]

set report [open $::env(GIALT_TIMING_REPORT) w]
puts $report "time_scale [sta::unit_scale time]"

proc path_pins {path_end} {
  set pins {}
  foreach point [get_property $path_end points] {
    lappend pins [get_property $point pin]
  }
  return $pins
}

proc names {pins} {
  return [lmap pin $pins { get_full_name $pin }]
}

# data path delay from the start point's arrival to the end point's arrival
proc path_delay {path_end} {
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  return [expr {$last - $first}]
}

proc worst_path {side corner args} {
  set ends [find_timing_paths -path_delay $side -corner $corner -sort_by_slack -group_path_count 1 {*}$args]
  if {![llength $ends]} {
    error "no $side path at corner $corner"
  }
  return [lindex $ends 0]
}

proc through_pins {pins} {
  set keys {}
  foreach pin [lrange $pins 1 end-1] { lappend keys -through $pin }
  return $keys
}

# worst slacks with the derate in force; a path end lives only until the next search, so it is read at once
set measured {}
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set path_end [worst_path $side $corner]
    puts $report "slack $check $corner [get_property $path_end slack]"
    set pins [path_pins $path_end]
    dict set measured $check $corner [list $pins [lindex $pins 0] [lindex $pins end] [path_delay $path_end]]
  }
}

# each corner's worst setup path was timed late and its worst hold path early; both again with no derate
unset_timing_derate

foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    lassign [dict get $measured $check $corner] pins from to derated
    set plain_end [worst_path $side $corner -from $from {*}[through_pins $pins] -to $to]
    set same [expr {[names [path_pins $plain_end]] eq [names $pins]}]
    puts $report "path $check $corner derated [format %.6f $derated] plain [format %.6f [path_delay $plain_end]]\
      same $same points [llength $pins] from [get_full_name $from] to [get_full_name $to]"
  }
}

puts $report "end"
close $report
