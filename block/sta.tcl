# LIBERTY
# The block was placed and routed with the platform's Liberty, an earlier revision than the kit's.
set kit $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set routed build/block

define_corners slow fast
read_liberty -corner slow $kit/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner slow lib/bolt_slow_1p08V_125C.lib
read_liberty -corner fast $kit/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner fast lib/bolt_fast_1p32V_m40C.lib

# ROUTED NETLIST
read_verilog $routed/6_final.v
link_design holdfix
read_sdc block/holdfix.sdc
set_propagated_clock [all_clocks]
read_spef $routed/6_final.spef

# PATHS
report_checks -path_delay max -scenes slow -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -scenes fast -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -violators

# WORST SLACK
foreach corner {slow fast} {
  puts [format "%s setup_ns %.3f hold_ns %.3f" $corner \
    [sta::worst_slack -scene $corner -max] [sta::worst_slack -scene $corner -min]]
}

# PATHS THROUGH EACH BOLT CELL
foreach master {DLYS2_1 DLYS4_1 PDLY2_1} {
  set outputs [get_pins -of_objects [get_cells -filter "ref_name == $master"] -filter "direction == output"]
  set slacks {}
  foreach {corner delay} {slow max fast max slow min fast min} {
    lappend slacks [get_property [find_timing_paths -through $outputs -path_delay $delay -scenes $corner] slack]
  }
  puts [format "%s setup_ns %.3f %.3f hold_ns %.3f %.3f" $master {*}$slacks]
}
