# Timing of slice_logic at one corner in OpenSTA, with the project's constraints.
# Environment: TIMING_LIBS (one corner's Liberty files), TIMING_ODB, TIMING_SDC and
# TIMING_SPEF. With TIMING_SPEF empty the clocks stay ideal and only the worst data
# slacks are reported (the synthesis gate); otherwise the clocks are propagated through
# the built tree, and TIMING_READBACK = 1 adds the unconstrained endpoints and the derate.

foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)

# data checks only: before buffering, the reset trees' recovery times say nothing of the logic
proc data_endpoints {} {
  return [concat [get_pins -of_objects [all_registers -edge_triggered] -filter "direction == input && name == D"] \
            [all_outputs]]
}

proc worst_slack {delay endpoints} {
  set ends [find_timing_paths -path_delay $delay -to $endpoints -group_path_count 1 -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no $delay path to the endpoints"
  }
  return [expr {[[lindex $ends 0] slack] * 1e12}]
}

if { $::env(TIMING_SPEF) eq "" } {
  set endpoints [data_endpoints]
  puts [format "data endpoints %d" [llength $endpoints]]
  puts [format "worst data slack max %.2f" [worst_slack max $endpoints]]
  puts [format "worst data slack min %.2f" [worst_slack min $endpoints]]
  exit
}

read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

if { $::env(TIMING_READBACK) != 1 } {
  exit
}

# OpenSTA's own list of unconstrained endpoints, as check_setup prints it
set unconstrained 0
foreach check [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  puts [lindex $check 0]
  set unconstrained [expr {$unconstrained + [llength $check] - 1}]
}
puts "unconstrained endpoints $unconstrained"

# Late derate as applied: the worst word clock register path, launched at time 0,
# with the SDC's derate and again without it
set ends [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack \
            -from [all_registers -clock clock -clock_pins] \
            -to [all_registers -clock clock -data_pins]]
if { [llength $ends] == 0 } {
  error "no word clock register path"
}
set path [[lindex $ends 0] path]
set end_pin [$path pin]
set start_pin [[$path start_path] pin]
puts [format "derated arrival %.6f from %s to %s" [expr {[$path arrival] * 1e12}] \
        [get_full_name $start_pin] [get_full_name $end_pin]]
unset_timing_derate
set ends [find_timing_paths -path_delay max -from $start_pin -to $end_pin]
puts [format "plain arrival %.6f" [expr {[[[lindex $ends 0] path] arrival] * 1e12}]]
