# die, core and cell figures of the routed database
read_db $::env(RESULTS_DIR)/5_route.odb
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# fill takes no part in the cell figures
set cell_area 0.0
set cells 0
set registers 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} continue
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  incr cells
  if {[$master isSequential]} { incr registers }
}

set figures [open $::env(TIMING_DIR)/area.figures w]
puts $figures "die_area_um2 [format %.1f $die_area]"
puts $figures "core_area_um2 [format %.1f $core_area]"
puts $figures "area_um2 [format %.1f $cell_area]"
puts $figures "cells $cells"
puts $figures "registers $registers"
puts $figures "utilisation_pct [format %.1f [expr {100.0 * $cell_area / $core_area}]]"
close $figures
