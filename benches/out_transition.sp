DLYS2_1, DLYS4_1 and PDLY2_1 at S = 0 and S = 1, output transition with 5 fF on X

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so the ramp is the time over 0.6.
.param ramp={0.0966n/0.6}

* STIMULUS
* A rises at 5 ns and falls at 10 ns, so each edge follows 5 ns at a steady input.
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 10n {vdd} {10n+ramp} 0)
VS s_high 0 {vdd}

* CELLS
XD2 x_dlys2 a vdd 0 DLYS2_1
XD4 x_dlys4 a vdd 0 DLYS4_1
XP0 x_pdly2_s0 a 0 vdd 0 PDLY2_1
XP1 x_pdly2_s1 a s_high vdd 0 PDLY2_1
CD2 x_dlys2 0 5f
CD4 x_dlys4 0 5f
CP0 x_pdly2_s0 0 5f
CP1 x_pdly2_s1 0 5f

* At the typical and fast corners, a 1 ps step limit comes within 0.2 % of a 0.2 ps limit
* on every figure.
.tran 1p 15n 0 1p

* TRANSITION, 20 % TO 80 %
.meas tran dlys2_1_rise_s trig v(x_dlys2) val={0.2*vdd} rise=1 targ v(x_dlys2) val={0.8*vdd} rise=1
.meas tran dlys2_1_fall_s trig v(x_dlys2) val={0.8*vdd} fall=1 targ v(x_dlys2) val={0.2*vdd} fall=1
.meas tran dlys4_1_rise_s trig v(x_dlys4) val={0.2*vdd} rise=1 targ v(x_dlys4) val={0.8*vdd} rise=1
.meas tran dlys4_1_fall_s trig v(x_dlys4) val={0.8*vdd} fall=1 targ v(x_dlys4) val={0.2*vdd} fall=1
.meas tran pdly2_1_s0_rise_s trig v(x_pdly2_s0) val={0.2*vdd} rise=1 targ v(x_pdly2_s0) val={0.8*vdd} rise=1
.meas tran pdly2_1_s0_fall_s trig v(x_pdly2_s0) val={0.8*vdd} fall=1 targ v(x_pdly2_s0) val={0.2*vdd} fall=1
.meas tran pdly2_1_s1_rise_s trig v(x_pdly2_s1) val={0.2*vdd} rise=1 targ v(x_pdly2_s1) val={0.8*vdd} rise=1
.meas tran pdly2_1_s1_fall_s trig v(x_pdly2_s1) val={0.8*vdd} fall=1 targ v(x_pdly2_s1) val={0.2*vdd} fall=1

* IN NS
.meas tran dlys2_1_rise_ns param='1e9*dlys2_1_rise_s'
.meas tran dlys2_1_fall_ns param='1e9*dlys2_1_fall_s'
.meas tran dlys4_1_rise_ns param='1e9*dlys4_1_rise_s'
.meas tran dlys4_1_fall_ns param='1e9*dlys4_1_fall_s'
.meas tran pdly2_1_s0_rise_ns param='1e9*pdly2_1_s0_rise_s'
.meas tran pdly2_1_s0_fall_ns param='1e9*pdly2_1_s0_fall_s'
.meas tran pdly2_1_s1_rise_ns param='1e9*pdly2_1_s1_rise_s'
.meas tran pdly2_1_s1_fall_ns param='1e9*pdly2_1_s1_fall_s'

* SLOWEST
.meas tran out_transition_ns param='max(max(max(dlys2_1_rise_ns, dlys2_1_fall_ns), max(dlys4_1_rise_ns, dlys4_1_fall_ns)),
+ max(max(pdly2_1_s0_rise_ns, pdly2_1_s0_fall_ns), max(pdly2_1_s1_rise_ns, pdly2_1_s1_fall_ns)))'

.end
