read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cells
set_input_transition $::env(TRANSITION) [all_inputs]
set_load $::env(LOAD) [all_outputs]
write_sdf -digits 6 -no_timestamp $::env(SDF)
