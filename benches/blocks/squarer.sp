* squarer block bench: edge count, duty cycle and supply current at 13 and 30 MHz, tt corner

* corner (slow: ss, .temp -40, supply=1.71; fast: ff, .temp 85, supply=1.89)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../../build/squarer.spice

* supply, en stepping high at 100 ns
Vdd vdd 0 {supply}
Ven en 0 pwl(0 0 100n 0 101n {supply})

* 150 mVpp around 0.45 V through 1 kOhm
Vsig vs 0 dc 0.45 ac 1 sin(0.45 75m 13e6)
Rsource vs in 1k

Xsq in en out vdd 0 squarer

.control
set num_threads=1
let vdd_level = 1.8
let window_start = 1.1u
let window_end = 3.1u

* high-pass corner seen at the first inverter input, en held high
op
alter @Ven[pwl] = [ 0 1.8 1 1.8 ]
op
ac dec 20 1e4 1e9
let coupling = db(v(xsq.x)/v(in))
meas ac coupling_max max coupling
meas ac highpass_corner when coupling=coupling_max-3 rise=1
let highpass_mhz = highpass_corner / 1e6
print coupling_max highpass_mhz
alter @Ven[pwl] = [ 0 0 100n 0 101n 1.8 ]

foreach frequency 13e6 30e6
  alter @Vsig[sin] = [ 0.45 75m $frequency ]
  save v(out) v(xsq.x) i(Vdd)
  tran 0.05n 3.1u 0 0.05n

  * supply current before and after en
  meas tran idd_off avg i(Vdd) from=20n to=95n
  meas tran idd_on avg i(Vdd) from=window_start to=window_end
  let idle_na = -idd_off * 1e9
  let active_ua = -idd_on * 1e6
  meas tran out_idle max v(out) from=20n to=95n
  meas tran first_edge when v(out)=0.9 rise=1 from=100n
  let start_ns = (first_edge - 100n) * 1e9
  print idle_na active_ua out_idle start_ns

  * edges at both bridge thresholds and duty cycle over the window
  * An edge right at the window start can count at one threshold and not at the other,
  * so a difference of one between edges_low and edges_high is a boundary effect.
  linearize v(out)
  let first = floor(window_start/0.05n)
  let last = length(time) - 2
  let level = v(out)[first,last]
  let low_side = level gt 0.35*vdd_level
  let high_side = level gt 0.65*vdd_level
  let points = length(level)
  let edges_low = mean(abs(low_side[1,points-1] - low_side[0,points-2])) * (points - 1)
  let edges_high = mean(abs(high_side[1,points-1] - high_side[0,points-2])) * (points - 1)
  let edges_expected = 2 * $frequency * (window_end - window_start)
  let duty = mean(level gt 0.5*vdd_level)
  print edges_expected edges_low edges_high duty
end
.endc
.end
