* Ports and devices of DLYS2_1 without parasitics, for the stand-in ngspice runs and the worker-count test
.subckt DLYS2_1 X A VDD VSS
XMN0 D1 A D1_n0 VSS sg13_lv_nmos w=150.00n l=130.00n ng=1 m=1
XMN1 D1_n0 A VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1 m=1
XMN2 X D1 VSS VSS sg13_lv_nmos w=960.00n l=130.00n ng=1 m=1
XMP0 D1 A D1_p0 VDD sg13_lv_pmos w=450.00n l=130.00n ng=1 m=1
XMP1 D1_p0 A VDD VDD sg13_lv_pmos w=450.00n l=130.00n ng=1 m=1
XMP2 X D1 VDD VDD sg13_lv_pmos w=1230.00n l=130.00n ng=1 m=1
.ends
