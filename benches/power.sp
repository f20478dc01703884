* dhole-biquad power: mean supply power in normal mode

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in}
vten test_en 0 0

.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
tran 1n 1u
meas tran isupply avg i(vdd) from=0.5u to=1u
let power_mw = -isupply * v(vdd)[0] * 1000
print power_mw
.endc
