PDLY2_1 delay step from S = 0 to S = 1, A rising and falling, 5 fF on X

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so the ramp is the time over 0.6.
.param ramp={0.0966n/0.6}

* STIMULUS
* A rises at 5 ns and falls at 10 ns, so each edge follows 5 ns at a steady input. The fall
* starts from the state that the rise left, not from a DC solution. The node between the two
* PMOS of D1 floats while A is high and is coupled above VDD by the rise, which makes the
* S = 1 fall about 1 % faster than from DC, so fall_step_ps errs low.
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 5n 0 {5n+ramp} {vdd} 10n {vdd} {10n+ramp} 0)
VS s_high 0 {vdd}

* CELLS
XS0 x_s0 a 0 vdd 0 PDLY2_1
XS1 x_s1 a s_high vdd 0 PDLY2_1
CS0 x_s0 0 5f
CS1 x_s1 0 5f

* At the typical corner, a 1 ps step limit comes within 0.1 % of a 0.2 ps limit on every figure.
.tran 1p 15n 0 1p

* DELAY, 50 % TO 50 %
.meas tran s0_rise_s trig v(a) val={0.5*vdd} rise=1 targ v(x_s0) val={0.5*vdd} rise=1
.meas tran s0_fall_s trig v(a) val={0.5*vdd} fall=1 targ v(x_s0) val={0.5*vdd} fall=1
.meas tran s1_rise_s trig v(a) val={0.5*vdd} rise=1 targ v(x_s1) val={0.5*vdd} rise=1
.meas tran s1_fall_s trig v(a) val={0.5*vdd} fall=1 targ v(x_s1) val={0.5*vdd} fall=1

* IN PS
.meas tran s0_rise_ps param='1e12*s0_rise_s'
.meas tran s0_fall_ps param='1e12*s0_fall_s'
.meas tran s1_rise_ps param='1e12*s1_rise_s'
.meas tran s1_fall_ps param='1e12*s1_fall_s'

* STEP
.meas tran rise_step_ps param='s1_rise_ps-s0_rise_ps'
.meas tran fall_step_ps param='s1_fall_ps-s0_fall_ps'
.meas tran step_ps param='min(rise_step_ps, fall_step_ps)'

.end
