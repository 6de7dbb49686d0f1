# one corner a session, so that no delay of one library leaks into the other
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set derate_early 0.95
set derate_late 1.05
set_timing_derate -early $derate_early
set_timing_derate -late $derate_late
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [sta::worst_slack -max]"
puts "hold_slack_ns [sta::worst_slack -min]"
puts "antenna_violations [check_antennas]"
puts "timing_derate_early $derate_early"
puts "timing_derate_late $derate_late"
