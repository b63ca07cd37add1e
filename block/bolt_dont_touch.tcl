# BLOCK HOOK
if { [info exists ::env(BOLT_BLOCK_PRE_FLOORPLAN_TCL)] && $::env(BOLT_BLOCK_PRE_FLOORPLAN_TCL) ne "" } {
  source $::env(BOLT_BLOCK_PRE_FLOORPLAN_TCL)
}

# SUPPLY PINS
# global_connect skips dont_touch instances, so the supply pins are joined before the mark. The
# rules are those of the platform's pdn.tcl.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# DONT_TOUCH
foreach bolt_master $::env(BOLT_CELLS) {
  set bolt_instances [get_cells -hierarchical -filter "ref_name == $bolt_master"]
  if { [llength $bolt_instances] > 0 } {
    set_dont_touch $bolt_instances
  }
  puts "dont_touch: [llength $bolt_instances] instances of $bolt_master"
}
