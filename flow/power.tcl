read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# every net: a tenth of CLK_CTRL's cycles
set density [expr {0.1 / [get_property [get_clocks CLK_CTRL] period]}]
set_power_activity -global -density $density
puts "net density per ns = $density"
report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "power total W = $total"

report_design_area
set block [ord::get_db_block]
set die [$block getDieArea]
set um [expr {double([$block getDbUnitsPerMicron])}]
puts "die um2 = [expr {[$die dx] / $um * [$die dy] / $um}]"
puts "die um = [expr {[$die dx] / $um}] x [expr {[$die dy] / $um}]"
set cells 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set cells [expr {$cells + [$master getWidth] / $um * [$master getHeight] / $um}]
  }
}
puts "logic cell um2 = $cells"
