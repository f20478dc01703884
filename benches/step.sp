* dhole-biquad step: 20 mV input step in normal mode

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 pwl(0 {vcm_in} 200n {vcm_in} 201n {vcm_in+0.02})
vten test_en 0 0

.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
tran 0.2n 2u
meas tran vstart avg v(vout) from=100n to=195n
meas tran vpeak max v(vout) from=201n to=2u
meas tran vfinal avg v(vout) from=1.8u to=2u
meas tran vlate pp v(vout) from=1.5u to=2u
let overshoot_pct = 100 * (vpeak - vfinal) / (vfinal - vstart)
let ringing_pct = 100 * vlate / (vfinal - vstart)
print overshoot_pct ringing_pct
.endc
