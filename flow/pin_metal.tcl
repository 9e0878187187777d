# The stream writer puts a port's shape on the pin datatype alone, so where the router meets a
# port within a via's reach the drawn met3 stays under its minimum area. The final DEF, which
# only the GDS reads, is written again from 6_final.odb with each signal port's shape as drawn
# metal, on a special net of its own that carries nothing else. It is read into a database of
# its own because extraction has since dropped the router's patches from the wires in memory;
# 6_final.odb itself is not changed.
set pin_db [odb::dbDatabase_create]
odb::read_db $pin_db $::env(RESULTS_DIR)/6_final.odb
set pin_block [[$pin_db getChip] getBlock]
foreach obstruction [$pin_block getObstructions] { odb::dbObstruction_destroy $obstruction }

# PORT SHAPES AS DRAWN METAL
foreach bterm [$pin_block getBTerms] {
  if {[$bterm getSigType] ne "SIGNAL"} { continue }
  set net [odb::dbNet_create $pin_block "[$bterm getName]__pin_metal"]
  $net setSpecial
  $net setSigType SIGNAL
  set swire [odb::dbSWire_create $net ROUTED]
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      odb::dbSBox_create $swire [$box getTechLayer] [$box xMin] [$box yMin] [$box xMax] [$box yMax] STRIPE
    }
  }
}
odb::write_def $pin_block $::env(RESULTS_DIR)/6_final.def
odb::dbDatabase_destroy $pin_db
