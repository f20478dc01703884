* core alone: normal-mode -90 degree point against the test-mode oscillation
.include ../../build/core.spice
Vdd vdd 0 {supply}
* The DAC's output cannot rise above vdd; the clamp stands in for that while
* vin sits at 0 V and the replica device is off.
Ib vdd ibias {ibias}
Dclamp ibias vdd dclamp
.model dclamp d(is=1e-15 n=1)
Vcm_source cms 0 {supply/2}
Rcm cms vcm 100k
* The normal-mode -90 degree point needs the input at mid-supply; the count then
* runs with the source at vsigdc (0 V for a tester without an analog source).
Vsig vs 0 dc {supply/2} ac 1
.csparam source_dc = {vsigdc}
Rs vs vin {rsv}
Cfollower v2 0 30f
Vtest test_en 0 pwl(0 0 200n 0 201n {supply})
Xcore vin vcm ibias test_en v2 vdd 0 core
.control
set num_threads=1
ac dec 400 1e6 1e8
let ph_src = cph(v(v2))*180/pi
let ph_vi = cph(v(v2)/v(xcore.vi))*180/pi
meas ac f_src when ph_src=-90
meas ac f_vi when ph_vi=-90
alter @Vsig[dc] = source_dc
tran 0.2n 3u 0 0.2n
meas tran v2_mid avg v(v2) from=2u to=3u
meas tran v2_max max v(v2) from=2u to=3u
meas tran v2_min min v(v2) from=2u to=3u
let swing = v2_max - v2_min
print swing
meas tran t_first when v(v2)=v2_mid rise=1 from=2u
meas tran t_last when v(v2)=v2_mid rise=11 from=2u
let f_osc = 10/(t_last - t_first)
let gap_pct = 100*(f_osc/ac1.f_src-1)
print f_osc gap_pct
.endc
.end
