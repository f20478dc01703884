* bias block bench, corner tt at 27 C and 1.8 V: iref, ifol, vcm, start-up, supply and temperature

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../../build/bias.spice

* supply with the 1 us ramp for the transient
Vdd vdd 0 dc {supply} pwl(0 0 1u {supply})

* loads: the DAC input diode, the follower diode and the core vcm decoupling
Viref iref dac 0
XMdac dac dac 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.9 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96
Vifol ifol fol 0
XMfol fol fol 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ccm vcm 0 1.8p

Xbias iref ifol vcm vdd 0 bias

.control
set num_threads=1

op
let iref_ua = i(Viref) * 1e6
let ifol_ua = i(Vifol) * 1e6
let idd_ua = -i(Vdd) * 1e6
let istart_ua = @m.xbias.xmpull.msky130_fd_pr__nfet_01v8[id] * 1e6
print iref_ua ifol_ua idd_ua istart_ua v(vcm) v(iref) v(xbias.sn)

* headroom of the mirrors and cascodes
let m1_margin = @m.xbias.xm1_0_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xm1_0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_margin = @m.xbias.xm2_0_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xm2_0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mc1_margin = @m.xbias.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mc2_margin = @m.xbias.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mp1_margin = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mp1c_margin = @m.xbias.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmp1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mp2c_margin = @m.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmp2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mrefc_margin = @m.xbias.xmrefc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmrefc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mfolc_margin = @m.xbias.xmfolc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmfolc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m1_gm_id = @m.xbias.xm1_0_0.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xbias.xm1_0_0.msky130_fd_pr__nfet_01v8_lvt[id]
print m1_margin m2_margin mc1_margin mc2_margin mp1_margin mp1c_margin mp2c_margin mrefc_margin mfolc_margin m1_gm_id

* iref and ifol against supply, in percent of the 1.8 V value
dc Vdd 1.71 1.89 0.09
let iref_supply_pct = (i(Viref) / i(Viref)[1] - 1) * 100
let ifol_supply_pct = (i(Vifol) / i(Vifol)[1] - 1) * 100
print iref_supply_pct ifol_supply_pct

* iref at both ends of the temperature range
option temp=-40
op
let iref_cold_ua = i(Viref) * 1e6
let ifol_cold_ua = i(Vifol) * 1e6
print iref_cold_ua ifol_cold_ua
option temp=85
op
let iref_hot_ua = i(Viref) * 1e6
let ifol_hot_ua = i(Vifol) * 1e6
print iref_hot_ua ifol_hot_ua
option temp=27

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
