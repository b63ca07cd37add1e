PDLY2_1 select glitch, planned and with A.T1 term, ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include cells.inc
.temp 125

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so every ramp is the time over 0.6.
.param vdd=1.08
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
XPF x_plan_fast a s_fast vdd 0 PDLY2_1
XFF x_fix_fast a s_fast vdd 0 PDLY2_1_FIX
XP1 x_plan_1n a s_1n vdd 0 PDLY2_1
XF1 x_fix_1n a s_1n vdd 0 PDLY2_1_FIX
XP2 x_plan_2n5 a s_2n5 vdd 0 PDLY2_1
XF2 x_fix_2n5 a s_2n5 vdd 0 PDLY2_1_FIX
CPF x_plan_fast 0 5f
CFF x_fix_fast 0 5f
CP1 x_plan_1n 0 5f
CF1 x_fix_1n 0 5f
CP2 x_plan_2n5 0 5f
CF2 x_fix_2n5 0 5f

.tran 20p 45n

* A HIGH, S FALLING
.meas tran plan_fast_a1_sfall_min min v(x_plan_fast) from=1n to=9n
.meas tran fix_fast_a1_sfall_min min v(x_fix_fast) from=1n to=9n
.meas tran plan_1n_a1_sfall_min min v(x_plan_1n) from=1n to=9n
.meas tran fix_1n_a1_sfall_min min v(x_fix_1n) from=1n to=9n
.meas tran plan_2n5_a1_sfall_min min v(x_plan_2n5) from=1n to=9n
.meas tran fix_2n5_a1_sfall_min min v(x_fix_2n5) from=1n to=9n
.meas tran plan_fast_a1_sfall_zmax max v(xpf.z) from=1n to=9n
.meas tran fix_fast_a1_sfall_zmax max v(xff.z) from=1n to=9n
.meas tran plan_1n_a1_sfall_zmax max v(xp1.z) from=1n to=9n
.meas tran fix_1n_a1_sfall_zmax max v(xf1.z) from=1n to=9n
.meas tran plan_2n5_a1_sfall_zmax max v(xp2.z) from=1n to=9n
.meas tran fix_2n5_a1_sfall_zmax max v(xf2.z) from=1n to=9n

* A HIGH, S RISING
.meas tran plan_fast_a1_srise_min min v(x_plan_fast) from=10n to=19n
.meas tran fix_fast_a1_srise_min min v(x_fix_fast) from=10n to=19n
.meas tran plan_1n_a1_srise_min min v(x_plan_1n) from=10n to=19n
.meas tran fix_1n_a1_srise_min min v(x_fix_1n) from=10n to=19n
.meas tran plan_2n5_a1_srise_min min v(x_plan_2n5) from=10n to=19n
.meas tran fix_2n5_a1_srise_min min v(x_fix_2n5) from=10n to=19n
.meas tran plan_fast_a1_srise_zmax max v(xpf.z) from=10n to=19n
.meas tran fix_fast_a1_srise_zmax max v(xff.z) from=10n to=19n
.meas tran plan_1n_a1_srise_zmax max v(xp1.z) from=10n to=19n
.meas tran fix_1n_a1_srise_zmax max v(xf1.z) from=10n to=19n
.meas tran plan_2n5_a1_srise_zmax max v(xp2.z) from=10n to=19n
.meas tran fix_2n5_a1_srise_zmax max v(xf2.z) from=10n to=19n

* A LOW, S FALLING
.meas tran plan_fast_a0_sfall_max max v(x_plan_fast) from=25n to=34n
.meas tran fix_fast_a0_sfall_max max v(x_fix_fast) from=25n to=34n
.meas tran plan_1n_a0_sfall_max max v(x_plan_1n) from=25n to=34n
.meas tran fix_1n_a0_sfall_max max v(x_fix_1n) from=25n to=34n
.meas tran plan_2n5_a0_sfall_max max v(x_plan_2n5) from=25n to=34n
.meas tran fix_2n5_a0_sfall_max max v(x_fix_2n5) from=25n to=34n
.meas tran plan_fast_a0_sfall_zmin min v(xpf.z) from=25n to=34n
.meas tran fix_fast_a0_sfall_zmin min v(xff.z) from=25n to=34n
.meas tran plan_1n_a0_sfall_zmin min v(xp1.z) from=25n to=34n
.meas tran fix_1n_a0_sfall_zmin min v(xf1.z) from=25n to=34n
.meas tran plan_2n5_a0_sfall_zmin min v(xp2.z) from=25n to=34n
.meas tran fix_2n5_a0_sfall_zmin min v(xf2.z) from=25n to=34n

* A LOW, S RISING
.meas tran plan_fast_a0_srise_max max v(x_plan_fast) from=35n to=45n
.meas tran fix_fast_a0_srise_max max v(x_fix_fast) from=35n to=45n
.meas tran plan_1n_a0_srise_max max v(x_plan_1n) from=35n to=45n
.meas tran fix_1n_a0_srise_max max v(x_fix_1n) from=35n to=45n
.meas tran plan_2n5_a0_srise_max max v(x_plan_2n5) from=35n to=45n
.meas tran fix_2n5_a0_srise_max max v(x_fix_2n5) from=35n to=45n
.meas tran plan_fast_a0_srise_zmin min v(xpf.z) from=35n to=45n
.meas tran fix_fast_a0_srise_zmin min v(xff.z) from=35n to=45n
.meas tran plan_1n_a0_srise_zmin min v(xp1.z) from=35n to=45n
.meas tran fix_1n_a0_srise_zmin min v(xf1.z) from=35n to=45n
.meas tran plan_2n5_a0_srise_zmin min v(xp2.z) from=35n to=45n
.meas tran fix_2n5_a0_srise_zmin min v(xf2.z) from=35n to=45n

.control
set num_threads=1
.endc

.end
