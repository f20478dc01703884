* dhole-biquad startup: bias start-up after a 1 us supply ramp

.include build/dhole_biquad.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
* code 36; the tester's pins follow the supply
vc0 code0 0 0
vc1 code1 0 0
rc2 code2 vdd 1k
vc3 code3 0 0
vc4 code4 0 0
rc5 code5 vdd 1k
vten test_en 0 0
vsrc vsig 0 dc 0.9
rsrc vsig vin 1k
cadc vout 0 1p

xdut vdd vss vin vout code0 code1 code2 code3 code4 code5 test_en clk_out dhole_biquad

.control
save @m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 20u
let iref = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ifinal avg iref from=19u to=20u
let thigh = 0
meas tran tlow when iref=0.98*ifinal cross=last
meas tran thigh when iref=1.02*ifinal cross=last
let time_us = tlow * 1e6
if thigh > tlow
  let time_us = thigh * 1e6
end
let iref_ua = ifinal * 1e6
print time_us iref_ua
.endc
