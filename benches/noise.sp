* dhole-biquad noise: output noise at vout, 0.1 to 40 MHz (estimate from .noise)

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in} ac 1
vten test_en 0 0

.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
noise v(vout) vsrc dec 50 100k 40meg 1
setplot noise2
let vout_uvrms = onoise_total * 1e6
print vout_uvrms
write noise.raw all
.endc
