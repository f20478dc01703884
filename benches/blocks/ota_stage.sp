* ota_stage block bench: Gm, stage gain, mirror pole and HD3 of one transconductor

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 ibias=12.16u cm=0.9 amp=35m

.include ../../build/ota_stage.spice

* supply and bias, the core's reference diode
Vdd vdd 0 {supply}
Ib vdd nbias {ibias}
XMdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.9 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96

* differential input around the common mode, output held at the common mode
Vcm cm 0 {cm}
Vd vd 0 dc 0 ac 1 sin(0 {amp} 1e6)
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Vout out 0 {cm}
Xstage inp inn out nbias pcas ncas vdd 0 ota_stage

.control
set num_threads=1

op
print -i(Vdd) i(Vout)

* Gm and output conductance
dc Vd -0.1 0.1 0.001
let slope = deriv(i(Vout))
meas dc gm_stage find slope at=0
dc Vout 0.8 1.0 0.005
let conductance = -deriv(i(Vout))
meas dc go_stage find conductance at=0.9
let stage_gain = dc1.gm_stage/go_stage
print stage_gain

* mirror delay: phase of the output current and of the diode node at 20 MHz
ac dec 20 1e6 1e10
let gph = cph(i(Vout))
let xph = cph(v(xstage.x)) - pi
meas ac phase_out find gph at=20e6
meas ac phase_x find xph at=20e6
let fp_effective = -20e6/phase_out
let fp_mirror = -20e6/phase_x
print fp_effective fp_mirror

* HD3 of the output current, differential sine of peak amp
tran 2n 3u 1u 2n
fourier 1e6 i(Vout)
.endc
.end
