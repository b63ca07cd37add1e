PDLY2_1 select glitch at X, S changing with A held high and low

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so every ramp is the time over 0.6.
.param ramp_a={0.0966n/0.6}
.param ramp_fast={0.0966n/0.6} ramp_1n={1n/0.6} ramp_2n5={2.5n/0.6}

* STIMULUS
* S first switches down and up once with A high, and again after A falls at 80 ns, so every
* measured S edge follows the opposite edge by 10 ns. Z_p0 floats while S and T1 are high, and
* 10 ns after S rises it sits well above its DC level. The glitch at Z on the next falling S
* with a 1 ns or 2.5 ns edge is then larger than from the DC state. Each measure window runs
* from the start of its S edge to 8 ns later.
VDD vdd 0 {vdd}
VA a 0 PWL(0 {vdd} 80n {vdd} {80n+ramp_a} 0)
VS s 0 PWL(0 {vdd}
+ 1n {vdd} {1n+ramp_fast} 0 11n 0 {11n+ramp_fast} {vdd}
+ 21n {vdd} {21n+ramp_fast} 0 31n 0 {31n+ramp_fast} {vdd}
+ 41n {vdd} {41n+ramp_1n} 0 51n 0 {51n+ramp_1n} {vdd}
+ 61n {vdd} {61n+ramp_2n5} 0 71n 0 {71n+ramp_2n5} {vdd}
+ 85n {vdd} {85n+ramp_fast} 0 95n 0 {95n+ramp_fast} {vdd}
+ 105n {vdd} {105n+ramp_fast} 0 115n 0 {115n+ramp_fast} {vdd}
+ 125n {vdd} {125n+ramp_1n} 0 135n 0 {135n+ramp_1n} {vdd}
+ 145n {vdd} {145n+ramp_2n5} 0 155n 0 {155n+ramp_2n5} {vdd})

XDUT x a s vdd 0 PDLY2_1
CX x 0 5f

* A 20 ps step limit reads the Z peaks of the fast S edges 15 % to 21 % low. A 5 ps limit
* comes within 1.3 mV and 2.5 % of a 1 ps limit, and it stays fixed for every corner and netlist.
.tran 20p 164n 0 5p

* X, A HIGH
.meas tran x_a1_sfall_fast_mv max par('1000*(v(vdd)-v(x))') from=21n to=29n
.meas tran x_a1_srise_fast_mv max par('1000*(v(vdd)-v(x))') from=31n to=39n
.meas tran x_a1_sfall_1n_mv max par('1000*(v(vdd)-v(x))') from=41n to=49n
.meas tran x_a1_srise_1n_mv max par('1000*(v(vdd)-v(x))') from=51n to=59n
.meas tran x_a1_sfall_2n5_mv max par('1000*(v(vdd)-v(x))') from=61n to=69n
.meas tran x_a1_srise_2n5_mv max par('1000*(v(vdd)-v(x))') from=71n to=79n

* X, A LOW
.meas tran x_a0_sfall_fast_mv max par('1000*v(x)') from=105n to=113n
.meas tran x_a0_srise_fast_mv max par('1000*v(x)') from=115n to=123n
.meas tran x_a0_sfall_1n_mv max par('1000*v(x)') from=125n to=133n
.meas tran x_a0_srise_1n_mv max par('1000*v(x)') from=135n to=143n
.meas tran x_a0_sfall_2n5_mv max par('1000*v(x)') from=145n to=153n
.meas tran x_a0_srise_2n5_mv max par('1000*v(x)') from=155n to=163n

* Z, A HIGH
.meas tran z_a1_sfall_fast_mv max par('1000*v(xdut.z)') from=21n to=29n
.meas tran z_a1_srise_fast_mv max par('1000*v(xdut.z)') from=31n to=39n
.meas tran z_a1_sfall_1n_mv max par('1000*v(xdut.z)') from=41n to=49n
.meas tran z_a1_srise_1n_mv max par('1000*v(xdut.z)') from=51n to=59n
.meas tran z_a1_sfall_2n5_mv max par('1000*v(xdut.z)') from=61n to=69n
.meas tran z_a1_srise_2n5_mv max par('1000*v(xdut.z)') from=71n to=79n

* Z, A LOW
.meas tran z_a0_sfall_fast_mv max par('1000*(v(vdd)-v(xdut.z))') from=105n to=113n
.meas tran z_a0_srise_fast_mv max par('1000*(v(vdd)-v(xdut.z))') from=115n to=123n
.meas tran z_a0_sfall_1n_mv max par('1000*(v(vdd)-v(xdut.z))') from=125n to=133n
.meas tran z_a0_srise_1n_mv max par('1000*(v(vdd)-v(xdut.z))') from=135n to=143n
.meas tran z_a0_sfall_2n5_mv max par('1000*(v(vdd)-v(xdut.z))') from=145n to=153n
.meas tran z_a0_srise_2n5_mv max par('1000*(v(vdd)-v(xdut.z))') from=155n to=163n

* WORST CASE
.meas tran x_worst_mv param='max(max(max(x_a1_sfall_fast_mv, x_a1_srise_fast_mv), max(x_a1_sfall_1n_mv, x_a1_srise_1n_mv)),
+ max(max(x_a1_sfall_2n5_mv, x_a1_srise_2n5_mv), max(max(x_a0_sfall_fast_mv, x_a0_srise_fast_mv),
+ max(max(x_a0_sfall_1n_mv, x_a0_srise_1n_mv), max(x_a0_sfall_2n5_mv, x_a0_srise_2n5_mv)))))'
.meas tran z_worst_mv param='max(max(max(z_a1_sfall_fast_mv, z_a1_srise_fast_mv), max(z_a1_sfall_1n_mv, z_a1_srise_1n_mv)),
+ max(max(z_a1_sfall_2n5_mv, z_a1_srise_2n5_mv), max(max(z_a0_sfall_fast_mv, z_a0_srise_fast_mv),
+ max(max(z_a0_sfall_1n_mv, z_a0_srise_1n_mv), max(z_a0_sfall_2n5_mv, z_a0_srise_2n5_mv)))))'
.meas tran x_excursion_pct param='x_worst_mv/(10*vdd)'

.end
