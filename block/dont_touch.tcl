# SUPPLY PINS
# global_connect skips dont_touch instances, so the supply pins are joined before the mark.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# DONT_TOUCH
foreach master $::env(BOLT_CELLS) {
  set instances [get_cells -hierarchical -filter "ref_name == $master"]
  if { [llength $instances] == 0 } {
    error "holdfix has no instance of $master"
  }
  set_dont_touch $instances
  puts "dont_touch: [llength $instances] instances of $master"
}
