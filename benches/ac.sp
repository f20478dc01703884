* dhole-biquad ac: normal-mode response at the nominal code

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in} ac 1
vten test_en 0 0

.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
ac dec 100 100k 200meg
write ac.raw v(vsig) v(vin) v(xdut.v2) v(vout)
.endc
