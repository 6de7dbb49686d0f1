# one corner a session, so that no delay of one library leaks into the other
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [sta::worst_slack -max]"
puts "hold_slack_ns [sta::worst_slack -min]"
puts "antenna_violations [check_antennas]"

# the derate as the timer holds it, read back from the constraints it writes
set sdc [file tempfile sdc_path derate.sdc]
close $sdc
write_sdc $sdc_path
set sdc [open $sdc_path]
foreach line [split [read $sdc] "\n"] {
  if {[regexp {^set_timing_derate\s+(.*)$} $line -> options]} {
    puts "timer_derate $options"
  }
}
close $sdc
file delete $sdc_path
