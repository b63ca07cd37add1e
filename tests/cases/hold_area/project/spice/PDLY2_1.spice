.subckt PDLY2_1 X A S VDD VSS
.ends
