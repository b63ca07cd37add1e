.subckt DLYS2_1 X A VDD VSS
.ends
