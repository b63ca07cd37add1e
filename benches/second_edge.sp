Second edge of DLYS2_1, DLYS4_1 and PDLY2_1 after the opposite edge by the shortest data interval, 0.0966 ns and 23.4 fF a drive unit
* Written by benches/second_edge.py from the cells of signoff/bolt.toml and the shortest_interval_ns
* of each cell source. Run `.venv/bin/python benches/second_edge.py deck` to write it again.

VDD vdd 0 {vdd}

* DLYS2_1, A falls, then rises 0.55 ns later
Vdlys2_1_rise a_dlys2_1_rise 0 PWL(0 {vdd} 0.1n {vdd} 0.261n 0 0.65n 0 0.811n {vdd})
Xdlys2_1_rise x_dlys2_1_rise a_dlys2_1_rise vdd 0 DLYS2_1
Cdlys2_1_rise x_dlys2_1_rise 0 23.4f

* DLYS2_1, A rises, then falls 0.55 ns later
Vdlys2_1_fall a_dlys2_1_fall 0 PWL(0 0 0.1n 0 0.261n {vdd} 0.65n {vdd} 0.811n 0)
Xdlys2_1_fall x_dlys2_1_fall a_dlys2_1_fall vdd 0 DLYS2_1
Cdlys2_1_fall x_dlys2_1_fall 0 23.4f

* DLYS4_1, A falls, then rises 1.25 ns later
Vdlys4_1_rise a_dlys4_1_rise 0 PWL(0 {vdd} 0.1n {vdd} 0.261n 0 1.35n 0 1.511n {vdd})
Xdlys4_1_rise x_dlys4_1_rise a_dlys4_1_rise vdd 0 DLYS4_1
Cdlys4_1_rise x_dlys4_1_rise 0 23.4f

* DLYS4_1, A rises, then falls 1.25 ns later
Vdlys4_1_fall a_dlys4_1_fall 0 PWL(0 0 0.1n 0 0.261n {vdd} 1.35n {vdd} 1.511n 0)
Xdlys4_1_fall x_dlys4_1_fall a_dlys4_1_fall vdd 0 DLYS4_1
Cdlys4_1_fall x_dlys4_1_fall 0 23.4f

* PDLY2_1 when !S, A falls, then rises 1.65 ns later
Vpdly2_1_s0_rise a_pdly2_1_s0_rise 0 PWL(0 {vdd} 0.1n {vdd} 0.261n 0 1.75n 0 1.911n {vdd})
Xpdly2_1_s0_rise x_pdly2_1_s0_rise a_pdly2_1_s0_rise 0 vdd 0 PDLY2_1
Cpdly2_1_s0_rise x_pdly2_1_s0_rise 0 23.4f

* PDLY2_1 when !S, A rises, then falls 1.65 ns later
Vpdly2_1_s0_fall a_pdly2_1_s0_fall 0 PWL(0 0 0.1n 0 0.261n {vdd} 1.75n {vdd} 1.911n 0)
Xpdly2_1_s0_fall x_pdly2_1_s0_fall a_pdly2_1_s0_fall 0 vdd 0 PDLY2_1
Cpdly2_1_s0_fall x_pdly2_1_s0_fall 0 23.4f

* PDLY2_1 when S, A falls, then rises 1.65 ns later
Vpdly2_1_s1_rise a_pdly2_1_s1_rise 0 PWL(0 {vdd} 0.1n {vdd} 0.261n 0 1.75n 0 1.911n {vdd})
Xpdly2_1_s1_rise x_pdly2_1_s1_rise a_pdly2_1_s1_rise vdd vdd 0 PDLY2_1
Cpdly2_1_s1_rise x_pdly2_1_s1_rise 0 23.4f

* PDLY2_1 when S, A rises, then falls 1.65 ns later
Vpdly2_1_s1_fall a_pdly2_1_s1_fall 0 PWL(0 0 0.1n 0 0.261n {vdd} 1.75n {vdd} 1.911n 0)
Xpdly2_1_s1_fall x_pdly2_1_s1_fall a_pdly2_1_s1_fall vdd vdd 0 PDLY2_1
Cpdly2_1_s1_fall x_pdly2_1_s1_fall 0 23.4f

.tran 1p 5.008n 0 1p

* DELAY OF EACH SECOND EDGE
.meas tran dlys2_1_rise_delay trig v(a_dlys2_1_rise) val={0.5*vdd} rise=1 td=0.65n targ v(x_dlys2_1_rise) val={0.5*vdd} rise=1 td=0.65n
.meas tran dlys2_1_fall_delay trig v(a_dlys2_1_fall) val={0.5*vdd} fall=1 td=0.65n targ v(x_dlys2_1_fall) val={0.5*vdd} fall=1 td=0.65n
.meas tran dlys4_1_rise_delay trig v(a_dlys4_1_rise) val={0.5*vdd} rise=1 td=1.35n targ v(x_dlys4_1_rise) val={0.5*vdd} rise=1 td=1.35n
.meas tran dlys4_1_fall_delay trig v(a_dlys4_1_fall) val={0.5*vdd} fall=1 td=1.35n targ v(x_dlys4_1_fall) val={0.5*vdd} fall=1 td=1.35n
.meas tran pdly2_1_s0_rise_delay trig v(a_pdly2_1_s0_rise) val={0.5*vdd} rise=1 td=1.75n targ v(x_pdly2_1_s0_rise) val={0.5*vdd} rise=1 td=1.75n
.meas tran pdly2_1_s0_fall_delay trig v(a_pdly2_1_s0_fall) val={0.5*vdd} fall=1 td=1.75n targ v(x_pdly2_1_s0_fall) val={0.5*vdd} fall=1 td=1.75n
.meas tran pdly2_1_s1_rise_delay trig v(a_pdly2_1_s1_rise) val={0.5*vdd} rise=1 td=1.75n targ v(x_pdly2_1_s1_rise) val={0.5*vdd} rise=1 td=1.75n
.meas tran pdly2_1_s1_fall_delay trig v(a_pdly2_1_s1_fall) val={0.5*vdd} fall=1 td=1.75n targ v(x_pdly2_1_s1_fall) val={0.5*vdd} fall=1 td=1.75n

.end
