PDLY2_1 select glitch, as drawn and with A.T1 term, ff 1.32 V -40 C
.lib cornerMOSlv.lib mos_ff
.include cells.inc
.temp -40

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so every ramp is the time over 0.6.
.param vdd=1.32
.param ramp_a={0.0966n/0.6}
.param ramp_fast={0.0966n/0.6} ramp_1n={1n/0.6} ramp_2n5={2.5n/0.6}

* STIMULUS
* A high with S falling at 1 ns and rising at 10 ns, A low from 20 ns, S falling at 25 ns and rising at 35 ns.
VDD vdd 0 {vdd}
VA a 0 PWL(0 {vdd} 20n {vdd} {20n+ramp_a} 0)
VSF s_fast 0 PWL(0 {vdd} 1n {vdd} {1n+ramp_fast} 0 10n 0 {10n+ramp_fast} {vdd} 25n {vdd} {25n+ramp_fast} 0 35n 0 {35n+ramp_fast} {vdd})
VS1 s_1n 0 PWL(0 {vdd} 1n {vdd} {1n+ramp_1n} 0 10n 0 {10n+ramp_1n} {vdd} 25n {vdd} {25n+ramp_1n} 0 35n 0 {35n+ramp_1n} {vdd})
VS2 s_2n5 0 PWL(0 {vdd} 1n {vdd} {1n+ramp_2n5} 0 10n 0 {10n+ramp_2n5} {vdd} 25n {vdd} {25n+ramp_2n5} 0 35n 0 {35n+ramp_2n5} {vdd})

* CELLS
XDF x_drawn_fast a s_fast vdd 0 PDLY2_1
XFF x_fix_fast a s_fast vdd 0 PDLY2_1_FIX
XD1 x_drawn_1n a s_1n vdd 0 PDLY2_1
XF1 x_fix_1n a s_1n vdd 0 PDLY2_1_FIX
XD2 x_drawn_2n5 a s_2n5 vdd 0 PDLY2_1
XF2 x_fix_2n5 a s_2n5 vdd 0 PDLY2_1_FIX
CDF x_drawn_fast 0 5f
CFF x_fix_fast 0 5f
CD1 x_drawn_1n 0 5f
CF1 x_fix_1n 0 5f
CD2 x_drawn_2n5 0 5f
CF2 x_fix_2n5 0 5f

* A 20 ps step limit reads the Z peaks of the fast S edges 15 % to 21 % low. A 5 ps limit
* comes within 1.3 mV and 2.5 % of a 1 ps limit.
.tran 20p 45n 0 5p

* A HIGH, S FALLING
.meas tran drawn_fast_a1_sfall_min min v(x_drawn_fast) from=1n to=9n
.meas tran fix_fast_a1_sfall_min min v(x_fix_fast) from=1n to=9n
.meas tran drawn_1n_a1_sfall_min min v(x_drawn_1n) from=1n to=9n
.meas tran fix_1n_a1_sfall_min min v(x_fix_1n) from=1n to=9n
.meas tran drawn_2n5_a1_sfall_min min v(x_drawn_2n5) from=1n to=9n
.meas tran fix_2n5_a1_sfall_min min v(x_fix_2n5) from=1n to=9n
.meas tran drawn_fast_a1_sfall_zmax max v(xdf.z) from=1n to=9n
.meas tran fix_fast_a1_sfall_zmax max v(xff.z) from=1n to=9n
.meas tran drawn_1n_a1_sfall_zmax max v(xd1.z) from=1n to=9n
.meas tran fix_1n_a1_sfall_zmax max v(xf1.z) from=1n to=9n
.meas tran drawn_2n5_a1_sfall_zmax max v(xd2.z) from=1n to=9n
.meas tran fix_2n5_a1_sfall_zmax max v(xf2.z) from=1n to=9n

* A HIGH, S RISING
.meas tran drawn_fast_a1_srise_min min v(x_drawn_fast) from=10n to=19n
.meas tran fix_fast_a1_srise_min min v(x_fix_fast) from=10n to=19n
.meas tran drawn_1n_a1_srise_min min v(x_drawn_1n) from=10n to=19n
.meas tran fix_1n_a1_srise_min min v(x_fix_1n) from=10n to=19n
.meas tran drawn_2n5_a1_srise_min min v(x_drawn_2n5) from=10n to=19n
.meas tran fix_2n5_a1_srise_min min v(x_fix_2n5) from=10n to=19n
.meas tran drawn_fast_a1_srise_zmax max v(xdf.z) from=10n to=19n
.meas tran fix_fast_a1_srise_zmax max v(xff.z) from=10n to=19n
.meas tran drawn_1n_a1_srise_zmax max v(xd1.z) from=10n to=19n
.meas tran fix_1n_a1_srise_zmax max v(xf1.z) from=10n to=19n
.meas tran drawn_2n5_a1_srise_zmax max v(xd2.z) from=10n to=19n
.meas tran fix_2n5_a1_srise_zmax max v(xf2.z) from=10n to=19n

* A LOW, S FALLING
.meas tran drawn_fast_a0_sfall_max max v(x_drawn_fast) from=25n to=34n
.meas tran fix_fast_a0_sfall_max max v(x_fix_fast) from=25n to=34n
.meas tran drawn_1n_a0_sfall_max max v(x_drawn_1n) from=25n to=34n
.meas tran fix_1n_a0_sfall_max max v(x_fix_1n) from=25n to=34n
.meas tran drawn_2n5_a0_sfall_max max v(x_drawn_2n5) from=25n to=34n
.meas tran fix_2n5_a0_sfall_max max v(x_fix_2n5) from=25n to=34n
.meas tran drawn_fast_a0_sfall_zmin min v(xdf.z) from=25n to=34n
.meas tran fix_fast_a0_sfall_zmin min v(xff.z) from=25n to=34n
.meas tran drawn_1n_a0_sfall_zmin min v(xd1.z) from=25n to=34n
.meas tran fix_1n_a0_sfall_zmin min v(xf1.z) from=25n to=34n
.meas tran drawn_2n5_a0_sfall_zmin min v(xd2.z) from=25n to=34n
.meas tran fix_2n5_a0_sfall_zmin min v(xf2.z) from=25n to=34n

* A LOW, S RISING
.meas tran drawn_fast_a0_srise_max max v(x_drawn_fast) from=35n to=45n
.meas tran fix_fast_a0_srise_max max v(x_fix_fast) from=35n to=45n
.meas tran drawn_1n_a0_srise_max max v(x_drawn_1n) from=35n to=45n
.meas tran fix_1n_a0_srise_max max v(x_fix_1n) from=35n to=45n
.meas tran drawn_2n5_a0_srise_max max v(x_drawn_2n5) from=35n to=45n
.meas tran fix_2n5_a0_srise_max max v(x_fix_2n5) from=35n to=45n
.meas tran drawn_fast_a0_srise_zmin min v(xdf.z) from=35n to=45n
.meas tran fix_fast_a0_srise_zmin min v(xff.z) from=35n to=45n
.meas tran drawn_1n_a0_srise_zmin min v(xd1.z) from=35n to=45n
.meas tran fix_1n_a0_srise_zmin min v(xf1.z) from=35n to=45n
.meas tran drawn_2n5_a0_srise_zmin min v(xd2.z) from=35n to=45n
.meas tran fix_2n5_a0_srise_zmin min v(xf2.z) from=35n to=45n

.control
set num_threads=1
.endc

.end
