* dac block bench, corner tt at 27 C and 1.8 V: output at every code, steps, table, supply and temperature

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8

.include ../../build/dac.spice

Vdd vdd 0 {supply}
Iin vdd iin 5.9u

* the core's reference diode
Viout iout core 0
XMcore core core 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.9 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96

* code pins at CMOS levels, from the swept code value
Vcode value 0 0
Bc0 code0 0 v = v(vdd) * (floor((v(value) + 0.25) / 1) - 2 * floor((v(value) + 0.25) / 2))
Bc1 code1 0 v = v(vdd) * (floor((v(value) + 0.25) / 2) - 2 * floor((v(value) + 0.25) / 4))
Bc2 code2 0 v = v(vdd) * (floor((v(value) + 0.25) / 4) - 2 * floor((v(value) + 0.25) / 8))
Bc3 code3 0 v = v(vdd) * (floor((v(value) + 0.25) / 8) - 2 * floor((v(value) + 0.25) / 16))
Bc4 code4 0 v = v(vdd) * (floor((v(value) + 0.25) / 16) - 2 * floor((v(value) + 0.25) / 32))
Bc5 code5 0 v = v(vdd) * (floor((v(value) + 0.25) / 32) - 2 * floor((v(value) + 0.25) / 64))

Xdac iin iout code0 code1 code2 code3 code4 code5 vdd 0 dac

.control
set num_threads=1

* every code in one sweep
dc Vcode 0 63 1
let iout = i(Viout)
let iout_ua = iout * 1e6
let table = iout / iout[36]
print iout_ua table

* steps against the 2.439% (42/41) of the fit's table
let step_pct = (iout[1,63] / iout[0,62] - 1) * 100
let step_error_pct = step_pct - 2.439
print step_pct step_error_pct
let step_max = vecmax(step_pct)
let step_min = vecmin(step_pct)
let ratio = iout[63] / iout[0]
let ratio_error_pct = (ratio / 4.5638 - 1) * 100
let iout0_ua = iout[0] * 1e6
let iout36_ua = iout[36] * 1e6
let iout63_ua = iout[63] * 1e6
let gain36 = iout[36] / 5.9u
let vcore63 = v(core)[63]
let idd36_ua = -i(Vdd)[36] * 1e6
let idd63_ua = -i(Vdd)[63] * 1e6
print step_max step_min ratio ratio_error_pct iout0_ua iout36_ua iout63_ua gain36 vcore63 idd36_ua idd63_ua

* output against supply at codes 0, 36 and 63, in percent of the 1.8 V value
alter Vcode dc=0
dc Vdd 1.71 1.89 0.09
let supply0_pct = (i(Viout) / i(Viout)[1] - 1) * 100
print supply0_pct
alter Vcode dc=36
dc Vdd 1.71 1.89 0.09
let supply36_pct = (i(Viout) / i(Viout)[1] - 1) * 100
print supply36_pct
alter Vcode dc=63
dc Vdd 1.71 1.89 0.09
let supply63_pct = (i(Viout) / i(Viout)[1] - 1) * 100
print supply63_pct

* gain at code 36 at both ends of the temperature range, fixed input
alter Vcode dc=36
option temp=-40
op
let gain36_cold = i(Viout) / 5.9u
print gain36_cold
option temp=85
op
let gain36_hot = i(Viout) / 5.9u
print gain36_hot
option temp=27
.endc
.end
