read_db $::env(FLOW_ODB)

# nets named as a port but for case: netgen reads case-insensitively
set block [ord::get_db_block]
set ports {}
foreach bterm [$block getBTerms] {
  dict set ports [string tolower [$bterm getName]] [[$bterm getNet] getName]
}
foreach net [$block getNets] {
  set name [$net getName]
  set key [string tolower $name]
  if {[dict exists $ports $key] && [dict get $ports $key] ne $name} {
    $net rename "${name}_int"
    puts "renamed net $name to ${name}_int"
  }
}
write_verilog -include_pwr_gnd $::env(FLOW_NETLIST)
