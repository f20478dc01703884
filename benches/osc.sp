* dhole-biquad osc: test-mode oscillation counted by freq_counter, against the normal-mode f0

.include build/dhole_biquad.spice
.include benches/common.inc

vsrc vsig 0 dc {vcm_in} ac 1

.control
op
let iref_ua = abs(@m.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print iref_ua
.endc

.include benches/testmode.inc

.control
ac dec 200 1meg 100meg
let phase = cph(v(xdut.v2) / v(vsig))
meas ac f0 when phase=-1.5707963 cross=1
let f0_mhz = f0 / 1e6
let freq_error_pct = 100 * (tran1.count / (2 * 6.4e-6) / f0 - 1)
print f0_mhz freq_error_pct
.endc
