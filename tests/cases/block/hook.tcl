# LIBRARIES
# The committed LEF stands for build/lef, so the hook can be run without make cells.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob $root/lef/*.lef]] {
  read_lef $lef
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $root/lib/bolt_typ_1p20V_25C.lib

# DESIGN
read_verilog $::env(HOOK_NETLIST)
link_design $::env(HOOK_TOP)

# HOOK
source $::env(PRE_FLOORPLAN_TCL)

# INSTANCES
foreach inst [[ord::get_db_block] getInsts] {
  set nets {}
  foreach pin {VDD VSS} {
    set iterm [$inst findITerm $pin]
    if { $iterm eq "NULL" || [$iterm getNet] eq "NULL" } {
      lappend nets -
    } else {
      lappend nets [[$iterm getNet] getName]
    }
  }
  puts "instance [$inst getName] [[$inst getMaster] getName] [$inst isDoNotTouch] [join $nets]"
}
