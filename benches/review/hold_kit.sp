Kit buffer and delay gates at the reference point, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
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

* CELLS
Xbuf_1_rise x_buf_1_rise a_rise vdd 0 sg13g2_buf_1
Cbuf_1_rise x_buf_1_rise 0 5f
Xbuf_1_fall x_buf_1_fall a_fall vdd 0 sg13g2_buf_1
Cbuf_1_fall x_buf_1_fall 0 5f

Xdlygate4sd1_1_rise x_dlygate4sd1_1_rise a_rise vdd 0 sg13g2_dlygate4sd1_1
Cdlygate4sd1_1_rise x_dlygate4sd1_1_rise 0 5f
Xdlygate4sd1_1_fall x_dlygate4sd1_1_fall a_fall vdd 0 sg13g2_dlygate4sd1_1
Cdlygate4sd1_1_fall x_dlygate4sd1_1_fall 0 5f

Xdlygate4sd2_1_rise x_dlygate4sd2_1_rise a_rise vdd 0 sg13g2_dlygate4sd2_1
Cdlygate4sd2_1_rise x_dlygate4sd2_1_rise 0 5f
Xdlygate4sd2_1_fall x_dlygate4sd2_1_fall a_fall vdd 0 sg13g2_dlygate4sd2_1
Cdlygate4sd2_1_fall x_dlygate4sd2_1_fall 0 5f

Xdlygate4sd3_1_rise x_dlygate4sd3_1_rise a_rise vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_rise x_dlygate4sd3_1_rise 0 5f
Xdlygate4sd3_1_fall x_dlygate4sd3_1_fall a_fall vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_fall x_dlygate4sd3_1_fall 0 5f

.tran 1p 1.5n

* DELAY, 50 % TO 50 %
.meas tran buf_1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_buf_1_rise) val={vdd/2} rise=1
.meas tran buf_1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_buf_1_fall) val={vdd/2} fall=1
.meas tran dlygate4sd1_1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd1_1_rise) val={vdd/2} rise=1
.meas tran dlygate4sd1_1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd1_1_fall) val={vdd/2} fall=1
.meas tran dlygate4sd2_1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd2_1_rise) val={vdd/2} rise=1
.meas tran dlygate4sd2_1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd2_1_fall) val={vdd/2} fall=1
.meas tran dlygate4sd3_1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd3_1_rise) val={vdd/2} rise=1
.meas tran dlygate4sd3_1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd3_1_fall) val={vdd/2} fall=1

* OUTPUT TRANSITION, 20 % TO 80 %
.meas tran buf_1_rise_tran trig v(x_buf_1_rise) val={0.2*vdd} rise=1 targ v(x_buf_1_rise) val={0.8*vdd} rise=1
.meas tran buf_1_fall_tran trig v(x_buf_1_fall) val={0.8*vdd} fall=1 targ v(x_buf_1_fall) val={0.2*vdd} fall=1
.meas tran dlygate4sd1_1_rise_tran trig v(x_dlygate4sd1_1_rise) val={0.2*vdd} rise=1 targ v(x_dlygate4sd1_1_rise) val={0.8*vdd} rise=1
.meas tran dlygate4sd1_1_fall_tran trig v(x_dlygate4sd1_1_fall) val={0.8*vdd} fall=1 targ v(x_dlygate4sd1_1_fall) val={0.2*vdd} fall=1
.meas tran dlygate4sd2_1_rise_tran trig v(x_dlygate4sd2_1_rise) val={0.2*vdd} rise=1 targ v(x_dlygate4sd2_1_rise) val={0.8*vdd} rise=1
.meas tran dlygate4sd2_1_fall_tran trig v(x_dlygate4sd2_1_fall) val={0.8*vdd} fall=1 targ v(x_dlygate4sd2_1_fall) val={0.2*vdd} fall=1
.meas tran dlygate4sd3_1_rise_tran trig v(x_dlygate4sd3_1_rise) val={0.2*vdd} rise=1 targ v(x_dlygate4sd3_1_rise) val={0.8*vdd} rise=1
.meas tran dlygate4sd3_1_fall_tran trig v(x_dlygate4sd3_1_fall) val={0.8*vdd} fall=1 targ v(x_dlygate4sd3_1_fall) val={0.2*vdd} fall=1

.control
set num_threads=1
.endc

.end
