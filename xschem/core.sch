v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: single-OTA biquad core} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/core.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vcm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=test_en}
C {opin.sym} -400 160 0 0 {name=p5 lab=v2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mdiode
W=23.3
L=0.5
nf=14
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_Mdiode lab=rd}
C {lab_pin.sym} -20 0 0 1 {name=l2_Mdiode lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3_Mdiode lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4_Mdiode lab=vss}
T {reference for every tail, f0 20.0 MHz at tt} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=Mrep
W=4.66
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Mrep lab=ibias}
C {lab_pin.sym} 460 0 0 1 {name=l2_Mrep lab=vi}
C {lab_pin.sym} 500 30 0 0 {name=l3_Mrep lab=rd}
C {lab_pin.sym} 500 0 0 0 {name=l4_Mrep lab=vss}
T {denser than M1, its gate on vi so the diode tracks the tails at signal rate} 420 60 0 0 0.2 0.2 {}
C {ota_stage.sym} 960 0 0 0 {name=xa}
C {lab_pin.sym} 880 10 0 1 {name=l1_xa lab=vi}
C {lab_pin.sym} 880 30 0 1 {name=l2_xa lab=v2}
C {lab_pin.sym} 1040 10 0 0 {name=l3_xa lab=v1}
C {lab_pin.sym} 880 50 0 1 {name=l4_xa lab=ibias}
C {lab_pin.sym} 1040 30 0 0 {name=l5_xa lab=pcas_a}
C {lab_pin.sym} 1040 50 0 0 {name=l6_xa lab=ncas_a}
C {lab_pin.sym} 1040 70 0 0 {name=l7_xa lab=vdd}
C {lab_pin.sym} 1040 90 0 0 {name=l8_xa lab=vss}
T {stage a} 900 60 0 0 0.2 0.2 {}
C {ota_stage.sym} 1440 0 0 0 {name=xb}
C {lab_pin.sym} 1360 10 0 1 {name=l1_xb lab=v1}
C {lab_pin.sym} 1360 30 0 1 {name=l2_xb lab=v2}
C {lab_pin.sym} 1520 10 0 0 {name=l3_xb lab=v2}
C {lab_pin.sym} 1360 50 0 1 {name=l4_xb lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l5_xb lab=pcas_b}
C {lab_pin.sym} 1520 50 0 0 {name=l6_xb lab=ncas_b}
C {lab_pin.sym} 1520 70 0 0 {name=l7_xb lab=vdd}
C {lab_pin.sym} 1520 90 0 0 {name=l8_xb lab=vss}
T {stage b} 1380 60 0 0 0.2 0.2 {}
C {test_pair.sym} 1920 0 0 0 {name=xt}
C {lab_pin.sym} 2000 10 0 0 {name=l1_xt lab=v2}
C {lab_pin.sym} 1840 10 0 1 {name=l2_xt lab=vcm}
C {lab_pin.sym} 1840 30 0 1 {name=l3_xt lab=ibias}
C {lab_pin.sym} 1840 50 0 1 {name=l4_xt lab=pcas_b}
C {lab_pin.sym} 1840 70 0 1 {name=l5_xt lab=dly}
C {lab_pin.sym} 1840 90 0 1 {name=l6_xt lab=dly_b}
C {lab_pin.sym} 2000 30 0 0 {name=l7_xt lab=vdd}
C {lab_pin.sym} 2000 50 0 0 {name=l8_xt lab=vss}
T {test pair} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1_0
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l1_C1_0 lab=v1}
C {lab_pin.sym} 0 290 0 0 {name=l2_C1_0 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 260 0 0 {name=C1_1
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l1_C1_1 lab=v1}
C {lab_pin.sym} 480 290 0 0 {name=l2_C1_1 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 260 0 0 {name=C1_2
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l1_C1_2 lab=v1}
C {lab_pin.sym} 960 290 0 0 {name=l2_C1_2 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 260 0 0 {name=C1_3
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 230 0 0 {name=l1_C1_3 lab=v1}
C {lab_pin.sym} 1440 290 0 0 {name=l2_C1_3 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 260 0 0 {name=C1_4
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l1_C1_4 lab=v1}
C {lab_pin.sym} 1920 290 0 0 {name=l2_C1_4 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C1_5
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l1_C1_5 lab=v1}
C {lab_pin.sym} 0 550 0 0 {name=l2_C1_5 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 520 0 0 {name=C1_6
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l1_C1_6 lab=v1}
C {lab_pin.sym} 480 550 0 0 {name=l2_C1_6 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=C1_7
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l1_C1_7 lab=v1}
C {lab_pin.sym} 960 550 0 0 {name=l2_C1_7 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 520 0 0 {name=C1_8
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l1_C1_8 lab=v1}
C {lab_pin.sym} 1440 550 0 0 {name=l2_C1_8 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 520 0 0 {name=C1_9
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 490 0 0 {name=l1_C1_9 lab=v1}
C {lab_pin.sym} 1920 550 0 0 {name=l2_C1_9 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C1_10
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l1_C1_10 lab=v1}
C {lab_pin.sym} 0 810 0 0 {name=l2_C1_10 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 780 0 0 {name=C1_11
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l1_C1_11 lab=v1}
C {lab_pin.sym} 480 810 0 0 {name=l2_C1_11 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 780 0 0 {name=C1_12
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l1_C1_12 lab=v1}
C {lab_pin.sym} 960 810 0 0 {name=l2_C1_12 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 780 0 0 {name=C1_13
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 750 0 0 {name=l1_C1_13 lab=v1}
C {lab_pin.sym} 1440 810 0 0 {name=l2_C1_13 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 780 0 0 {name=C1_14
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l1_C1_14 lab=v1}
C {lab_pin.sym} 1920 810 0 0 {name=l2_C1_14 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C1_15
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l1_C1_15 lab=v1}
C {lab_pin.sym} 0 1070 0 0 {name=l2_C1_15 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1040 0 0 {name=C1_16
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l1_C1_16 lab=v1}
C {lab_pin.sym} 480 1070 0 0 {name=l2_C1_16 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1040 0 0 {name=C1_17
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l1_C1_17 lab=v1}
C {lab_pin.sym} 960 1070 0 0 {name=l2_C1_17 lab=vss}
T {C1 unit, sized with the wiring for 20 MHz at the vin pin} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1040 0 0 {name=C2_0
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 0 {name=l1_C2_0 lab=v2}
C {lab_pin.sym} 1440 1070 0 0 {name=l2_C2_0 lab=vss}
T {C2 unit, the same cell as C1's} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1040 0 0 {name=C2_1
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l1_C2_1 lab=v2}
C {lab_pin.sym} 1920 1070 0 0 {name=l2_C2_1 lab=vss}
T {C2 unit, the same cell as C1's} 1860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C2_2
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l1_C2_2 lab=v2}
C {lab_pin.sym} 0 1330 0 0 {name=l2_C2_2 lab=vss}
T {C2 unit, the same cell as C1's} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1300 0 0 {name=C2_3
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l1_C2_3 lab=v2}
C {lab_pin.sym} 480 1330 0 0 {name=l2_C2_3 lab=vss}
T {C2 unit, the same cell as C1's} 420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1300 0 0 {name=C2_4
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l1_C2_4 lab=v2}
C {lab_pin.sym} 960 1330 0 0 {name=l2_C2_4 lab=vss}
T {C2 unit, the same cell as C1's} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1300 0 0 {name=C2_5
W=9.42
L=9.42
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 1270 0 0 {name=l1_C2_5 lab=v2}
C {lab_pin.sym} 1440 1330 0 0 {name=l2_C2_5 lab=vss}
T {C2 unit, the same cell as C1's} 1380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1300 0 0 {name=Cvcm_0
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l1_Cvcm_0 lab=vcm}
C {lab_pin.sym} 1920 1330 0 0 {name=l2_Cvcm_0 lab=vss}
T {vcm decoupling, holds vi in test mode} 1860 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=Cvcm_1
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l1_Cvcm_1 lab=vcm}
C {lab_pin.sym} 0 1590 0 0 {name=l2_Cvcm_1 lab=vss}
T {vcm decoupling, holds vi in test mode} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1560 0 0 {name=Cvcm_2
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 1530 0 0 {name=l1_Cvcm_2 lab=vcm}
C {lab_pin.sym} 480 1590 0 0 {name=l2_Cvcm_2 lab=vss}
T {vcm decoupling, holds vi in test mode} 420 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1560 0 0 {name=Cvcm_3
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 1530 0 0 {name=l1_Cvcm_3 lab=vcm}
C {lab_pin.sym} 960 1590 0 0 {name=l2_Cvcm_3 lab=vss}
T {vcm decoupling, holds vi in test mode} 900 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1560 0 0 {name=Mvin_n
W=4
L=0.15
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 0 {name=l1_Mvin_n lab=vi}
C {lab_pin.sym} 1420 1560 0 1 {name=l2_Mvin_n lab=en_b}
C {lab_pin.sym} 1460 1590 0 0 {name=l3_Mvin_n lab=vin}
C {lab_pin.sym} 1460 1560 0 0 {name=l4_Mvin_n lab=vss}
T {off at VGS 0 with vin at 0 V, small since its gate is vdd} 1380 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1560 0 0 {name=Mvin_p
W=40
L=0.35
nf=8
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 1590 0 0 {name=l1_Mvin_p lab=vi}
C {lab_pin.sym} 1900 1560 0 1 {name=l2_Mvin_p lab=en}
C {lab_pin.sym} 1940 1530 0 0 {name=l3_Mvin_p lab=vin}
C {lab_pin.sym} 1940 1560 0 0 {name=l4_Mvin_p lab=vdd}
T {carries the gate, Ron holds over the supply} 1860 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=Mvcm_n
W=1
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l1_Mvcm_n lab=vi}
C {lab_pin.sym} -20 1820 0 1 {name=l2_Mvcm_n lab=en}
C {lab_pin.sym} 20 1850 0 0 {name=l3_Mvcm_n lab=vcm}
C {lab_pin.sym} 20 1820 0 0 {name=l4_Mvcm_n lab=vss}
T {standard VT, off with vi at 0 V in normal mode} -60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1820 0 0 {name=Mvcm_p
W=2
L=0.35
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1850 0 0 {name=l1_Mvcm_p lab=vi}
C {lab_pin.sym} 460 1820 0 1 {name=l2_Mvcm_p lab=en_b}
C {lab_pin.sym} 500 1790 0 0 {name=l3_Mvcm_p lab=vcm}
C {lab_pin.sym} 500 1820 0 0 {name=l4_Mvcm_p lab=vdd}
T {vcm is static, VSG 0.9 V passes it at slow} 420 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1820 0 0 {name=Minv1_p
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l1_Minv1_p lab=en_b}
C {lab_pin.sym} 940 1820 0 1 {name=l2_Minv1_p lab=test_en}
C {lab_pin.sym} 980 1790 0 0 {name=l3_Minv1_p lab=vdd}
C {lab_pin.sym} 980 1820 0 0 {name=l4_Minv1_p lab=vdd}
T {logic drive, PMOS twice the NMOS for a mid-supply trip point} 900 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=Minv1_n
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 0 {name=l1_Minv1_n lab=en_b}
C {lab_pin.sym} 1420 1820 0 1 {name=l2_Minv1_n lab=test_en}
C {lab_pin.sym} 1460 1850 0 0 {name=l3_Minv1_n lab=vss}
C {lab_pin.sym} 1460 1820 0 0 {name=l4_Minv1_n lab=vss}
T {logic drive, PMOS twice the NMOS for a mid-supply trip point} 1380 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1820 0 0 {name=Minv2_p
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 1850 0 0 {name=l1_Minv2_p lab=en}
C {lab_pin.sym} 1900 1820 0 1 {name=l2_Minv2_p lab=en_b}
C {lab_pin.sym} 1940 1790 0 0 {name=l3_Minv2_p lab=vdd}
C {lab_pin.sym} 1940 1820 0 0 {name=l4_Minv2_p lab=vdd}
T {logic drive, PMOS twice the NMOS for a mid-supply trip point} 1860 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=Minv2_n
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l1_Minv2_n lab=en}
C {lab_pin.sym} -20 2080 0 1 {name=l2_Minv2_n lab=en_b}
C {lab_pin.sym} 20 2110 0 0 {name=l3_Minv2_n lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l4_Minv2_n lab=vss}
T {logic drive, PMOS twice the NMOS for a mid-supply trip point} -60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 2080 0 0 {name=Rdelay
W=0.35
L=200
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 2050 0 0 {name=l1_Rdelay lab=en}
C {lab_pin.sym} 480 2110 0 0 {name=l2_Rdelay lab=rc}
C {lab_pin.sym} 460 2080 0 1 {name=l3_Rdelay lab=vss}
T {settling delay with Cdelay} 420 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2080 0 0 {name=Cdelay
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 2050 0 0 {name=l1_Cdelay lab=rc}
C {lab_pin.sym} 960 2110 0 0 {name=l2_Cdelay lab=vss}
T {150 ns with Rdelay} 900 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2080 0 0 {name=Minv3_p
W=1
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 2110 0 0 {name=l1_Minv3_p lab=dly_b}
C {lab_pin.sym} 1420 2080 0 1 {name=l2_Minv3_p lab=rc}
C {lab_pin.sym} 1460 2050 0 0 {name=l3_Minv3_p lab=vdd}
C {lab_pin.sym} 1460 2080 0 0 {name=l4_Minv3_p lab=vdd}
T {half size, a light load on the slow RC node} 1380 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2080 0 0 {name=Minv3_n
W=0.5
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l1_Minv3_n lab=dly_b}
C {lab_pin.sym} 1900 2080 0 1 {name=l2_Minv3_n lab=rc}
C {lab_pin.sym} 1940 2110 0 0 {name=l3_Minv3_n lab=vss}
C {lab_pin.sym} 1940 2080 0 0 {name=l4_Minv3_n lab=vss}
T {half size, a light load on the slow RC node} 1860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=Minv4_p
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l1_Minv4_p lab=dly}
C {lab_pin.sym} -20 2340 0 1 {name=l2_Minv4_p lab=dly_b}
C {lab_pin.sym} 20 2310 0 0 {name=l3_Minv4_p lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l4_Minv4_p lab=vdd}
T {logic drive, PMOS twice the NMOS for a mid-supply trip point} -60 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2340 0 0 {name=Minv4_n
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 2310 0 0 {name=l1_Minv4_n lab=dly}
C {lab_pin.sym} 460 2340 0 1 {name=l2_Minv4_n lab=dly_b}
C {lab_pin.sym} 500 2370 0 0 {name=l3_Minv4_n lab=vss}
C {lab_pin.sym} 500 2340 0 0 {name=l4_Minv4_n lab=vss}
T {logic drive, PMOS twice the NMOS for a mid-supply trip point} 420 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2340 0 0 {name=Minv5_p
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l1_Minv5_p lab=kick}
C {lab_pin.sym} 940 2340 0 1 {name=l2_Minv5_p lab=dly_b}
C {lab_pin.sym} 980 2310 0 0 {name=l3_Minv5_p lab=vdd}
C {lab_pin.sym} 980 2340 0 0 {name=l4_Minv5_p lab=vdd}
T {drives Ckick, its edge makes the kick} 900 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2340 0 0 {name=Minv5_n
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 0 {name=l1_Minv5_n lab=kick}
C {lab_pin.sym} 1420 2340 0 1 {name=l2_Minv5_n lab=dly_b}
C {lab_pin.sym} 1460 2370 0 0 {name=l3_Minv5_n lab=vss}
C {lab_pin.sym} 1460 2340 0 0 {name=l4_Minv5_n lab=vss}
T {drives Ckick, its edge makes the kick} 1380 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 2340 0 0 {name=Ckick
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 2310 0 0 {name=l1_Ckick lab=v1}
C {lab_pin.sym} 1920 2370 0 0 {name=l2_Ckick lab=kick}
T {22 mV step on v1} 1860 2400 0 0 0.2 0.2 {}
