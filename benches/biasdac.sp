* dhole-biquad bias and DAC alone: reference and DAC currents at codes 0, 36 and 63

.param code=36

vdd vdd 0 {vdd}
vss vss 0 0

vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xbias iref_out ifol_out vcm vdd vss bias
viref iref_out iref 0
xdac iref ibias_out code0 code1 code2 code3 code4 code5 vdd vss dac
vibias ibias_out ibias 0

* loads: the core's reference diode, the follower's sink diode and the vcm decoupling
XMcore ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.9 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96
vifol ifol_out ifol 0
XMfol ifol ifol vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccm vcm 0 1.8p

.control
op
let iref_ua = i(viref) * 1e6
let ifol_ua = i(vifol) * 1e6
let ibias36_ua = i(vibias) * 1e6
print iref_ua ifol_ua ibias36_ua
alterparam code=0
reset
op
let ibias0_ua = i(vibias) * 1e6
print ibias0_ua
alterparam code=63
reset
op
let ibias63_ua = i(vibias) * 1e6
print ibias63_ua
.endc
