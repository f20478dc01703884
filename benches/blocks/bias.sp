* bias block bench: iref, ifol, vcm, supply current, start-up and supply sensitivity

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../../build/bias.spice

* supply with the 1 us ramp for the transient
Vdd vdd 0 dc {supply} pwl(0 0 1u {supply})

* loads: the DAC input diode, the follower diode and the core vcm decoupling
Viref iref dac 0
XMdac dac dac 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.9 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96
XMfol ifol ifol 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ccm vcm 0 1.8p

Xbias iref ifol vcm vdd 0 bias

.control
set num_threads=1

op
let iref_ua = abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let ifol_ua = abs(@m.xbias.xmfol.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let idd_ua = -i(Vdd) * 1e6
let istart_ua = @m.xbias.xmpull.msky130_fd_pr__nfet_01v8[id] * 1e6
print iref_ua ifol_ua idd_ua istart_ua v(vcm) v(iref) v(xbias.sn)

* iref against supply
dc Vdd 1.71 1.89 0.01
let iref = i(Viref)
meas dc iref_low find iref at=1.711
meas dc iref_high find iref at=1.889
let sensitivity_pct_per_v = (iref_high - iref_low) / (0.5 * (iref_high + iref_low)) / 0.178 * 100
print sensitivity_pct_per_v

* start-up from the 1 us ramp
save i(Viref)
tran 5n 20u
let iref = i(Viref)
meas tran ifinal avg iref from=19u to=20u
* last time that iref is outside 2% of its final value
let outside = abs(iref / ifinal - 1) gt 0.02
let settle_us = vecmax(time * outside) * 1e6
print settle_us
.endc
.end
