DLYS2_1 and DLYS4_1 delay for first-stage PMOS width 0.15, 0.30 and 0.45 um, tt 1.2 V 25 C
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

* CELLS
Xdlys2_1_wp015_rise x_dlys2_1_wp015_rise a_rise vdd 0 DLYS2_1 wn=0.15u wp=0.15u
Cdlys2_1_wp015_rise x_dlys2_1_wp015_rise 0 5f
Xdlys2_1_wp015_fall x_dlys2_1_wp015_fall a_fall vdd 0 DLYS2_1 wn=0.15u wp=0.15u
Cdlys2_1_wp015_fall x_dlys2_1_wp015_fall 0 5f

Xdlys2_1_wp030_rise x_dlys2_1_wp030_rise a_rise vdd 0 DLYS2_1 wn=0.15u wp=0.30u
Cdlys2_1_wp030_rise x_dlys2_1_wp030_rise 0 5f
Xdlys2_1_wp030_fall x_dlys2_1_wp030_fall a_fall vdd 0 DLYS2_1 wn=0.15u wp=0.30u
Cdlys2_1_wp030_fall x_dlys2_1_wp030_fall 0 5f

Xdlys2_1_wp045_rise x_dlys2_1_wp045_rise a_rise vdd 0 DLYS2_1 wn=0.15u wp=0.45u
Cdlys2_1_wp045_rise x_dlys2_1_wp045_rise 0 5f
Xdlys2_1_wp045_fall x_dlys2_1_wp045_fall a_fall vdd 0 DLYS2_1 wn=0.15u wp=0.45u
Cdlys2_1_wp045_fall x_dlys2_1_wp045_fall 0 5f

Xdlys4_1_wp015_rise x_dlys4_1_wp015_rise a_rise vdd 0 DLYS4_1 wn=0.15u wp=0.15u
Cdlys4_1_wp015_rise x_dlys4_1_wp015_rise 0 5f
Xdlys4_1_wp015_fall x_dlys4_1_wp015_fall a_fall vdd 0 DLYS4_1 wn=0.15u wp=0.15u
Cdlys4_1_wp015_fall x_dlys4_1_wp015_fall 0 5f

Xdlys4_1_wp030_rise x_dlys4_1_wp030_rise a_rise vdd 0 DLYS4_1 wn=0.15u wp=0.30u
Cdlys4_1_wp030_rise x_dlys4_1_wp030_rise 0 5f
Xdlys4_1_wp030_fall x_dlys4_1_wp030_fall a_fall vdd 0 DLYS4_1 wn=0.15u wp=0.30u
Cdlys4_1_wp030_fall x_dlys4_1_wp030_fall 0 5f

Xdlys4_1_wp045_rise x_dlys4_1_wp045_rise a_rise vdd 0 DLYS4_1 wn=0.15u wp=0.45u
Cdlys4_1_wp045_rise x_dlys4_1_wp045_rise 0 5f
Xdlys4_1_wp045_fall x_dlys4_1_wp045_fall a_fall vdd 0 DLYS4_1 wn=0.15u wp=0.45u
Cdlys4_1_wp045_fall x_dlys4_1_wp045_fall 0 5f

.tran 1p 1.5n

* DELAY, 50 % TO 50 %
.meas tran dlys2_1_wp015_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys2_1_wp015_rise) val={vdd/2} rise=1
.meas tran dlys2_1_wp015_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys2_1_wp015_fall) val={vdd/2} fall=1
.meas tran dlys2_1_wp030_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys2_1_wp030_rise) val={vdd/2} rise=1
.meas tran dlys2_1_wp030_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys2_1_wp030_fall) val={vdd/2} fall=1
.meas tran dlys2_1_wp045_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys2_1_wp045_rise) val={vdd/2} rise=1
.meas tran dlys2_1_wp045_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys2_1_wp045_fall) val={vdd/2} fall=1
.meas tran dlys4_1_wp015_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys4_1_wp015_rise) val={vdd/2} rise=1
.meas tran dlys4_1_wp015_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys4_1_wp015_fall) val={vdd/2} fall=1
.meas tran dlys4_1_wp030_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys4_1_wp030_rise) val={vdd/2} rise=1
.meas tran dlys4_1_wp030_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys4_1_wp030_fall) val={vdd/2} fall=1
.meas tran dlys4_1_wp045_rise trig v(a_rise) val={vdd/2} rise=1 targ v(x_dlys4_1_wp045_rise) val={vdd/2} rise=1
.meas tran dlys4_1_wp045_fall trig v(a_fall) val={vdd/2} fall=1 targ v(x_dlys4_1_wp045_fall) val={vdd/2} fall=1

* OUTPUT TRANSITION, 20 % TO 80 %
.meas tran dlys2_1_wp015_rise_tran trig v(x_dlys2_1_wp015_rise) val={0.2*vdd} rise=1 targ v(x_dlys2_1_wp015_rise) val={0.8*vdd} rise=1
.meas tran dlys2_1_wp015_fall_tran trig v(x_dlys2_1_wp015_fall) val={0.8*vdd} fall=1 targ v(x_dlys2_1_wp015_fall) val={0.2*vdd} fall=1
.meas tran dlys2_1_wp030_rise_tran trig v(x_dlys2_1_wp030_rise) val={0.2*vdd} rise=1 targ v(x_dlys2_1_wp030_rise) val={0.8*vdd} rise=1
.meas tran dlys2_1_wp030_fall_tran trig v(x_dlys2_1_wp030_fall) val={0.8*vdd} fall=1 targ v(x_dlys2_1_wp030_fall) val={0.2*vdd} fall=1
.meas tran dlys2_1_wp045_rise_tran trig v(x_dlys2_1_wp045_rise) val={0.2*vdd} rise=1 targ v(x_dlys2_1_wp045_rise) val={0.8*vdd} rise=1
.meas tran dlys2_1_wp045_fall_tran trig v(x_dlys2_1_wp045_fall) val={0.8*vdd} fall=1 targ v(x_dlys2_1_wp045_fall) val={0.2*vdd} fall=1
.meas tran dlys4_1_wp015_rise_tran trig v(x_dlys4_1_wp015_rise) val={0.2*vdd} rise=1 targ v(x_dlys4_1_wp015_rise) val={0.8*vdd} rise=1
.meas tran dlys4_1_wp015_fall_tran trig v(x_dlys4_1_wp015_fall) val={0.8*vdd} fall=1 targ v(x_dlys4_1_wp015_fall) val={0.2*vdd} fall=1
.meas tran dlys4_1_wp030_rise_tran trig v(x_dlys4_1_wp030_rise) val={0.2*vdd} rise=1 targ v(x_dlys4_1_wp030_rise) val={0.8*vdd} rise=1
.meas tran dlys4_1_wp030_fall_tran trig v(x_dlys4_1_wp030_fall) val={0.8*vdd} fall=1 targ v(x_dlys4_1_wp030_fall) val={0.2*vdd} fall=1
.meas tran dlys4_1_wp045_rise_tran trig v(x_dlys4_1_wp045_rise) val={0.2*vdd} rise=1 targ v(x_dlys4_1_wp045_rise) val={0.8*vdd} rise=1
.meas tran dlys4_1_wp045_fall_tran trig v(x_dlys4_1_wp045_fall) val={0.8*vdd} fall=1 targ v(x_dlys4_1_wp045_fall) val={0.2*vdd} fall=1

.control
set num_threads=1
.endc

.end
