* core with MIM units and wiring on v1 and v2, in the extracted netlist's form
.subckt core vin vcm ibias test_en v2 vdd vss
X1 v1 vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X2 vss v1 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X3 v2 vss sky130_fd_pr__cap_mim_m3_1 l=12.15 w=12.15
X4 v1 kick sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 vcm vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X6 xa_y pcas_a v1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
Cw1 v1 v2 6.8e-14
Cw2 v1 vss 3.0e-13
Cw3 v2 vss 2.0e-13
Cw4 ibias v2
+ 4.0e-15
Cw5 vcm vss 1e-12
.ends core
.subckt bias iref ifol vcm vdd vss
X9 v1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends bias
