v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 6-bit exponential current DAC, 1.025 per code} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/dac.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iin}
C {opin.sym} -400 40 0 0 {name=p2 lab=iout}
C {ipin.sym} -400 80 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code5}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mdiode0_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_Mdiode0_0 lab=diode0}
C {lab_pin.sym} -20 0 0 1 {name=l2_Mdiode0_0 lab=iin}
C {lab_pin.sym} 20 30 0 0 {name=l3_Mdiode0_0 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4_Mdiode0_0 lab=vss}
T {one of 9 units} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=Mmain0_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Mmain0_0 lab=out0}
C {lab_pin.sym} 460 0 0 1 {name=l2_Mmain0_0 lab=iin}
C {lab_pin.sym} 500 30 0 0 {name=l3_Mmain0_0 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4_Mmain0_0 lab=vss}
T {copy of Mdiode0} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=Mdiode0_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_Mdiode0_1 lab=diode0}
C {lab_pin.sym} 940 0 0 1 {name=l2_Mdiode0_1 lab=iin}
C {lab_pin.sym} 980 30 0 0 {name=l3_Mdiode0_1 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l4_Mdiode0_1 lab=vss}
T {one of 9 units} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=Mmain0_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l1_Mmain0_1 lab=out0}
C {lab_pin.sym} 1420 0 0 1 {name=l2_Mmain0_1 lab=iin}
C {lab_pin.sym} 1460 30 0 0 {name=l3_Mmain0_1 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l4_Mmain0_1 lab=vss}
T {copy of Mdiode0} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=Mdiode0_2
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l1_Mdiode0_2 lab=diode0}
C {lab_pin.sym} 1900 0 0 1 {name=l2_Mdiode0_2 lab=iin}
C {lab_pin.sym} 1940 30 0 0 {name=l3_Mdiode0_2 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l4_Mdiode0_2 lab=vss}
T {one of 9 units} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=Mmain0_2
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1_Mmain0_2 lab=out0}
C {lab_pin.sym} -20 260 0 1 {name=l2_Mmain0_2 lab=iin}
C {lab_pin.sym} 20 290 0 0 {name=l3_Mmain0_2 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l4_Mmain0_2 lab=vss}
T {copy of Mdiode0} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=Mdiode0_3
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l1_Mdiode0_3 lab=diode0}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mdiode0_3 lab=iin}
C {lab_pin.sym} 500 290 0 0 {name=l3_Mdiode0_3 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mdiode0_3 lab=vss}
T {one of 9 units} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 260 0 0 {name=Mmain0_3
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l1_Mmain0_3 lab=out0}
C {lab_pin.sym} 940 260 0 1 {name=l2_Mmain0_3 lab=iin}
C {lab_pin.sym} 980 290 0 0 {name=l3_Mmain0_3 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l4_Mmain0_3 lab=vss}
T {copy of Mdiode0} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 260 0 0 {name=Mdiode0_4
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l1_Mdiode0_4 lab=diode0}
C {lab_pin.sym} 1420 260 0 1 {name=l2_Mdiode0_4 lab=iin}
C {lab_pin.sym} 1460 290 0 0 {name=l3_Mdiode0_4 lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l4_Mdiode0_4 lab=vss}
T {one of 9 units} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 260 0 0 {name=Mmain0_4
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l1_Mmain0_4 lab=out0}
C {lab_pin.sym} 1900 260 0 1 {name=l2_Mmain0_4 lab=iin}
C {lab_pin.sym} 1940 290 0 0 {name=l3_Mmain0_4 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l4_Mmain0_4 lab=vss}
T {copy of Mdiode0} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=Mdiode0_5
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l1_Mdiode0_5 lab=diode0}
C {lab_pin.sym} -20 520 0 1 {name=l2_Mdiode0_5 lab=iin}
C {lab_pin.sym} 20 550 0 0 {name=l3_Mdiode0_5 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l4_Mdiode0_5 lab=vss}
T {one of 9 units} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 520 0 0 {name=Mmain0_5
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 490 0 0 {name=l1_Mmain0_5 lab=out0}
C {lab_pin.sym} 460 520 0 1 {name=l2_Mmain0_5 lab=iin}
C {lab_pin.sym} 500 550 0 0 {name=l3_Mmain0_5 lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l4_Mmain0_5 lab=vss}
T {copy of Mdiode0} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 520 0 0 {name=Mdiode0_6
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l1_Mdiode0_6 lab=diode0}
C {lab_pin.sym} 940 520 0 1 {name=l2_Mdiode0_6 lab=iin}
C {lab_pin.sym} 980 550 0 0 {name=l3_Mdiode0_6 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l4_Mdiode0_6 lab=vss}
T {one of 9 units} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 520 0 0 {name=Mmain0_6
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l1_Mmain0_6 lab=out0}
C {lab_pin.sym} 1420 520 0 1 {name=l2_Mmain0_6 lab=iin}
C {lab_pin.sym} 1460 550 0 0 {name=l3_Mmain0_6 lab=vss}
C {lab_pin.sym} 1460 520 0 0 {name=l4_Mmain0_6 lab=vss}
T {copy of Mdiode0} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 520 0 0 {name=Mdiode0_7
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l1_Mdiode0_7 lab=diode0}
C {lab_pin.sym} 1900 520 0 1 {name=l2_Mdiode0_7 lab=iin}
C {lab_pin.sym} 1940 550 0 0 {name=l3_Mdiode0_7 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l4_Mdiode0_7 lab=vss}
T {one of 9 units} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=Mmain0_7
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l1_Mmain0_7 lab=out0}
C {lab_pin.sym} -20 780 0 1 {name=l2_Mmain0_7 lab=iin}
C {lab_pin.sym} 20 810 0 0 {name=l3_Mmain0_7 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l4_Mmain0_7 lab=vss}
T {copy of Mdiode0} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 780 0 0 {name=Mdiode0_8
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l1_Mdiode0_8 lab=diode0}
C {lab_pin.sym} 460 780 0 1 {name=l2_Mdiode0_8 lab=iin}
C {lab_pin.sym} 500 810 0 0 {name=l3_Mdiode0_8 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l4_Mdiode0_8 lab=vss}
T {one of 9 units} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 780 0 0 {name=Mmain0_8
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l1_Mmain0_8 lab=out0}
C {lab_pin.sym} 940 780 0 1 {name=l2_Mmain0_8 lab=iin}
C {lab_pin.sym} 980 810 0 0 {name=l3_Mmain0_8 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l4_Mmain0_8 lab=vss}
T {copy of Mdiode0} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 780 0 0 {name=Mextra0
W=1.082
L=3.95
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l1_Mextra0 lab=out0}
C {lab_pin.sym} 1420 780 0 1 {name=l2_Mextra0 lab=extra0}
C {lab_pin.sym} 1460 810 0 0 {name=l3_Mextra0 lab=vss}
C {lab_pin.sym} 1460 780 0 0 {name=l4_Mextra0 lab=vss}
T {1/40 of the units} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 780 0 0 {name=Mcasd0
W=4.9
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l1_Mcasd0 lab=iin}
C {lab_pin.sym} 1900 780 0 1 {name=l2_Mcasd0 lab=ncas}
C {lab_pin.sym} 1940 810 0 0 {name=l3_Mcasd0 lab=diode0}
C {lab_pin.sym} 1940 780 0 0 {name=l4_Mcasd0 lab=vss}
T {cascode, low overdrive} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=Mcaso0
W=4.9
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l1_Mcaso0 lab=p1}
C {lab_pin.sym} -20 1040 0 1 {name=l2_Mcaso0 lab=ncas}
C {lab_pin.sym} 20 1070 0 0 {name=l3_Mcaso0 lab=out0}
C {lab_pin.sym} 20 1040 0 0 {name=l4_Mcaso0 lab=vss}
T {as the diode-side cascode} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1040 0 0 {name=Mon0
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 1010 0 0 {name=l1_Mon0 lab=extra0}
C {lab_pin.sym} 460 1040 0 1 {name=l2_Mon0 lab=code0}
C {lab_pin.sym} 500 1070 0 0 {name=l3_Mon0 lab=iin}
C {lab_pin.sym} 500 1040 0 0 {name=l4_Mon0 lab=vss}
T {gate switch, no DC} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=Moff0
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l1_Moff0 lab=extra0}
C {lab_pin.sym} 940 1040 0 1 {name=l2_Moff0 lab=code0_b}
C {lab_pin.sym} 980 1070 0 0 {name=l3_Moff0 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l4_Moff0 lab=vss}
T {holds Mextra0 off} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1040 0 0 {name=Minv0_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l1_Minv0_p lab=code0_b}
C {lab_pin.sym} 1420 1040 0 1 {name=l2_Minv0_p lab=code0}
C {lab_pin.sym} 1460 1010 0 0 {name=l3_Minv0_p lab=vdd}
C {lab_pin.sym} 1460 1040 0 0 {name=l4_Minv0_p lab=vdd}
T {minimum inverter} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1040 0 0 {name=Minv0_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l1_Minv0_n lab=code0_b}
C {lab_pin.sym} 1900 1040 0 1 {name=l2_Minv0_n lab=code0}
C {lab_pin.sym} 1940 1070 0 0 {name=l3_Minv0_n lab=vss}
C {lab_pin.sym} 1940 1040 0 0 {name=l4_Minv0_n lab=vss}
T {minimum inverter} 1860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=Mdiode1_0
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l1_Mdiode1_0 lab=diode1}
C {lab_pin.sym} -20 1300 0 1 {name=l2_Mdiode1_0 lab=p1}
C {lab_pin.sym} 20 1270 0 0 {name=l3_Mdiode1_0 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l4_Mdiode1_0 lab=vdd}
T {one of 5 units} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1300 0 0 {name=Mmain1_0
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l1_Mmain1_0 lab=out1}
C {lab_pin.sym} 460 1300 0 1 {name=l2_Mmain1_0 lab=p1}
C {lab_pin.sym} 500 1270 0 0 {name=l3_Mmain1_0 lab=vdd}
C {lab_pin.sym} 500 1300 0 0 {name=l4_Mmain1_0 lab=vdd}
T {copy of Mdiode1} 420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1300 0 0 {name=Mdiode1_1
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l1_Mdiode1_1 lab=diode1}
C {lab_pin.sym} 940 1300 0 1 {name=l2_Mdiode1_1 lab=p1}
C {lab_pin.sym} 980 1270 0 0 {name=l3_Mdiode1_1 lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l4_Mdiode1_1 lab=vdd}
T {one of 5 units} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1300 0 0 {name=Mmain1_1
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l1_Mmain1_1 lab=out1}
C {lab_pin.sym} 1420 1300 0 1 {name=l2_Mmain1_1 lab=p1}
C {lab_pin.sym} 1460 1270 0 0 {name=l3_Mmain1_1 lab=vdd}
C {lab_pin.sym} 1460 1300 0 0 {name=l4_Mmain1_1 lab=vdd}
T {copy of Mdiode1} 1380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1300 0 0 {name=Mdiode1_2
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=l1_Mdiode1_2 lab=diode1}
C {lab_pin.sym} 1900 1300 0 1 {name=l2_Mdiode1_2 lab=p1}
C {lab_pin.sym} 1940 1270 0 0 {name=l3_Mdiode1_2 lab=vdd}
C {lab_pin.sym} 1940 1300 0 0 {name=l4_Mdiode1_2 lab=vdd}
T {one of 5 units} 1860 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=Mmain1_2
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l1_Mmain1_2 lab=out1}
C {lab_pin.sym} -20 1560 0 1 {name=l2_Mmain1_2 lab=p1}
C {lab_pin.sym} 20 1530 0 0 {name=l3_Mmain1_2 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l4_Mmain1_2 lab=vdd}
T {copy of Mdiode1} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1560 0 0 {name=Mdiode1_3
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1590 0 0 {name=l1_Mdiode1_3 lab=diode1}
C {lab_pin.sym} 460 1560 0 1 {name=l2_Mdiode1_3 lab=p1}
C {lab_pin.sym} 500 1530 0 0 {name=l3_Mdiode1_3 lab=vdd}
C {lab_pin.sym} 500 1560 0 0 {name=l4_Mdiode1_3 lab=vdd}
T {one of 5 units} 420 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1560 0 0 {name=Mmain1_3
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l1_Mmain1_3 lab=out1}
C {lab_pin.sym} 940 1560 0 1 {name=l2_Mmain1_3 lab=p1}
C {lab_pin.sym} 980 1530 0 0 {name=l3_Mmain1_3 lab=vdd}
C {lab_pin.sym} 980 1560 0 0 {name=l4_Mmain1_3 lab=vdd}
T {copy of Mdiode1} 900 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1560 0 0 {name=Mdiode1_4
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 0 {name=l1_Mdiode1_4 lab=diode1}
C {lab_pin.sym} 1420 1560 0 1 {name=l2_Mdiode1_4 lab=p1}
C {lab_pin.sym} 1460 1530 0 0 {name=l3_Mdiode1_4 lab=vdd}
C {lab_pin.sym} 1460 1560 0 0 {name=l4_Mdiode1_4 lab=vdd}
T {one of 5 units} 1380 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1560 0 0 {name=Mmain1_4
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 1590 0 0 {name=l1_Mmain1_4 lab=out1}
C {lab_pin.sym} 1900 1560 0 1 {name=l2_Mmain1_4 lab=p1}
C {lab_pin.sym} 1940 1530 0 0 {name=l3_Mmain1_4 lab=vdd}
C {lab_pin.sym} 1940 1560 0 0 {name=l4_Mmain1_4 lab=vdd}
T {copy of Mdiode1} 1860 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=Mextra1
W=1.2
L=3.659
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l1_Mextra1 lab=out1}
C {lab_pin.sym} -20 1820 0 1 {name=l2_Mextra1 lab=extra1}
C {lab_pin.sym} 20 1790 0 0 {name=l3_Mextra1 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l4_Mextra1 lab=vdd}
T {5.1% of the units} -60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1820 0 0 {name=Mcasd1
W=8
L=0.5
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1850 0 0 {name=l1_Mcasd1 lab=p1}
C {lab_pin.sym} 460 1820 0 1 {name=l2_Mcasd1 lab=pcas}
C {lab_pin.sym} 500 1790 0 0 {name=l3_Mcasd1 lab=diode1}
C {lab_pin.sym} 500 1820 0 0 {name=l4_Mcasd1 lab=vdd}
T {cascode, low overdrive} 420 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1820 0 0 {name=Mcaso1
W=8
L=0.5
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l1_Mcaso1 lab=n2}
C {lab_pin.sym} 940 1820 0 1 {name=l2_Mcaso1 lab=pcas}
C {lab_pin.sym} 980 1790 0 0 {name=l3_Mcaso1 lab=out1}
C {lab_pin.sym} 980 1820 0 0 {name=l4_Mcaso1 lab=vdd}
T {as the diode-side cascode} 900 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1820 0 0 {name=Mon1
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 0 {name=l1_Mon1 lab=extra1}
C {lab_pin.sym} 1420 1820 0 1 {name=l2_Mon1 lab=code1_b}
C {lab_pin.sym} 1460 1790 0 0 {name=l3_Mon1 lab=p1}
C {lab_pin.sym} 1460 1820 0 0 {name=l4_Mon1 lab=vdd}
T {gate switch, no DC} 1380 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1820 0 0 {name=Moff1
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 1850 0 0 {name=l1_Moff1 lab=extra1}
C {lab_pin.sym} 1900 1820 0 1 {name=l2_Moff1 lab=code1}
C {lab_pin.sym} 1940 1790 0 0 {name=l3_Moff1 lab=vdd}
C {lab_pin.sym} 1940 1820 0 0 {name=l4_Moff1 lab=vdd}
T {holds Mextra1 off} 1860 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=Minv1_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l1_Minv1_p lab=code1_b}
C {lab_pin.sym} -20 2080 0 1 {name=l2_Minv1_p lab=code1}
C {lab_pin.sym} 20 2050 0 0 {name=l3_Minv1_p lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l4_Minv1_p lab=vdd}
T {minimum inverter} -60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2080 0 0 {name=Minv1_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 2050 0 0 {name=l1_Minv1_n lab=code1_b}
C {lab_pin.sym} 460 2080 0 1 {name=l2_Minv1_n lab=code1}
C {lab_pin.sym} 500 2110 0 0 {name=l3_Minv1_n lab=vss}
C {lab_pin.sym} 500 2080 0 0 {name=l4_Minv1_n lab=vss}
T {minimum inverter} 420 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2080 0 0 {name=Mdiode2_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l1_Mdiode2_0 lab=diode2}
C {lab_pin.sym} 940 2080 0 1 {name=l2_Mdiode2_0 lab=n2}
C {lab_pin.sym} 980 2110 0 0 {name=l3_Mdiode2_0 lab=vss}
C {lab_pin.sym} 980 2080 0 0 {name=l4_Mdiode2_0 lab=vss}
T {one of 9 units} 900 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2080 0 0 {name=Mmain2_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l1_Mmain2_0 lab=out2}
C {lab_pin.sym} 1420 2080 0 1 {name=l2_Mmain2_0 lab=n2}
C {lab_pin.sym} 1460 2110 0 0 {name=l3_Mmain2_0 lab=vss}
C {lab_pin.sym} 1460 2080 0 0 {name=l4_Mmain2_0 lab=vss}
T {copy of Mdiode2} 1380 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2080 0 0 {name=Mdiode2_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l1_Mdiode2_1 lab=diode2}
C {lab_pin.sym} 1900 2080 0 1 {name=l2_Mdiode2_1 lab=n2}
C {lab_pin.sym} 1940 2110 0 0 {name=l3_Mdiode2_1 lab=vss}
C {lab_pin.sym} 1940 2080 0 0 {name=l4_Mdiode2_1 lab=vss}
T {one of 9 units} 1860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=Mmain2_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l1_Mmain2_1 lab=out2}
C {lab_pin.sym} -20 2340 0 1 {name=l2_Mmain2_1 lab=n2}
C {lab_pin.sym} 20 2370 0 0 {name=l3_Mmain2_1 lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l4_Mmain2_1 lab=vss}
T {copy of Mdiode2} -60 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2340 0 0 {name=Mdiode2_2
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 2310 0 0 {name=l1_Mdiode2_2 lab=diode2}
C {lab_pin.sym} 460 2340 0 1 {name=l2_Mdiode2_2 lab=n2}
C {lab_pin.sym} 500 2370 0 0 {name=l3_Mdiode2_2 lab=vss}
C {lab_pin.sym} 500 2340 0 0 {name=l4_Mdiode2_2 lab=vss}
T {one of 9 units} 420 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2340 0 0 {name=Mmain2_2
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l1_Mmain2_2 lab=out2}
C {lab_pin.sym} 940 2340 0 1 {name=l2_Mmain2_2 lab=n2}
C {lab_pin.sym} 980 2370 0 0 {name=l3_Mmain2_2 lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l4_Mmain2_2 lab=vss}
T {copy of Mdiode2} 900 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2340 0 0 {name=Mdiode2_3
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 0 {name=l1_Mdiode2_3 lab=diode2}
C {lab_pin.sym} 1420 2340 0 1 {name=l2_Mdiode2_3 lab=n2}
C {lab_pin.sym} 1460 2370 0 0 {name=l3_Mdiode2_3 lab=vss}
C {lab_pin.sym} 1460 2340 0 0 {name=l4_Mdiode2_3 lab=vss}
T {one of 9 units} 1380 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2340 0 0 {name=Mmain2_3
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 0 {name=l1_Mmain2_3 lab=out2}
C {lab_pin.sym} 1900 2340 0 1 {name=l2_Mmain2_3 lab=n2}
C {lab_pin.sym} 1940 2370 0 0 {name=l3_Mmain2_3 lab=vss}
C {lab_pin.sym} 1940 2340 0 0 {name=l4_Mmain2_3 lab=vss}
T {copy of Mdiode2} 1860 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=Mdiode2_4
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l1_Mdiode2_4 lab=diode2}
C {lab_pin.sym} -20 2600 0 1 {name=l2_Mdiode2_4 lab=n2}
C {lab_pin.sym} 20 2630 0 0 {name=l3_Mdiode2_4 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l4_Mdiode2_4 lab=vss}
T {one of 9 units} -60 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2600 0 0 {name=Mmain2_4
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l1_Mmain2_4 lab=out2}
C {lab_pin.sym} 460 2600 0 1 {name=l2_Mmain2_4 lab=n2}
C {lab_pin.sym} 500 2630 0 0 {name=l3_Mmain2_4 lab=vss}
C {lab_pin.sym} 500 2600 0 0 {name=l4_Mmain2_4 lab=vss}
T {copy of Mdiode2} 420 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2600 0 0 {name=Mdiode2_5
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 2570 0 0 {name=l1_Mdiode2_5 lab=diode2}
C {lab_pin.sym} 940 2600 0 1 {name=l2_Mdiode2_5 lab=n2}
C {lab_pin.sym} 980 2630 0 0 {name=l3_Mdiode2_5 lab=vss}
C {lab_pin.sym} 980 2600 0 0 {name=l4_Mdiode2_5 lab=vss}
T {one of 9 units} 900 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2600 0 0 {name=Mmain2_5
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 0 {name=l1_Mmain2_5 lab=out2}
C {lab_pin.sym} 1420 2600 0 1 {name=l2_Mmain2_5 lab=n2}
C {lab_pin.sym} 1460 2630 0 0 {name=l3_Mmain2_5 lab=vss}
C {lab_pin.sym} 1460 2600 0 0 {name=l4_Mmain2_5 lab=vss}
T {copy of Mdiode2} 1380 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2600 0 0 {name=Mdiode2_6
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 2570 0 0 {name=l1_Mdiode2_6 lab=diode2}
C {lab_pin.sym} 1900 2600 0 1 {name=l2_Mdiode2_6 lab=n2}
C {lab_pin.sym} 1940 2630 0 0 {name=l3_Mdiode2_6 lab=vss}
C {lab_pin.sym} 1940 2600 0 0 {name=l4_Mdiode2_6 lab=vss}
T {one of 9 units} 1860 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2860 0 0 {name=Mmain2_6
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l1_Mmain2_6 lab=out2}
C {lab_pin.sym} -20 2860 0 1 {name=l2_Mmain2_6 lab=n2}
C {lab_pin.sym} 20 2890 0 0 {name=l3_Mmain2_6 lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l4_Mmain2_6 lab=vss}
T {copy of Mdiode2} -60 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2860 0 0 {name=Mdiode2_7
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 2830 0 0 {name=l1_Mdiode2_7 lab=diode2}
C {lab_pin.sym} 460 2860 0 1 {name=l2_Mdiode2_7 lab=n2}
C {lab_pin.sym} 500 2890 0 0 {name=l3_Mdiode2_7 lab=vss}
C {lab_pin.sym} 500 2860 0 0 {name=l4_Mdiode2_7 lab=vss}
T {one of 9 units} 420 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2860 0 0 {name=Mmain2_7
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 2830 0 0 {name=l1_Mmain2_7 lab=out2}
C {lab_pin.sym} 940 2860 0 1 {name=l2_Mmain2_7 lab=n2}
C {lab_pin.sym} 980 2890 0 0 {name=l3_Mmain2_7 lab=vss}
C {lab_pin.sym} 980 2860 0 0 {name=l4_Mmain2_7 lab=vss}
T {copy of Mdiode2} 900 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2860 0 0 {name=Mdiode2_8
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 2830 0 0 {name=l1_Mdiode2_8 lab=diode2}
C {lab_pin.sym} 1420 2860 0 1 {name=l2_Mdiode2_8 lab=n2}
C {lab_pin.sym} 1460 2890 0 0 {name=l3_Mdiode2_8 lab=vss}
C {lab_pin.sym} 1460 2860 0 0 {name=l4_Mdiode2_8 lab=vss}
T {one of 9 units} 1380 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2860 0 0 {name=Mmain2_8
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {name=l1_Mmain2_8 lab=out2}
C {lab_pin.sym} 1900 2860 0 1 {name=l2_Mmain2_8 lab=n2}
C {lab_pin.sym} 1940 2890 0 0 {name=l3_Mmain2_8 lab=vss}
C {lab_pin.sym} 1940 2860 0 0 {name=l4_Mmain2_8 lab=vss}
T {copy of Mdiode2} 1860 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3120 0 0 {name=Mextra2
W=2.642
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l1_Mextra2 lab=out2}
C {lab_pin.sym} -20 3120 0 1 {name=l2_Mextra2 lab=extra2}
C {lab_pin.sym} 20 3150 0 0 {name=l3_Mextra2 lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l4_Mextra2 lab=vss}
T {10.4% of the units} -60 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 3120 0 0 {name=Mcasd2
W=4.9
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 3090 0 0 {name=l1_Mcasd2 lab=n2}
C {lab_pin.sym} 460 3120 0 1 {name=l2_Mcasd2 lab=ncas}
C {lab_pin.sym} 500 3150 0 0 {name=l3_Mcasd2 lab=diode2}
C {lab_pin.sym} 500 3120 0 0 {name=l4_Mcasd2 lab=vss}
T {cascode, low overdrive} 420 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 3120 0 0 {name=Mcaso2
W=4.9
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 3090 0 0 {name=l1_Mcaso2 lab=p3}
C {lab_pin.sym} 940 3120 0 1 {name=l2_Mcaso2 lab=ncas}
C {lab_pin.sym} 980 3150 0 0 {name=l3_Mcaso2 lab=out2}
C {lab_pin.sym} 980 3120 0 0 {name=l4_Mcaso2 lab=vss}
T {as the diode-side cascode} 900 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3120 0 0 {name=Mon2
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 0 {name=l1_Mon2 lab=extra2}
C {lab_pin.sym} 1420 3120 0 1 {name=l2_Mon2 lab=code2}
C {lab_pin.sym} 1460 3150 0 0 {name=l3_Mon2 lab=n2}
C {lab_pin.sym} 1460 3120 0 0 {name=l4_Mon2 lab=vss}
T {gate switch, no DC} 1380 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3120 0 0 {name=Moff2
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 3090 0 0 {name=l1_Moff2 lab=extra2}
C {lab_pin.sym} 1900 3120 0 1 {name=l2_Moff2 lab=code2_b}
C {lab_pin.sym} 1940 3150 0 0 {name=l3_Moff2 lab=vss}
C {lab_pin.sym} 1940 3120 0 0 {name=l4_Moff2 lab=vss}
T {holds Mextra2 off} 1860 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=Minv2_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l1_Minv2_p lab=code2_b}
C {lab_pin.sym} -20 3380 0 1 {name=l2_Minv2_p lab=code2}
C {lab_pin.sym} 20 3350 0 0 {name=l3_Minv2_p lab=vdd}
C {lab_pin.sym} 20 3380 0 0 {name=l4_Minv2_p lab=vdd}
T {minimum inverter} -60 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 3380 0 0 {name=Minv2_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 3350 0 0 {name=l1_Minv2_n lab=code2_b}
C {lab_pin.sym} 460 3380 0 1 {name=l2_Minv2_n lab=code2}
C {lab_pin.sym} 500 3410 0 0 {name=l3_Minv2_n lab=vss}
C {lab_pin.sym} 500 3380 0 0 {name=l4_Minv2_n lab=vss}
T {minimum inverter} 420 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 3380 0 0 {name=Mdiode3_0
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 3410 0 0 {name=l1_Mdiode3_0 lab=diode3}
C {lab_pin.sym} 940 3380 0 1 {name=l2_Mdiode3_0 lab=p3}
C {lab_pin.sym} 980 3350 0 0 {name=l3_Mdiode3_0 lab=vdd}
C {lab_pin.sym} 980 3380 0 0 {name=l4_Mdiode3_0 lab=vdd}
T {one of 4 units} 900 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 3380 0 0 {name=Mmain3_0
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 3410 0 0 {name=l1_Mmain3_0 lab=out3}
C {lab_pin.sym} 1420 3380 0 1 {name=l2_Mmain3_0 lab=p3}
C {lab_pin.sym} 1460 3350 0 0 {name=l3_Mmain3_0 lab=vdd}
C {lab_pin.sym} 1460 3380 0 0 {name=l4_Mmain3_0 lab=vdd}
T {copy of Mdiode3} 1380 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 3380 0 0 {name=Mdiode3_1
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 3410 0 0 {name=l1_Mdiode3_1 lab=diode3}
C {lab_pin.sym} 1900 3380 0 1 {name=l2_Mdiode3_1 lab=p3}
C {lab_pin.sym} 1940 3350 0 0 {name=l3_Mdiode3_1 lab=vdd}
C {lab_pin.sym} 1940 3380 0 0 {name=l4_Mdiode3_1 lab=vdd}
T {one of 4 units} 1860 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3640 0 0 {name=Mmain3_1
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l1_Mmain3_1 lab=out3}
C {lab_pin.sym} -20 3640 0 1 {name=l2_Mmain3_1 lab=p3}
C {lab_pin.sym} 20 3610 0 0 {name=l3_Mmain3_1 lab=vdd}
C {lab_pin.sym} 20 3640 0 0 {name=l4_Mmain3_1 lab=vdd}
T {copy of Mdiode3} -60 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3640 0 0 {name=Mdiode3_2
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 3670 0 0 {name=l1_Mdiode3_2 lab=diode3}
C {lab_pin.sym} 460 3640 0 1 {name=l2_Mdiode3_2 lab=p3}
C {lab_pin.sym} 500 3610 0 0 {name=l3_Mdiode3_2 lab=vdd}
C {lab_pin.sym} 500 3640 0 0 {name=l4_Mdiode3_2 lab=vdd}
T {one of 4 units} 420 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 3640 0 0 {name=Mmain3_2
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 3670 0 0 {name=l1_Mmain3_2 lab=out3}
C {lab_pin.sym} 940 3640 0 1 {name=l2_Mmain3_2 lab=p3}
C {lab_pin.sym} 980 3610 0 0 {name=l3_Mmain3_2 lab=vdd}
C {lab_pin.sym} 980 3640 0 0 {name=l4_Mmain3_2 lab=vdd}
T {copy of Mdiode3} 900 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 3640 0 0 {name=Mdiode3_3
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 3670 0 0 {name=l1_Mdiode3_3 lab=diode3}
C {lab_pin.sym} 1420 3640 0 1 {name=l2_Mdiode3_3 lab=p3}
C {lab_pin.sym} 1460 3610 0 0 {name=l3_Mdiode3_3 lab=vdd}
C {lab_pin.sym} 1460 3640 0 0 {name=l4_Mdiode3_3 lab=vdd}
T {one of 4 units} 1380 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 3640 0 0 {name=Mmain3_3
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 3670 0 0 {name=l1_Mmain3_3 lab=out3}
C {lab_pin.sym} 1900 3640 0 1 {name=l2_Mmain3_3 lab=p3}
C {lab_pin.sym} 1940 3610 0 0 {name=l3_Mmain3_3 lab=vdd}
C {lab_pin.sym} 1940 3640 0 0 {name=l4_Mmain3_3 lab=vdd}
T {copy of Mdiode3} 1860 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=Mextra3
W=2.461
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l1_Mextra3 lab=out3}
C {lab_pin.sym} -20 3900 0 1 {name=l2_Mextra3 lab=extra3}
C {lab_pin.sym} 20 3870 0 0 {name=l3_Mextra3 lab=vdd}
C {lab_pin.sym} 20 3900 0 0 {name=l4_Mextra3 lab=vdd}
T {21.8% of the units} -60 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 3900 0 0 {name=Mcasd3
W=8
L=0.5
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 3930 0 0 {name=l1_Mcasd3 lab=p3}
C {lab_pin.sym} 460 3900 0 1 {name=l2_Mcasd3 lab=pcas}
C {lab_pin.sym} 500 3870 0 0 {name=l3_Mcasd3 lab=diode3}
C {lab_pin.sym} 500 3900 0 0 {name=l4_Mcasd3 lab=vdd}
T {cascode, low overdrive} 420 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 3900 0 0 {name=Mcaso3
W=8
L=0.5
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 3930 0 0 {name=l1_Mcaso3 lab=n4}
C {lab_pin.sym} 940 3900 0 1 {name=l2_Mcaso3 lab=pcas}
C {lab_pin.sym} 980 3870 0 0 {name=l3_Mcaso3 lab=out3}
C {lab_pin.sym} 980 3900 0 0 {name=l4_Mcaso3 lab=vdd}
T {as the diode-side cascode} 900 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3900 0 0 {name=Mon3
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 3930 0 0 {name=l1_Mon3 lab=extra3}
C {lab_pin.sym} 1420 3900 0 1 {name=l2_Mon3 lab=code3_b}
C {lab_pin.sym} 1460 3870 0 0 {name=l3_Mon3 lab=p3}
C {lab_pin.sym} 1460 3900 0 0 {name=l4_Mon3 lab=vdd}
T {gate switch, no DC} 1380 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 3900 0 0 {name=Moff3
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 3930 0 0 {name=l1_Moff3 lab=extra3}
C {lab_pin.sym} 1900 3900 0 1 {name=l2_Moff3 lab=code3}
C {lab_pin.sym} 1940 3870 0 0 {name=l3_Moff3 lab=vdd}
C {lab_pin.sym} 1940 3900 0 0 {name=l4_Moff3 lab=vdd}
T {holds Mextra3 off} 1860 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4160 0 0 {name=Minv3_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 4190 0 0 {name=l1_Minv3_p lab=code3_b}
C {lab_pin.sym} -20 4160 0 1 {name=l2_Minv3_p lab=code3}
C {lab_pin.sym} 20 4130 0 0 {name=l3_Minv3_p lab=vdd}
C {lab_pin.sym} 20 4160 0 0 {name=l4_Minv3_p lab=vdd}
T {minimum inverter} -60 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4160 0 0 {name=Minv3_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 4130 0 0 {name=l1_Minv3_n lab=code3_b}
C {lab_pin.sym} 460 4160 0 1 {name=l2_Minv3_n lab=code3}
C {lab_pin.sym} 500 4190 0 0 {name=l3_Minv3_n lab=vss}
C {lab_pin.sym} 500 4160 0 0 {name=l4_Minv3_n lab=vss}
T {minimum inverter} 420 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 4160 0 0 {name=Mdiode4_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 4130 0 0 {name=l1_Mdiode4_0 lab=diode4}
C {lab_pin.sym} 940 4160 0 1 {name=l2_Mdiode4_0 lab=n4}
C {lab_pin.sym} 980 4190 0 0 {name=l3_Mdiode4_0 lab=vss}
C {lab_pin.sym} 980 4160 0 0 {name=l4_Mdiode4_0 lab=vss}
T {one of 4 units} 900 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 4160 0 0 {name=Mmain4_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 4130 0 0 {name=l1_Mmain4_0 lab=out4}
C {lab_pin.sym} 1420 4160 0 1 {name=l2_Mmain4_0 lab=n4}
C {lab_pin.sym} 1460 4190 0 0 {name=l3_Mmain4_0 lab=vss}
C {lab_pin.sym} 1460 4160 0 0 {name=l4_Mmain4_0 lab=vss}
T {copy of Mdiode4} 1380 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 4160 0 0 {name=Mdiode4_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 4130 0 0 {name=l1_Mdiode4_1 lab=diode4}
C {lab_pin.sym} 1900 4160 0 1 {name=l2_Mdiode4_1 lab=n4}
C {lab_pin.sym} 1940 4190 0 0 {name=l3_Mdiode4_1 lab=vss}
C {lab_pin.sym} 1940 4160 0 0 {name=l4_Mdiode4_1 lab=vss}
T {one of 4 units} 1860 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4420 0 0 {name=Mmain4_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l1_Mmain4_1 lab=out4}
C {lab_pin.sym} -20 4420 0 1 {name=l2_Mmain4_1 lab=n4}
C {lab_pin.sym} 20 4450 0 0 {name=l3_Mmain4_1 lab=vss}
C {lab_pin.sym} 20 4420 0 0 {name=l4_Mmain4_1 lab=vss}
T {copy of Mdiode4} -60 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 4420 0 0 {name=Mdiode4_2
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 4390 0 0 {name=l1_Mdiode4_2 lab=diode4}
C {lab_pin.sym} 460 4420 0 1 {name=l2_Mdiode4_2 lab=n4}
C {lab_pin.sym} 500 4450 0 0 {name=l3_Mdiode4_2 lab=vss}
C {lab_pin.sym} 500 4420 0 0 {name=l4_Mdiode4_2 lab=vss}
T {one of 4 units} 420 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 4420 0 0 {name=Mmain4_2
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 4390 0 0 {name=l1_Mmain4_2 lab=out4}
C {lab_pin.sym} 940 4420 0 1 {name=l2_Mmain4_2 lab=n4}
C {lab_pin.sym} 980 4450 0 0 {name=l3_Mmain4_2 lab=vss}
C {lab_pin.sym} 980 4420 0 0 {name=l4_Mmain4_2 lab=vss}
T {copy of Mdiode4} 900 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 4420 0 0 {name=Mdiode4_3
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 4390 0 0 {name=l1_Mdiode4_3 lab=diode4}
C {lab_pin.sym} 1420 4420 0 1 {name=l2_Mdiode4_3 lab=n4}
C {lab_pin.sym} 1460 4450 0 0 {name=l3_Mdiode4_3 lab=vss}
C {lab_pin.sym} 1460 4420 0 0 {name=l4_Mdiode4_3 lab=vss}
T {one of 4 units} 1380 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 4420 0 0 {name=Mmain4_3
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 4390 0 0 {name=l1_Mmain4_3 lab=out4}
C {lab_pin.sym} 1900 4420 0 1 {name=l2_Mmain4_3 lab=n4}
C {lab_pin.sym} 1940 4450 0 0 {name=l3_Mmain4_3 lab=vss}
C {lab_pin.sym} 1940 4420 0 0 {name=l4_Mmain4_3 lab=vss}
T {copy of Mdiode4} 1860 4480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4680 0 0 {name=Mextra4_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l1_Mextra4_0 lab=out4}
C {lab_pin.sym} -20 4680 0 1 {name=l2_Mextra4_0 lab=extra4}
C {lab_pin.sym} 20 4710 0 0 {name=l3_Mextra4_0 lab=vss}
C {lab_pin.sym} 20 4680 0 0 {name=l4_Mextra4_0 lab=vss}
T {as Mmain4} -60 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 4680 0 0 {name=Mextra4
W=2.534
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 4650 0 0 {name=l1_Mextra4 lab=out4}
C {lab_pin.sym} 460 4680 0 1 {name=l2_Mextra4 lab=extra4}
C {lab_pin.sym} 500 4710 0 0 {name=l3_Mextra4 lab=vss}
C {lab_pin.sym} 500 4680 0 0 {name=l4_Mextra4 lab=vss}
T {the last 0.9 unit of 48.5%} 420 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 4680 0 0 {name=Mcasd4
W=4.9
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 4650 0 0 {name=l1_Mcasd4 lab=n4}
C {lab_pin.sym} 940 4680 0 1 {name=l2_Mcasd4 lab=ncas}
C {lab_pin.sym} 980 4710 0 0 {name=l3_Mcasd4 lab=diode4}
C {lab_pin.sym} 980 4680 0 0 {name=l4_Mcasd4 lab=vss}
T {cascode, low overdrive} 900 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 4680 0 0 {name=Mcaso4
W=4.9
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 4650 0 0 {name=l1_Mcaso4 lab=p5}
C {lab_pin.sym} 1420 4680 0 1 {name=l2_Mcaso4 lab=ncas}
C {lab_pin.sym} 1460 4710 0 0 {name=l3_Mcaso4 lab=out4}
C {lab_pin.sym} 1460 4680 0 0 {name=l4_Mcaso4 lab=vss}
T {as the diode-side cascode} 1380 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 4680 0 0 {name=Mon4
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 4650 0 0 {name=l1_Mon4 lab=extra4}
C {lab_pin.sym} 1900 4680 0 1 {name=l2_Mon4 lab=code4}
C {lab_pin.sym} 1940 4710 0 0 {name=l3_Mon4 lab=n4}
C {lab_pin.sym} 1940 4680 0 0 {name=l4_Mon4 lab=vss}
T {gate switch, no DC} 1860 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4940 0 0 {name=Moff4
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 4910 0 0 {name=l1_Moff4 lab=extra4}
C {lab_pin.sym} -20 4940 0 1 {name=l2_Moff4 lab=code4_b}
C {lab_pin.sym} 20 4970 0 0 {name=l3_Moff4 lab=vss}
C {lab_pin.sym} 20 4940 0 0 {name=l4_Moff4 lab=vss}
T {holds Mextra4 off} -60 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 4940 0 0 {name=Minv4_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 4970 0 0 {name=l1_Minv4_p lab=code4_b}
C {lab_pin.sym} 460 4940 0 1 {name=l2_Minv4_p lab=code4}
C {lab_pin.sym} 500 4910 0 0 {name=l3_Minv4_p lab=vdd}
C {lab_pin.sym} 500 4940 0 0 {name=l4_Minv4_p lab=vdd}
T {minimum inverter} 420 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 4940 0 0 {name=Minv4_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 4910 0 0 {name=l1_Minv4_n lab=code4_b}
C {lab_pin.sym} 940 4940 0 1 {name=l2_Minv4_n lab=code4}
C {lab_pin.sym} 980 4970 0 0 {name=l3_Minv4_n lab=vss}
C {lab_pin.sym} 980 4940 0 0 {name=l4_Minv4_n lab=vss}
T {minimum inverter} 900 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 4940 0 0 {name=Mdiode5_0
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 4970 0 0 {name=l1_Mdiode5_0 lab=diode5}
C {lab_pin.sym} 1420 4940 0 1 {name=l2_Mdiode5_0 lab=p5}
C {lab_pin.sym} 1460 4910 0 0 {name=l3_Mdiode5_0 lab=vdd}
C {lab_pin.sym} 1460 4940 0 0 {name=l4_Mdiode5_0 lab=vdd}
T {one of 4 units} 1380 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 4940 0 0 {name=Mmain5_0
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 4970 0 0 {name=l1_Mmain5_0 lab=out5}
C {lab_pin.sym} 1900 4940 0 1 {name=l2_Mmain5_0 lab=p5}
C {lab_pin.sym} 1940 4910 0 0 {name=l3_Mmain5_0 lab=vdd}
C {lab_pin.sym} 1940 4940 0 0 {name=l4_Mmain5_0 lab=vdd}
T {copy of Mdiode5} 1860 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5200 0 0 {name=Mdiode5_1
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l1_Mdiode5_1 lab=diode5}
C {lab_pin.sym} -20 5200 0 1 {name=l2_Mdiode5_1 lab=p5}
C {lab_pin.sym} 20 5170 0 0 {name=l3_Mdiode5_1 lab=vdd}
C {lab_pin.sym} 20 5200 0 0 {name=l4_Mdiode5_1 lab=vdd}
T {one of 4 units} -60 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 5200 0 0 {name=Mmain5_1
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 5230 0 0 {name=l1_Mmain5_1 lab=out5}
C {lab_pin.sym} 460 5200 0 1 {name=l2_Mmain5_1 lab=p5}
C {lab_pin.sym} 500 5170 0 0 {name=l3_Mmain5_1 lab=vdd}
C {lab_pin.sym} 500 5200 0 0 {name=l4_Mmain5_1 lab=vdd}
T {copy of Mdiode5} 420 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 5200 0 0 {name=Mdiode5_2
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 5230 0 0 {name=l1_Mdiode5_2 lab=diode5}
C {lab_pin.sym} 940 5200 0 1 {name=l2_Mdiode5_2 lab=p5}
C {lab_pin.sym} 980 5170 0 0 {name=l3_Mdiode5_2 lab=vdd}
C {lab_pin.sym} 980 5200 0 0 {name=l4_Mdiode5_2 lab=vdd}
T {one of 4 units} 900 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 5200 0 0 {name=Mmain5_2
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 5230 0 0 {name=l1_Mmain5_2 lab=out5}
C {lab_pin.sym} 1420 5200 0 1 {name=l2_Mmain5_2 lab=p5}
C {lab_pin.sym} 1460 5170 0 0 {name=l3_Mmain5_2 lab=vdd}
C {lab_pin.sym} 1460 5200 0 0 {name=l4_Mmain5_2 lab=vdd}
T {copy of Mdiode5} 1380 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 5200 0 0 {name=Mdiode5_3
W=2.9
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 5230 0 0 {name=l1_Mdiode5_3 lab=diode5}
C {lab_pin.sym} 1900 5200 0 1 {name=l2_Mdiode5_3 lab=p5}
C {lab_pin.sym} 1940 5170 0 0 {name=l3_Mdiode5_3 lab=vdd}
C {lab_pin.sym} 1940 5200 0 0 {name=l4_Mdiode5_3 lab=vdd}
T {one of 4 units} 1860 5260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5460 0 0 {name=Mmain5_3
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 5490 0 0 {name=l1_Mmain5_3 lab=out5}
C {lab_pin.sym} -20 5460 0 1 {name=l2_Mmain5_3 lab=p5}
C {lab_pin.sym} 20 5430 0 0 {name=l3_Mmain5_3 lab=vdd}
C {lab_pin.sym} 20 5460 0 0 {name=l4_Mmain5_3 lab=vdd}
T {copy of Mdiode5} -60 5520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 5460 0 0 {name=Mextra5_0
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 5490 0 0 {name=l1_Mextra5_0 lab=out5}
C {lab_pin.sym} 460 5460 0 1 {name=l2_Mextra5_0 lab=extra5}
C {lab_pin.sym} 500 5430 0 0 {name=l3_Mextra5_0 lab=vdd}
C {lab_pin.sym} 500 5460 0 0 {name=l4_Mextra5_0 lab=vdd}
T {as Mmain5} 420 5520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 5460 0 0 {name=Mextra5_1
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 5490 0 0 {name=l1_Mextra5_1 lab=out5}
C {lab_pin.sym} 940 5460 0 1 {name=l2_Mextra5_1 lab=extra5}
C {lab_pin.sym} 980 5430 0 0 {name=l3_Mextra5_1 lab=vdd}
C {lab_pin.sym} 980 5460 0 0 {name=l4_Mextra5_1 lab=vdd}
T {as Mmain5} 900 5520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 5460 0 0 {name=Mextra5_2
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 5490 0 0 {name=l1_Mextra5_2 lab=out5}
C {lab_pin.sym} 1420 5460 0 1 {name=l2_Mextra5_2 lab=extra5}
C {lab_pin.sym} 1460 5430 0 0 {name=l3_Mextra5_2 lab=vdd}
C {lab_pin.sym} 1460 5460 0 0 {name=l4_Mextra5_2 lab=vdd}
T {as Mmain5} 1380 5520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 5460 0 0 {name=Mextra5_3
W=2.781
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 5490 0 0 {name=l1_Mextra5_3 lab=out5}
C {lab_pin.sym} 1900 5460 0 1 {name=l2_Mextra5_3 lab=extra5}
C {lab_pin.sym} 1940 5430 0 0 {name=l3_Mextra5_3 lab=vdd}
C {lab_pin.sym} 1940 5460 0 0 {name=l4_Mextra5_3 lab=vdd}
T {as Mmain5} 1860 5520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5720 0 0 {name=Mextra5
W=2.27
L=2.1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 5750 0 0 {name=l1_Mextra5 lab=out5}
C {lab_pin.sym} -20 5720 0 1 {name=l2_Mextra5 lab=extra5}
C {lab_pin.sym} 20 5690 0 0 {name=l3_Mextra5 lab=vdd}
C {lab_pin.sym} 20 5720 0 0 {name=l4_Mextra5 lab=vdd}
T {the last 21% of the units, set by the code 31 to 32 step} -60 5780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 5720 0 0 {name=Mcasd5
W=8
L=0.5
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 5750 0 0 {name=l1_Mcasd5 lab=p5}
C {lab_pin.sym} 460 5720 0 1 {name=l2_Mcasd5 lab=pcas}
C {lab_pin.sym} 500 5690 0 0 {name=l3_Mcasd5 lab=diode5}
C {lab_pin.sym} 500 5720 0 0 {name=l4_Mcasd5 lab=vdd}
T {cascode, low overdrive} 420 5780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 5720 0 0 {name=Mcaso5
W=12
L=0.5
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 5750 0 0 {name=l1_Mcaso5 lab=iout}
C {lab_pin.sym} 940 5720 0 1 {name=l2_Mcaso5 lab=pcas}
C {lab_pin.sym} 980 5690 0 0 {name=l3_Mcaso5 lab=out5}
C {lab_pin.sym} 980 5720 0 0 {name=l4_Mcaso5 lab=vdd}
T {cascode for 24 uA} 900 5780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 5720 0 0 {name=Mon5
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 5750 0 0 {name=l1_Mon5 lab=extra5}
C {lab_pin.sym} 1420 5720 0 1 {name=l2_Mon5 lab=code5_b}
C {lab_pin.sym} 1460 5690 0 0 {name=l3_Mon5 lab=p5}
C {lab_pin.sym} 1460 5720 0 0 {name=l4_Mon5 lab=vdd}
T {gate switch, no DC} 1380 5780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 5720 0 0 {name=Moff5
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 5750 0 0 {name=l1_Moff5 lab=extra5}
C {lab_pin.sym} 1900 5720 0 1 {name=l2_Moff5 lab=code5}
C {lab_pin.sym} 1940 5690 0 0 {name=l3_Moff5 lab=vdd}
C {lab_pin.sym} 1940 5720 0 0 {name=l4_Moff5 lab=vdd}
T {holds Mextra5 off} 1860 5780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5980 0 0 {name=Minv5_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 6010 0 0 {name=l1_Minv5_p lab=code5_b}
C {lab_pin.sym} -20 5980 0 1 {name=l2_Minv5_p lab=code5}
C {lab_pin.sym} 20 5950 0 0 {name=l3_Minv5_p lab=vdd}
C {lab_pin.sym} 20 5980 0 0 {name=l4_Minv5_p lab=vdd}
T {minimum inverter} -60 6040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 5980 0 0 {name=Minv5_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 5950 0 0 {name=l1_Minv5_n lab=code5_b}
C {lab_pin.sym} 460 5980 0 1 {name=l2_Minv5_n lab=code5}
C {lab_pin.sym} 500 6010 0 0 {name=l3_Minv5_n lab=vss}
C {lab_pin.sym} 500 5980 0 0 {name=l4_Minv5_n lab=vss}
T {minimum inverter} 420 6040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 5980 0 0 {name=Mtap_0
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 5950 0 0 {name=l1_Mtap_0 lab=pcas}
C {lab_pin.sym} 940 5980 0 1 {name=l2_Mtap_0 lab=iin}
C {lab_pin.sym} 980 6010 0 0 {name=l3_Mtap_0 lab=vss}
C {lab_pin.sym} 980 5980 0 0 {name=l4_Mtap_0 lab=vss}
T {two units of Mdiode0, 1.1 uA} 900 6040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 5980 0 0 {name=Mtap_1
W=2.9
L=2.1
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 5950 0 0 {name=l1_Mtap_1 lab=pcas}
C {lab_pin.sym} 1420 5980 0 1 {name=l2_Mtap_1 lab=iin}
C {lab_pin.sym} 1460 6010 0 0 {name=l3_Mtap_1 lab=vss}
C {lab_pin.sym} 1460 5980 0 0 {name=l4_Mtap_1 lab=vss}
T {two units of Mdiode0, 1.1 uA} 1380 6040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 5980 0 0 {name=Mpcas
W=1.05
L=3.9
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 6010 0 0 {name=l1_Mpcas lab=pcas}
C {lab_pin.sym} 1900 5980 0 1 {name=l2_Mpcas lab=pcas}
C {lab_pin.sym} 1940 5950 0 0 {name=l3_Mpcas lab=vdd}
C {lab_pin.sym} 1940 5980 0 0 {name=l4_Mpcas lab=vdd}
T {cascode gate, tracks the unit VSD window} 1860 6040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6240 0 0 {name=Mcopy
W=2.1
L=3.9
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 6270 0 0 {name=l1_Mcopy lab=ncas}
C {lab_pin.sym} -20 6240 0 1 {name=l2_Mcopy lab=pcas}
C {lab_pin.sym} 20 6210 0 0 {name=l3_Mcopy lab=vdd}
C {lab_pin.sym} 20 6240 0 0 {name=l4_Mcopy lab=vdd}
T {twice Mpcas, 2.2 uA} -60 6300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 6240 0 0 {name=Mncas
W=0.6
L=2
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 6210 0 0 {name=l1_Mncas lab=ncas}
C {lab_pin.sym} 460 6240 0 1 {name=l2_Mncas lab=ncas}
C {lab_pin.sym} 500 6270 0 0 {name=l3_Mncas lab=vss}
C {lab_pin.sym} 500 6240 0 0 {name=l4_Mncas lab=vss}
T {standard VT, tracks the unit VDS window} 420 6300 0 0 0.2 0.2 {}
