* squarer block bench: duty cycle, edge counts and supply current at 12 and 30 MHz, tt corner

* corner (slow: ss, .temp -40, supply=1.71, level=0.40; fast: ff, .temp 85, supply=1.89, level=0.55)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 level=0.45

.include ../../build/squarer.spice

* supply, en stepping high at 100 ns
Vdd vdd 0 {supply}
Ven en 0 pwl(0 0 100n 0 101n {supply})

* follower output at its DC level through 1 kOhm, with the ADC's 1 pF on it
Vlevel vl 0 {level}
Vsig vs vl dc 0 ac 1 sin(0 16m 12e6)
Rsource vs in 1k
Cadc in 0 1p

Xsq in en out vdd 0 squarer

.control
set num_threads=1
let window_start = 1.1u
let window_end = 3.1u

* high-pass corner at the first stage input, en held high
alter @Ven[pwl] = [ 0 1.8 1 1.8 ]
op
ac dec 20 1e5 1e9
let coupling = db(v(xsq.x)/v(in))
meas ac coupling_max max coupling
meas ac highpass_corner when coupling=coupling_max-3 rise=1
let highpass_mhz = highpass_corner / 1e6
print coupling_max highpass_mhz
alter @Ven[pwl] = [ 0 0 100n 0 101n 1.8 ]

* 34 and 60 mVpp at v2, 0.95 of it at vout
foreach amplitude 0.016 0.0285
foreach frequency 12e6 30e6
  alter @Vsig[sin] = [ 0 $amplitude $frequency ]
  save v(out) v(in) v(vdd) i(Vdd)
  tran 0.05n 3.1u 0 0.05n
  meas tran in_max max v(in) from=window_start to=window_end
  meas tran in_min min v(in) from=window_start to=window_end
  let input_mvpp = (in_max - in_min) * 1e3

  * supply current before and after en
  meas tran idd_off avg i(Vdd) from=20n to=95n
  meas tran idd_on avg i(Vdd) from=window_start to=window_end
  let idle_na = -idd_off * 1e9
  let active_ua = -idd_on * 1e6
  meas tran out_idle max v(out) from=20n to=95n
  print input_mvpp idle_na active_ua out_idle

  * Edges at both bridge thresholds and the duty cycle, from 1 us after en. An edge right at
  * the window start can count at one threshold and not at the other, so a difference of one
  * between edges_low and edges_high is a boundary effect. duty_start covers the first 0.5 us.
  linearize v(out) v(vdd)
  let vdd_level = v(vdd)[0]
  let first = floor(window_start/0.05n)
  let last = length(time) - 2
  let level = v(out)[first,last]
  let low_side = level gt 0.35*vdd_level
  let high_side = level gt 0.65*vdd_level
  let points = length(level)
  let edges_low = mean(abs(low_side[1,points-1] - low_side[0,points-2])) * (points - 1)
  let edges_high = mean(abs(high_side[1,points-1] - high_side[0,points-2])) * (points - 1)
  let edges_expected = 2 * $frequency * (window_end - window_start)
  let duty = 100 * mean(level gt 0.5*vdd_level)
  let duty_start = 100 * mean(level[0,floor(0.5u/0.05n)] gt 0.5*vdd_level)
  print edges_expected edges_low edges_high duty duty_start
  destroy all
end
end
.endc
.end
