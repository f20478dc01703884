* dhole-biquad hd3: 100 mVpp at 5 MHz, coherent transient at vout

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in} sin({vcm_in} 50m 5meg 0 0 0)
vten test_en 0 0

.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
save v(vout) @m.xdut.xfol.xmsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfol.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 1.4u 0 0.1n
let margin = @m.xdut.xfol.xmsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfol.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
meas tran least_margin min margin from=0.6u to=1.4u
let follower_margin_mv = least_margin * 1000
print follower_margin_mv
write hd3.raw v(vout)
.endc
