* dhole-biquad headroom: the hd3 run, printing the stage tails' least VDS - VDSAT (schematic core)

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in} sin({vcm_in} 50m 5meg 0 0 0)
vten test_en 0 0

* The tails are probed by name, which only the schematic core keeps, so this bench
* runs with signoff sim --schematic.
.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
save v(vout)
save @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 0.1n 1.4u 0 0.1n
let tail_a = @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xa.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_b = @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xb.xmtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran least_tail_a min tail_a from=0.6u to=1.4u
meas tran least_tail_b min tail_b from=0.6u to=1.4u
let tail_margin_mv = 1000 * min(least_tail_a, least_tail_b)
print tail_margin_mv
write headroom.raw v(vout)
.endc
