* core block bench at tt, 27 C: AC f0, noise, HD3, supply current and test-mode oscillation

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 ibias=12.16u vin_dc=0.9

.include ../../build/core.spice

* supply, bias and common mode as the bias block gives them
Vdd vdd 0 {supply}
Ib vdd ibias {ibias}
* the DAC's output stops at vdd
Dclamp ibias vdd dclamp
.model dclamp d(is=1e-15 n=1)
Vcm_source cms 0 0.9
Rcm cms vcm 100k

* source resistance, follower gate load, test_en with 1 ns edges at 200 ns
Vsig vs 0 dc {vin_dc} ac 1 sin({vin_dc} 50m 5e6)
Rs vs vin 1k
Cfollower v2 0 30f
Vtest test_en 0 pwl(0 0 200n 0 201n {supply})

Xcore vin vcm ibias test_en v2 vdd 0 core

.control
set num_threads=1
set vin_level = 0.9

op
let idd = -i(Vdd)
print idd v(v2) v(xcore.v1)

* f0 at the -90 degree point of v2, peaking and gain at 1 MHz
ac dec 200 1e5 1e9
let phase = cph(v(v2))*180/pi
let gain = db(v(v2))
meas ac f0 when phase=-90
meas ac gain_1mhz find gain at=1e6
meas ac peaking max gain

* output noise at v2, 0.1 to 40 MHz
noise v(v2) Vsig dec 50 1e5 40e6
setplot noise2
print onoise_total

* HD3 at v2, 100 mVpp at 5 MHz (test_en held low)
alter @Vtest[pwl] = [ 0 0 10u 0 ]
tran 0.5n 2u 1u 0.5n
fourier 5e6 v(v2)

* test mode: start time, frequency and amplitude (set vin_level 0 for the no-signal case)
alter @Vsig[sin] = [ $vin_level 0 5e6 ]
alter @Vtest[pwl] = [ 0 0 200n 0 201n 1.8 ]
tran 0.2n 3u 0 0.2n
meas tran v2_mid avg v(v2) from=2u to=3u
meas tran v2_max max v(v2) from=2u to=3u
meas tran v2_min min v(v2) from=2u to=3u
let swing = v2_max - v2_min
let level = v2_mid + 0.45*swing
meas tran t90 when v(v2)=level rise=1 from=201n
meas tran t_first when v(v2)=v2_mid rise=1 from=2u
meas tran t_last when v(v2)=v2_mid rise=11 from=2u
let f_osc = 10/(t_last - t_first)
let start_time = t90 - 201n
print swing f_osc start_time
.endc
.end
