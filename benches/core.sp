* core f0: normal-mode response at the nominal bias current, phase of v2 against the vin pin at -90 degrees

xcore vin vcm ibias test_en v2 vdd vss core

vdd vdd 0 {vdd}
vss vss 0 0

* DAC output at code 36, as the whole circuit gives it at tt (bias and DAC deck of the
* corner-closing runs, 27 C, 1.8 V: 14.07 uA)
ibias vdd ibias 14.07u

* vcm from a divider at mid-supply, vin through the source's 1 kOhm
rcm_top vdd vcm 100k
rcm_bottom vcm 0 100k
vsig vsig 0 dc {vdd/2} ac 1
rsrc vsig vin 1k
vtest test_en 0 0

* the follower's gate
cfollower v2 0 30f

.control
set num_threads=1
op
print v(v2) v(vcm)
ac dec 200 1meg 500meg
let phase = cph(v(v2) / v(vin)) * 180 / pi
meas ac f0_hz when phase=-90
let f0_mhz = f0_hz / 1e6
print f0_mhz
.endc
.end
