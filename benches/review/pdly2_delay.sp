PDLY2_1 A to X delay at S = 0 and S = 1, as drawn and with A.T1 term, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include cells.inc
.temp 25

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so every ramp is the time over 0.6.
.param vdd=1.2
.param ramp={0.0966n/0.6}

* STIMULUS
* Each edge has its own copy of the cell, so every edge starts from the DC state.
VDD vdd 0 {vdd}
VAR a_rise 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd})
VAF a_fall 0 PWL(0 {vdd} 0.2n {vdd} {0.2n+ramp} 0)
VS1 s_high 0 {vdd}

* CELLS
XD0R x_drawn_s0_rise a_rise 0 vdd 0 PDLY2_1
XD0F x_drawn_s0_fall a_fall 0 vdd 0 PDLY2_1
XD1R x_drawn_s1_rise a_rise s_high vdd 0 PDLY2_1
XD1F x_drawn_s1_fall a_fall s_high vdd 0 PDLY2_1
XF0R x_fix_s0_rise a_rise 0 vdd 0 PDLY2_1_FIX
XF0F x_fix_s0_fall a_fall 0 vdd 0 PDLY2_1_FIX
XF1R x_fix_s1_rise a_rise s_high vdd 0 PDLY2_1_FIX
XF1F x_fix_s1_fall a_fall s_high vdd 0 PDLY2_1_FIX
CD0R x_drawn_s0_rise 0 5f
CD0F x_drawn_s0_fall 0 5f
CD1R x_drawn_s1_rise 0 5f
CD1F x_drawn_s1_fall 0 5f
CF0R x_fix_s0_rise 0 5f
CF0F x_fix_s0_fall 0 5f
CF1R x_fix_s1_rise 0 5f
CF1F x_fix_s1_fall 0 5f

.tran 1p 1.5n

* DELAY, 50 % TO 50 %
.meas tran drawn_s0_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_drawn_s0_rise) val={vdd/2} rise=1
.meas tran drawn_s0_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_drawn_s0_fall) val={vdd/2} fall=1
.meas tran drawn_s1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_drawn_s1_rise) val={vdd/2} rise=1
.meas tran drawn_s1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_drawn_s1_fall) val={vdd/2} fall=1
.meas tran fix_s0_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_fix_s0_rise) val={vdd/2} rise=1
.meas tran fix_s0_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_fix_s0_fall) val={vdd/2} fall=1
.meas tran fix_s1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_fix_s1_rise) val={vdd/2} rise=1
.meas tran fix_s1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_fix_s1_fall) val={vdd/2} fall=1

.control
set num_threads=1
.endc

.end
