# the kit's Liberty has timing groups on output ports, which the platform hides the same way
suppress_message STA 1212

foreach library $::env(JUDGE_LIBS) {
  read_liberty $library
}
read_db $::env(JUDGE_RESULTS)/6_final.odb
read_sdc $::env(JUDGE_SDC)
read_spef $::env(JUDGE_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

puts "judge corner $::env(JUDGE_CORNER)"
puts "judge setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "judge hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "judge antenna [check_antennas]"
