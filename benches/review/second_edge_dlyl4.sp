DLYL4_1 second-edge delay against the interval between input edges, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include cells.inc
.temp 25
* Tight tolerances let the long runs use a coarse step limit and still place
* the output edges to about 1 ps.
.options reltol=1e-4 trtol=1

* EDGES
* Edge times are 20 % to 80 %, as in the kit Liberty, so every ramp is the time over 0.6.
.param vdd=1.2
.param ramp={0.0966n/0.6}
.param gap=1n

* STIMULUS
* The first edge of each pair starts from the DC state and gives the single-edge delay.
VDD vdd 0 {vdd}
VFR a_fall_rise 0 PWL(0 {vdd} 0.2n {vdd} {0.2n+ramp} 0 {0.2n+gap} 0 {0.2n+gap+ramp} {vdd})
VRF a_rise_fall 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd} {0.2n+gap} {vdd} {0.2n+gap+ramp} 0)

* CELLS
XFR x_fall_rise a_fall_rise vdd 0 DLYL4_1
XRF x_rise_fall a_rise_fall vdd 0 DLYL4_1
CFR x_fall_rise 0 5f
CRF x_rise_fall 0 5f

.control
set num_threads=1

* SHORT INTERVALS
foreach gap 0.5n 1n 1.25n 1.5n 2n 2.25n 2.5n 2.75n 3n 3.5n 4n 4.25n 4.5n 5n 6n 8n 10n 15n 20n 40n
  alterparam gap = $gap
  reset
  let stop = $gap + 5n
  tran 10p $&stop 0 10p
  echo "gap = $gap"
  meas tran fall_rise_min min v(x_fall_rise) from=0.2n to=$&stop
  meas tran rise_fall_max max v(x_rise_fall) from=0.2n to=$&stop
  if fall_rise_min < 0.6
    meas tran first_fall trig v(a_fall_rise) val=0.6 fall=1 targ v(x_fall_rise) val=0.6 fall=1
    meas tran second_rise trig v(a_fall_rise) val=0.6 rise=1 targ v(x_fall_rise) val=0.6 rise=1
  else
    echo "fall_rise_pulse = filtered"
  end
  if rise_fall_max > 0.6
    meas tran first_rise trig v(a_rise_fall) val=0.6 rise=1 targ v(x_rise_fall) val=0.6 rise=1
    meas tran second_fall trig v(a_rise_fall) val=0.6 fall=1 targ v(x_rise_fall) val=0.6 fall=1
  else
    echo "rise_fall_pulse = filtered"
  end
end

* LONG INTERVALS
* The step limit grows with the interval to keep the run short, so compare a long
* run's second edges with its own first edges, which see the same limit.
foreach gap 100n 1u 10u 100u
  alterparam gap = $gap
  reset
  let stop = $gap + 5n
  let step = $gap / 1e4
  if step < 10p
    let step = 10p
  end
  tran 10p $&stop 0 $&step
  echo "long_gap = $gap"
  meas tran fall_rise_min min v(x_fall_rise) from=0.2n to=$&stop
  meas tran rise_fall_max max v(x_rise_fall) from=0.2n to=$&stop
  if fall_rise_min < 0.6
    meas tran first_fall trig v(a_fall_rise) val=0.6 fall=1 targ v(x_fall_rise) val=0.6 fall=1
    meas tran second_rise trig v(a_fall_rise) val=0.6 rise=1 targ v(x_fall_rise) val=0.6 rise=1
  else
    echo "fall_rise_pulse = filtered"
  end
  if rise_fall_max > 0.6
    meas tran first_rise trig v(a_rise_fall) val=0.6 rise=1 targ v(x_rise_fall) val=0.6 rise=1
    meas tran second_fall trig v(a_rise_fall) val=0.6 fall=1 targ v(x_rise_fall) val=0.6 fall=1
  else
    echo "rise_fall_pulse = filtered"
  end
end

.endc

.end
