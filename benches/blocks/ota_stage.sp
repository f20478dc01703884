* ota_stage block bench at tt, 27 C: Gm, stage gain, output delay and HD3 of one transconductor

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 ibias=12.16u cm=0.9 amp=35m

.include ../../build/ota_stage.spice

* supply and bias, the core's reference diode and its replica device
Vdd vdd 0 {supply}
Ib vdd nbias {ibias}
XMdiode rd nbias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=23.3 nf=14 ad=3.379 as=3.62 pd=29.23 ps=31.3
XMrep nbias cm rd 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.66 nf=2 ad=0.676 as=1.351 pd=5.24 ps=10.48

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

* output delay: phase of the output current at 20 MHz
ac dec 20 1e6 1e10
let gph = cph(i(Vout))
meas ac phase_out find gph at=20e6
let fp_effective = -20e6/phase_out
print fp_effective

* HD3 of the output current, differential sine of peak amp
tran 2n 3u 1u 2n
fourier 1e6 i(Vout)
.endc
.end
