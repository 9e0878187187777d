read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -violators -digits 3
puts "worst max slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst min slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
