Chains of delay cells for 400 ps on both edges, 5 fF on the last output, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include cells.inc
.include sg13g2_stdcell.spice
.temp 25

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so every ramp is the time over 0.6.
.param vdd=1.2
.param ramp={0.0966n/0.6}

* STIMULUS
* Each edge has its own chain, so every edge starts from the DC state.
VDD vdd 0 {vdd}
VAR a_rise 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd})
VAF a_fall 0 PWL(0 {vdd} 0.2n {vdd} {0.2n+ramp} 0)

* CHAINS
* Inner cells see only the next cell's input, as they would in a hold-fix chain.
Xdlys2_1_x3_rise_1 dlys2_1_x3_rise_1 a_rise vdd 0 DLYS2_1
Xdlys2_1_x3_rise_2 dlys2_1_x3_rise_2 dlys2_1_x3_rise_1 vdd 0 DLYS2_1
Xdlys2_1_x3_rise_3 x_dlys2_1_x3_rise dlys2_1_x3_rise_2 vdd 0 DLYS2_1
Cdlys2_1_x3_rise x_dlys2_1_x3_rise 0 5f
Xdlys2_1_x3_fall_1 dlys2_1_x3_fall_1 a_fall vdd 0 DLYS2_1
Xdlys2_1_x3_fall_2 dlys2_1_x3_fall_2 dlys2_1_x3_fall_1 vdd 0 DLYS2_1
Xdlys2_1_x3_fall_3 x_dlys2_1_x3_fall dlys2_1_x3_fall_2 vdd 0 DLYS2_1
Cdlys2_1_x3_fall x_dlys2_1_x3_fall 0 5f

Xdlys4_1_x2_rise_1 dlys4_1_x2_rise_1 a_rise vdd 0 DLYS4_1
Xdlys4_1_x2_rise_2 x_dlys4_1_x2_rise dlys4_1_x2_rise_1 vdd 0 DLYS4_1
Cdlys4_1_x2_rise x_dlys4_1_x2_rise 0 5f
Xdlys4_1_x2_fall_1 dlys4_1_x2_fall_1 a_fall vdd 0 DLYS4_1
Xdlys4_1_x2_fall_2 x_dlys4_1_x2_fall dlys4_1_x2_fall_1 vdd 0 DLYS4_1
Cdlys4_1_x2_fall x_dlys4_1_x2_fall 0 5f

Xdlys4_1_wp045_x2_rise_1 dlys4_1_wp045_x2_rise_1 a_rise vdd 0 DLYS4_1 wn=0.15u wp=0.45u
Xdlys4_1_wp045_x2_rise_2 x_dlys4_1_wp045_x2_rise dlys4_1_wp045_x2_rise_1 vdd 0 DLYS4_1 wn=0.15u wp=0.45u
Cdlys4_1_wp045_x2_rise x_dlys4_1_wp045_x2_rise 0 5f
Xdlys4_1_wp045_x2_fall_1 dlys4_1_wp045_x2_fall_1 a_fall vdd 0 DLYS4_1 wn=0.15u wp=0.45u
Xdlys4_1_wp045_x2_fall_2 x_dlys4_1_wp045_x2_fall dlys4_1_wp045_x2_fall_1 vdd 0 DLYS4_1 wn=0.15u wp=0.45u
Cdlys4_1_wp045_x2_fall x_dlys4_1_wp045_x2_fall 0 5f

Xbuf_1_x5_rise_1 buf_1_x5_rise_1 a_rise vdd 0 sg13g2_buf_1
Xbuf_1_x5_rise_2 buf_1_x5_rise_2 buf_1_x5_rise_1 vdd 0 sg13g2_buf_1
Xbuf_1_x5_rise_3 buf_1_x5_rise_3 buf_1_x5_rise_2 vdd 0 sg13g2_buf_1
Xbuf_1_x5_rise_4 buf_1_x5_rise_4 buf_1_x5_rise_3 vdd 0 sg13g2_buf_1
Xbuf_1_x5_rise_5 x_buf_1_x5_rise buf_1_x5_rise_4 vdd 0 sg13g2_buf_1
Cbuf_1_x5_rise x_buf_1_x5_rise 0 5f
Xbuf_1_x5_fall_1 buf_1_x5_fall_1 a_fall vdd 0 sg13g2_buf_1
Xbuf_1_x5_fall_2 buf_1_x5_fall_2 buf_1_x5_fall_1 vdd 0 sg13g2_buf_1
Xbuf_1_x5_fall_3 buf_1_x5_fall_3 buf_1_x5_fall_2 vdd 0 sg13g2_buf_1
Xbuf_1_x5_fall_4 buf_1_x5_fall_4 buf_1_x5_fall_3 vdd 0 sg13g2_buf_1
Xbuf_1_x5_fall_5 x_buf_1_x5_fall buf_1_x5_fall_4 vdd 0 sg13g2_buf_1
Cbuf_1_x5_fall x_buf_1_x5_fall 0 5f

Xdlygate4sd1_1_x3_rise_1 dlygate4sd1_1_x3_rise_1 a_rise vdd 0 sg13g2_dlygate4sd1_1
Xdlygate4sd1_1_x3_rise_2 dlygate4sd1_1_x3_rise_2 dlygate4sd1_1_x3_rise_1 vdd 0 sg13g2_dlygate4sd1_1
Xdlygate4sd1_1_x3_rise_3 x_dlygate4sd1_1_x3_rise dlygate4sd1_1_x3_rise_2 vdd 0 sg13g2_dlygate4sd1_1
Cdlygate4sd1_1_x3_rise x_dlygate4sd1_1_x3_rise 0 5f
Xdlygate4sd1_1_x3_fall_1 dlygate4sd1_1_x3_fall_1 a_fall vdd 0 sg13g2_dlygate4sd1_1
Xdlygate4sd1_1_x3_fall_2 dlygate4sd1_1_x3_fall_2 dlygate4sd1_1_x3_fall_1 vdd 0 sg13g2_dlygate4sd1_1
Xdlygate4sd1_1_x3_fall_3 x_dlygate4sd1_1_x3_fall dlygate4sd1_1_x3_fall_2 vdd 0 sg13g2_dlygate4sd1_1
Cdlygate4sd1_1_x3_fall x_dlygate4sd1_1_x3_fall 0 5f

Xdlygate4sd2_1_x2_rise_1 dlygate4sd2_1_x2_rise_1 a_rise vdd 0 sg13g2_dlygate4sd2_1
Xdlygate4sd2_1_x2_rise_2 x_dlygate4sd2_1_x2_rise dlygate4sd2_1_x2_rise_1 vdd 0 sg13g2_dlygate4sd2_1
Cdlygate4sd2_1_x2_rise x_dlygate4sd2_1_x2_rise 0 5f
Xdlygate4sd2_1_x2_fall_1 dlygate4sd2_1_x2_fall_1 a_fall vdd 0 sg13g2_dlygate4sd2_1
Xdlygate4sd2_1_x2_fall_2 x_dlygate4sd2_1_x2_fall dlygate4sd2_1_x2_fall_1 vdd 0 sg13g2_dlygate4sd2_1
Cdlygate4sd2_1_x2_fall x_dlygate4sd2_1_x2_fall 0 5f

Xdlygate4sd3_1_x1_rise_1 x_dlygate4sd3_1_x1_rise a_rise vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_x1_rise x_dlygate4sd3_1_x1_rise 0 5f
Xdlygate4sd3_1_x1_fall_1 x_dlygate4sd3_1_x1_fall a_fall vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_x1_fall x_dlygate4sd3_1_x1_fall 0 5f

Xdlygate4sd3_1_x2_rise_1 dlygate4sd3_1_x2_rise_1 a_rise vdd 0 sg13g2_dlygate4sd3_1
Xdlygate4sd3_1_x2_rise_2 x_dlygate4sd3_1_x2_rise dlygate4sd3_1_x2_rise_1 vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_x2_rise x_dlygate4sd3_1_x2_rise 0 5f
Xdlygate4sd3_1_x2_fall_1 dlygate4sd3_1_x2_fall_1 a_fall vdd 0 sg13g2_dlygate4sd3_1
Xdlygate4sd3_1_x2_fall_2 x_dlygate4sd3_1_x2_fall dlygate4sd3_1_x2_fall_1 vdd 0 sg13g2_dlygate4sd3_1
Cdlygate4sd3_1_x2_fall x_dlygate4sd3_1_x2_fall 0 5f

.tran 1p 2n

* DELAY, 50 % TO 50 %
.meas tran dlys2_1_x3_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys2_1_x3_rise) val={vdd/2} rise=1
.meas tran dlys2_1_x3_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys2_1_x3_fall) val={vdd/2} fall=1
.meas tran dlys4_1_x2_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys4_1_x2_rise) val={vdd/2} rise=1
.meas tran dlys4_1_x2_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys4_1_x2_fall) val={vdd/2} fall=1
.meas tran dlys4_1_wp045_x2_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys4_1_wp045_x2_rise) val={vdd/2} rise=1
.meas tran dlys4_1_wp045_x2_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys4_1_wp045_x2_fall) val={vdd/2} fall=1
.meas tran buf_1_x5_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_buf_1_x5_rise) val={vdd/2} rise=1
.meas tran buf_1_x5_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_buf_1_x5_fall) val={vdd/2} fall=1
.meas tran dlygate4sd1_1_x3_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd1_1_x3_rise) val={vdd/2} rise=1
.meas tran dlygate4sd1_1_x3_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd1_1_x3_fall) val={vdd/2} fall=1
.meas tran dlygate4sd2_1_x2_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd2_1_x2_rise) val={vdd/2} rise=1
.meas tran dlygate4sd2_1_x2_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd2_1_x2_fall) val={vdd/2} fall=1
.meas tran dlygate4sd3_1_x1_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd3_1_x1_rise) val={vdd/2} rise=1
.meas tran dlygate4sd3_1_x1_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd3_1_x1_fall) val={vdd/2} fall=1
.meas tran dlygate4sd3_1_x2_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlygate4sd3_1_x2_rise) val={vdd/2} rise=1
.meas tran dlygate4sd3_1_x2_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlygate4sd3_1_x2_fall) val={vdd/2} fall=1

.control
set num_threads=1
.endc

.end
