read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cells
set_input_transition $::env(TRANSITION) [all_inputs]
set_load $::env(LOAD) [all_outputs]

# report_dcalc does not print an arc's condition, so report_edges, which walks the same edges in
# the same order, labels each of its arcs
foreach instance [get_cells *] {
  foreach from [get_pins -of_objects $instance -filter "direction == input"] {
    foreach to [get_pins -of_objects $instance -filter "direction == output"] {
      puts "pins [get_full_name $from] [get_full_name $to] [get_property $instance ref_name]"
      report_edges -from $from -to $to -digits 6
      report_dcalc -from $from -to $to -digits 6
    }
  }
}
puts "done"
