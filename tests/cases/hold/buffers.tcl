# LIBRARIES
# The resizer counts a Liberty cell as a buffer only with a LEF master, so our LEF is read too.
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob $::env(BOLT_ROOT)/lef/*.lef]] {
  read_lef $lef
}
read_liberty $kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty $::env(BOLT_ROOT)/lib/bolt_fast_1p32V_m40C.lib

# DESIGN
read_verilog [file join [file dirname [info script]] two.v]
link_design two

# BUFFERS
if { [info exists ::env(BOLT_DONT_USE)] } {
  set_dont_use $::env(BOLT_DONT_USE)
}
report_buffers -filtered
