read_db $::env(FLOW_ODB)
set nets [check_antennas -verbose -report_file $::env(FLOW_REPORT)]
puts "antenna violations = $nets"
