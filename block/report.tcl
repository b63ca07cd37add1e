set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

proc area_um2 { width height } {
  global micron
  return [expr {double($width) * $height / ($micron * $micron)}]
}

# AREAS
# Fill cells are left out of the cell area.
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE_SPACER" } {
    set cell_area [expr {$cell_area + [area_um2 [$master getWidth] [$master getHeight]]}]
  }
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "die_area_um2 %.2f" [area_um2 [$die dx] [$die dy]]]
puts [format "core_area_um2 %.2f" [area_um2 [$core dx] [$core dy]]]
puts [format "cell_area_um2 %.2f" $cell_area]

# BOLT INSTANCES
# Every master that is not a kit cell is a bolt cell. boltcell's block step judges these lines.
foreach inst [$block getInsts] {
  set name [[$inst getMaster] getName]
  if { [string match sg13g2_* $name] } {
    continue
  }
  set supplies {}
  foreach pin {VDD VSS} {
    set net [[$inst findITerm $pin] getNet]
    lappend supplies [expr {$net == "NULL" ? "-" : [$net getName]}]
  }
  puts "instance [$inst getName] $name [$inst getOrient] [join $supplies]"
}
