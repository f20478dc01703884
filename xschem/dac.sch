v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 6-bit exponential current DAC, 42/41 (1.0244) per code} -400 -140 0 0 0.5 0.5 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mdiode0
W=2
L=16
nf=1
mult=41
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_Mdiode0 lab=diode0}
C {lab_pin.sym} -20 0 0 1 {name=l2_Mdiode0 lab=iin}
C {lab_pin.sym} 20 30 0 0 {name=l3_Mdiode0 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4_Mdiode0 lab=vss}
T {41 units} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=Mmain0
W=2
L=16
nf=1
mult=41
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Mmain0 lab=out0}
C {lab_pin.sym} 460 0 0 1 {name=l2_Mmain0 lab=iin}
C {lab_pin.sym} 500 30 0 0 {name=l3_Mmain0 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4_Mmain0 lab=vss}
T {41 units, 1:1 with the diode} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=Mextra0
W=2
L=16
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_Mextra0 lab=xout0}
C {lab_pin.sym} 940 0 0 1 {name=l2_Mextra0 lab=extra0}
C {lab_pin.sym} 980 30 0 0 {name=l3_Mextra0 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l4_Mextra0 lab=vss}
T {1 more units, 1.02439 when on} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=Mcasd0
W=0.7
L=2
nf=1
mult=41
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l1_Mcasd0 lab=iin}
C {lab_pin.sym} 1420 0 0 1 {name=l2_Mcasd0 lab=ncas}
C {lab_pin.sym} 1460 30 0 0 {name=l3_Mcasd0 lab=diode0}
C {lab_pin.sym} 1460 0 0 0 {name=l4_Mcasd0 lab=vss}
T {one cascode unit a mirror unit} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=Mcaso0
W=0.7
L=2
nf=1
mult=41
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l1_Mcaso0 lab=p1}
C {lab_pin.sym} 1900 0 0 1 {name=l2_Mcaso0 lab=ncas}
C {lab_pin.sym} 1940 30 0 0 {name=l3_Mcaso0 lab=out0}
C {lab_pin.sym} 1940 0 0 0 {name=l4_Mcaso0 lab=vss}
T {as Mcasd0} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=Mcasx0
W=0.7
L=2
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1_Mcasx0 lab=p1}
C {lab_pin.sym} -20 260 0 1 {name=l2_Mcasx0 lab=ncas}
C {lab_pin.sym} 20 290 0 0 {name=l3_Mcasx0 lab=xout0}
C {lab_pin.sym} 20 260 0 0 {name=l4_Mcasx0 lab=vss}
T {own cascode, so Mmain0 keeps its VDS when the bit is on} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=Mon0
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l1_Mon0 lab=extra0}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mon0 lab=code0}
C {lab_pin.sym} 500 290 0 0 {name=l3_Mon0 lab=iin}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mon0 lab=vss}
T {gate switch, no DC} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=Moff0
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l1_Moff0 lab=extra0}
C {lab_pin.sym} 940 260 0 1 {name=l2_Moff0 lab=code0_b}
C {lab_pin.sym} 980 290 0 0 {name=l3_Moff0 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l4_Moff0 lab=vss}
T {holds Mextra0 off} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=Minv0_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l1_Minv0_p lab=code0_b}
C {lab_pin.sym} 1420 260 0 1 {name=l2_Minv0_p lab=code0}
C {lab_pin.sym} 1460 230 0 0 {name=l3_Minv0_p lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=l4_Minv0_p lab=vdd}
T {minimum inverter} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=Minv0_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l1_Minv0_n lab=code0_b}
C {lab_pin.sym} 1900 260 0 1 {name=l2_Minv0_n lab=code0}
C {lab_pin.sym} 1940 290 0 0 {name=l3_Minv0_n lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l4_Minv0_n lab=vss}
T {minimum inverter} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mdiode1
W=4
L=16
nf=1
mult=61
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l1_Mdiode1 lab=diode1}
C {lab_pin.sym} -20 520 0 1 {name=l2_Mdiode1 lab=p1}
C {lab_pin.sym} 20 490 0 0 {name=l3_Mdiode1 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l4_Mdiode1 lab=vdd}
T {61 units} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 520 0 0 {name=Mmain1
W=4
L=16
nf=1
mult=61
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 550 0 0 {name=l1_Mmain1 lab=out1}
C {lab_pin.sym} 460 520 0 1 {name=l2_Mmain1 lab=p1}
C {lab_pin.sym} 500 490 0 0 {name=l3_Mmain1 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l4_Mmain1 lab=vdd}
T {61 units, 1:1 with the diode} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=Mextra1
W=4
L=16
nf=1
mult=3
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l1_Mextra1 lab=xout1}
C {lab_pin.sym} 940 520 0 1 {name=l2_Mextra1 lab=extra1}
C {lab_pin.sym} 980 490 0 0 {name=l3_Mextra1 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l4_Mextra1 lab=vdd}
T {3 more units, 1.04918 when on} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 520 0 0 {name=Mcasd1
W=2
L=2
nf=1
mult=61
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l1_Mcasd1 lab=p1}
C {lab_pin.sym} 1420 520 0 1 {name=l2_Mcasd1 lab=pcas}
C {lab_pin.sym} 1460 490 0 0 {name=l3_Mcasd1 lab=diode1}
C {lab_pin.sym} 1460 520 0 0 {name=l4_Mcasd1 lab=vdd}
T {one cascode unit a mirror unit} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 520 0 0 {name=Mcaso1
W=2
L=2
nf=1
mult=61
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l1_Mcaso1 lab=n2}
C {lab_pin.sym} 1900 520 0 1 {name=l2_Mcaso1 lab=pcas}
C {lab_pin.sym} 1940 490 0 0 {name=l3_Mcaso1 lab=out1}
C {lab_pin.sym} 1940 520 0 0 {name=l4_Mcaso1 lab=vdd}
T {as Mcasd1} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=Mcasx1
W=2
L=2
nf=1
mult=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l1_Mcasx1 lab=n2}
C {lab_pin.sym} -20 780 0 1 {name=l2_Mcasx1 lab=pcas}
C {lab_pin.sym} 20 750 0 0 {name=l3_Mcasx1 lab=xout1}
C {lab_pin.sym} 20 780 0 0 {name=l4_Mcasx1 lab=vdd}
T {own cascode, so Mmain1 keeps its VDS when the bit is on} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=Mon1
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l1_Mon1 lab=extra1}
C {lab_pin.sym} 460 780 0 1 {name=l2_Mon1 lab=code1}
C {lab_pin.sym} 500 810 0 0 {name=l3_Mon1 lab=p1}
C {lab_pin.sym} 500 780 0 0 {name=l4_Mon1 lab=vss}
T {gate switch, no DC} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 780 0 0 {name=Moff1
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l1_Moff1 lab=extra1}
C {lab_pin.sym} 940 780 0 1 {name=l2_Moff1 lab=code1}
C {lab_pin.sym} 980 750 0 0 {name=l3_Moff1 lab=vdd}
C {lab_pin.sym} 980 780 0 0 {name=l4_Moff1 lab=vdd}
T {holds Mextra1 off} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=Minv1_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l1_Minv1_p lab=code1_b}
C {lab_pin.sym} 1420 780 0 1 {name=l2_Minv1_p lab=code1}
C {lab_pin.sym} 1460 750 0 0 {name=l3_Minv1_p lab=vdd}
C {lab_pin.sym} 1460 780 0 0 {name=l4_Minv1_p lab=vdd}
T {minimum inverter} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 0 {name=Minv1_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l1_Minv1_n lab=code1_b}
C {lab_pin.sym} 1900 780 0 1 {name=l2_Minv1_n lab=code1}
C {lab_pin.sym} 1940 810 0 0 {name=l3_Minv1_n lab=vss}
C {lab_pin.sym} 1940 780 0 0 {name=l4_Minv1_n lab=vss}
T {minimum inverter} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=Mdiode2
W=2
L=16
nf=1
mult=79
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l1_Mdiode2 lab=diode2}
C {lab_pin.sym} -20 1040 0 1 {name=l2_Mdiode2 lab=n2}
C {lab_pin.sym} 20 1070 0 0 {name=l3_Mdiode2 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l4_Mdiode2 lab=vss}
T {79 units} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1040 0 0 {name=Mmain2
W=2
L=16
nf=1
mult=79
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1010 0 0 {name=l1_Mmain2 lab=out2}
C {lab_pin.sym} 460 1040 0 1 {name=l2_Mmain2 lab=n2}
C {lab_pin.sym} 500 1070 0 0 {name=l3_Mmain2 lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l4_Mmain2 lab=vss}
T {79 units, 1:1 with the diode} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1040 0 0 {name=Mextra2
W=2
L=16
nf=1
mult=8
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l1_Mextra2 lab=xout2}
C {lab_pin.sym} 940 1040 0 1 {name=l2_Mextra2 lab=extra2}
C {lab_pin.sym} 980 1070 0 0 {name=l3_Mextra2 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l4_Mextra2 lab=vss}
T {8 more units, 1.10127 when on} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1040 0 0 {name=Mcasd2
W=0.42
L=4
nf=1
mult=79
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 0 {name=l1_Mcasd2 lab=n2}
C {lab_pin.sym} 1420 1040 0 1 {name=l2_Mcasd2 lab=ncas}
C {lab_pin.sym} 1460 1070 0 0 {name=l3_Mcasd2 lab=diode2}
C {lab_pin.sym} 1460 1040 0 0 {name=l4_Mcasd2 lab=vss}
T {one cascode unit a mirror unit} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1040 0 0 {name=Mcaso2
W=0.42
L=4
nf=1
mult=79
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l1_Mcaso2 lab=p3}
C {lab_pin.sym} 1900 1040 0 1 {name=l2_Mcaso2 lab=ncas}
C {lab_pin.sym} 1940 1070 0 0 {name=l3_Mcaso2 lab=out2}
C {lab_pin.sym} 1940 1040 0 0 {name=l4_Mcaso2 lab=vss}
T {as Mcasd2} 1860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=Mcasx2
W=0.42
L=4
nf=1
mult=8
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l1_Mcasx2 lab=p3}
C {lab_pin.sym} -20 1300 0 1 {name=l2_Mcasx2 lab=ncas}
C {lab_pin.sym} 20 1330 0 0 {name=l3_Mcasx2 lab=xout2}
C {lab_pin.sym} 20 1300 0 0 {name=l4_Mcasx2 lab=vss}
T {own cascode, so Mmain2 keeps its VDS when the bit is on} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=Mon2
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 1270 0 0 {name=l1_Mon2 lab=extra2}
C {lab_pin.sym} 460 1300 0 1 {name=l2_Mon2 lab=code2}
C {lab_pin.sym} 500 1330 0 0 {name=l3_Mon2 lab=n2}
C {lab_pin.sym} 500 1300 0 0 {name=l4_Mon2 lab=vss}
T {gate switch, no DC} 420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=Moff2
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l1_Moff2 lab=extra2}
C {lab_pin.sym} 940 1300 0 1 {name=l2_Moff2 lab=code2_b}
C {lab_pin.sym} 980 1330 0 0 {name=l3_Moff2 lab=vss}
C {lab_pin.sym} 980 1300 0 0 {name=l4_Moff2 lab=vss}
T {holds Mextra2 off} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=Minv2_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l1_Minv2_p lab=code2_b}
C {lab_pin.sym} 1420 1300 0 1 {name=l2_Minv2_p lab=code2}
C {lab_pin.sym} 1460 1270 0 0 {name=l3_Minv2_p lab=vdd}
C {lab_pin.sym} 1460 1300 0 0 {name=l4_Minv2_p lab=vdd}
T {minimum inverter} 1380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1300 0 0 {name=Minv2_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 0 {name=l1_Minv2_n lab=code2_b}
C {lab_pin.sym} 1900 1300 0 1 {name=l2_Minv2_n lab=code2}
C {lab_pin.sym} 1940 1330 0 0 {name=l3_Minv2_n lab=vss}
C {lab_pin.sym} 1940 1300 0 0 {name=l4_Minv2_n lab=vss}
T {minimum inverter} 1860 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=Mdiode3
W=4
L=16
nf=1
mult=47
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l1_Mdiode3 lab=diode3}
C {lab_pin.sym} -20 1560 0 1 {name=l2_Mdiode3 lab=p3}
C {lab_pin.sym} 20 1530 0 0 {name=l3_Mdiode3 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l4_Mdiode3 lab=vdd}
T {47 units} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1560 0 0 {name=Mmain3
W=4
L=16
nf=1
mult=47
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 1590 0 0 {name=l1_Mmain3 lab=out3}
C {lab_pin.sym} 460 1560 0 1 {name=l2_Mmain3 lab=p3}
C {lab_pin.sym} 500 1530 0 0 {name=l3_Mmain3 lab=vdd}
C {lab_pin.sym} 500 1560 0 0 {name=l4_Mmain3 lab=vdd}
T {47 units, 1:1 with the diode} 420 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1560 0 0 {name=Mextra3
W=4
L=16
nf=1
mult=10
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l1_Mextra3 lab=xout3}
C {lab_pin.sym} 940 1560 0 1 {name=l2_Mextra3 lab=extra3}
C {lab_pin.sym} 980 1530 0 0 {name=l3_Mextra3 lab=vdd}
C {lab_pin.sym} 980 1560 0 0 {name=l4_Mextra3 lab=vdd}
T {10 more units, 1.21277 when on} 900 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1560 0 0 {name=Mcasd3
W=2
L=2
nf=1
mult=47
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 0 {name=l1_Mcasd3 lab=p3}
C {lab_pin.sym} 1420 1560 0 1 {name=l2_Mcasd3 lab=pcas}
C {lab_pin.sym} 1460 1530 0 0 {name=l3_Mcasd3 lab=diode3}
C {lab_pin.sym} 1460 1560 0 0 {name=l4_Mcasd3 lab=vdd}
T {one cascode unit a mirror unit} 1380 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1560 0 0 {name=Mcaso3
W=2
L=2
nf=1
mult=47
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 1590 0 0 {name=l1_Mcaso3 lab=n4}
C {lab_pin.sym} 1900 1560 0 1 {name=l2_Mcaso3 lab=pcas}
C {lab_pin.sym} 1940 1530 0 0 {name=l3_Mcaso3 lab=out3}
C {lab_pin.sym} 1940 1560 0 0 {name=l4_Mcaso3 lab=vdd}
T {as Mcasd3} 1860 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=Mcasx3
W=2
L=2
nf=1
mult=10
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l1_Mcasx3 lab=n4}
C {lab_pin.sym} -20 1820 0 1 {name=l2_Mcasx3 lab=pcas}
C {lab_pin.sym} 20 1790 0 0 {name=l3_Mcasx3 lab=xout3}
C {lab_pin.sym} 20 1820 0 0 {name=l4_Mcasx3 lab=vdd}
T {own cascode, so Mmain3 keeps its VDS when the bit is on} -60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1820 0 0 {name=Mon3
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 1790 0 0 {name=l1_Mon3 lab=extra3}
C {lab_pin.sym} 460 1820 0 1 {name=l2_Mon3 lab=code3}
C {lab_pin.sym} 500 1850 0 0 {name=l3_Mon3 lab=p3}
C {lab_pin.sym} 500 1820 0 0 {name=l4_Mon3 lab=vss}
T {gate switch, no DC} 420 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1820 0 0 {name=Moff3
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l1_Moff3 lab=extra3}
C {lab_pin.sym} 940 1820 0 1 {name=l2_Moff3 lab=code3}
C {lab_pin.sym} 980 1790 0 0 {name=l3_Moff3 lab=vdd}
C {lab_pin.sym} 980 1820 0 0 {name=l4_Moff3 lab=vdd}
T {holds Mextra3 off} 900 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1820 0 0 {name=Minv3_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 0 {name=l1_Minv3_p lab=code3_b}
C {lab_pin.sym} 1420 1820 0 1 {name=l2_Minv3_p lab=code3}
C {lab_pin.sym} 1460 1790 0 0 {name=l3_Minv3_p lab=vdd}
C {lab_pin.sym} 1460 1820 0 0 {name=l4_Minv3_p lab=vdd}
T {minimum inverter} 1380 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1820 0 0 {name=Minv3_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 1790 0 0 {name=l1_Minv3_n lab=code3_b}
C {lab_pin.sym} 1900 1820 0 1 {name=l2_Minv3_n lab=code3}
C {lab_pin.sym} 1940 1850 0 0 {name=l3_Minv3_n lab=vss}
C {lab_pin.sym} 1940 1820 0 0 {name=l4_Minv3_n lab=vss}
T {minimum inverter} 1860 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=Mdiode4
W=2
L=16
nf=1
mult=34
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l1_Mdiode4 lab=diode4}
C {lab_pin.sym} -20 2080 0 1 {name=l2_Mdiode4 lab=n4}
C {lab_pin.sym} 20 2110 0 0 {name=l3_Mdiode4 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l4_Mdiode4 lab=vss}
T {34 units} -60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2080 0 0 {name=Mmain4
W=2
L=16
nf=1
mult=34
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 2050 0 0 {name=l1_Mmain4 lab=out4}
C {lab_pin.sym} 460 2080 0 1 {name=l2_Mmain4 lab=n4}
C {lab_pin.sym} 500 2110 0 0 {name=l3_Mmain4 lab=vss}
C {lab_pin.sym} 500 2080 0 0 {name=l4_Mmain4 lab=vss}
T {34 units, 1:1 with the diode} 420 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 2080 0 0 {name=Mextra4
W=2
L=16
nf=1
mult=16
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l1_Mextra4 lab=xout4}
C {lab_pin.sym} 940 2080 0 1 {name=l2_Mextra4 lab=extra4}
C {lab_pin.sym} 980 2110 0 0 {name=l3_Mextra4 lab=vss}
C {lab_pin.sym} 980 2080 0 0 {name=l4_Mextra4 lab=vss}
T {16 more units, 1.47059 when on} 900 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2080 0 0 {name=Mcasd4
W=2
L=2
nf=1
mult=34
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l1_Mcasd4 lab=n4}
C {lab_pin.sym} 1420 2080 0 1 {name=l2_Mcasd4 lab=ncas}
C {lab_pin.sym} 1460 2110 0 0 {name=l3_Mcasd4 lab=diode4}
C {lab_pin.sym} 1460 2080 0 0 {name=l4_Mcasd4 lab=vss}
T {one cascode unit a mirror unit} 1380 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 2080 0 0 {name=Mcaso4
W=2
L=2
nf=1
mult=34
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 2050 0 0 {name=l1_Mcaso4 lab=p5}
C {lab_pin.sym} 1900 2080 0 1 {name=l2_Mcaso4 lab=ncas}
C {lab_pin.sym} 1940 2110 0 0 {name=l3_Mcaso4 lab=out4}
C {lab_pin.sym} 1940 2080 0 0 {name=l4_Mcaso4 lab=vss}
T {as Mcasd4} 1860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=Mcasx4
W=2
L=2
nf=1
mult=16
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l1_Mcasx4 lab=p5}
C {lab_pin.sym} -20 2340 0 1 {name=l2_Mcasx4 lab=ncas}
C {lab_pin.sym} 20 2370 0 0 {name=l3_Mcasx4 lab=xout4}
C {lab_pin.sym} 20 2340 0 0 {name=l4_Mcasx4 lab=vss}
T {own cascode, so Mmain4 keeps its VDS when the bit is on} -60 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2340 0 0 {name=Mon4
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 2310 0 0 {name=l1_Mon4 lab=extra4}
C {lab_pin.sym} 460 2340 0 1 {name=l2_Mon4 lab=code4}
C {lab_pin.sym} 500 2370 0 0 {name=l3_Mon4 lab=n4}
C {lab_pin.sym} 500 2340 0 0 {name=l4_Mon4 lab=vss}
T {gate switch, no DC} 420 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2340 0 0 {name=Moff4
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 2310 0 0 {name=l1_Moff4 lab=extra4}
C {lab_pin.sym} 940 2340 0 1 {name=l2_Moff4 lab=code4_b}
C {lab_pin.sym} 980 2370 0 0 {name=l3_Moff4 lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l4_Moff4 lab=vss}
T {holds Mextra4 off} 900 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2340 0 0 {name=Minv4_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 0 {name=l1_Minv4_p lab=code4_b}
C {lab_pin.sym} 1420 2340 0 1 {name=l2_Minv4_p lab=code4}
C {lab_pin.sym} 1460 2310 0 0 {name=l3_Minv4_p lab=vdd}
C {lab_pin.sym} 1460 2340 0 0 {name=l4_Minv4_p lab=vdd}
T {minimum inverter} 1380 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2340 0 0 {name=Minv4_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 2310 0 0 {name=l1_Minv4_n lab=code4_b}
C {lab_pin.sym} 1900 2340 0 1 {name=l2_Minv4_n lab=code4}
C {lab_pin.sym} 1940 2370 0 0 {name=l3_Minv4_n lab=vss}
C {lab_pin.sym} 1940 2340 0 0 {name=l4_Minv4_n lab=vss}
T {minimum inverter} 1860 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mdiode5
W=4
L=16
nf=1
mult=37
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l1_Mdiode5 lab=diode5}
C {lab_pin.sym} -20 2600 0 1 {name=l2_Mdiode5 lab=p5}
C {lab_pin.sym} 20 2570 0 0 {name=l3_Mdiode5 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l4_Mdiode5 lab=vdd}
T {37 units} -60 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2600 0 0 {name=Mmain5
W=4
L=16
nf=1
mult=37
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 2630 0 0 {name=l1_Mmain5 lab=out5}
C {lab_pin.sym} 460 2600 0 1 {name=l2_Mmain5 lab=p5}
C {lab_pin.sym} 500 2570 0 0 {name=l3_Mmain5 lab=vdd}
C {lab_pin.sym} 500 2600 0 0 {name=l4_Mmain5 lab=vdd}
T {37 units, 1:1 with the diode} 420 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2600 0 0 {name=Mextra5
W=4
L=16
nf=1
mult=43
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 2630 0 0 {name=l1_Mextra5 lab=xout5}
C {lab_pin.sym} 940 2600 0 1 {name=l2_Mextra5 lab=extra5}
C {lab_pin.sym} 980 2570 0 0 {name=l3_Mextra5 lab=vdd}
C {lab_pin.sym} 980 2600 0 0 {name=l4_Mextra5 lab=vdd}
T {43 more units, 2.16216 when on} 900 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 2600 0 0 {name=Mcasd5
W=2
L=2
nf=1
mult=37
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 2630 0 0 {name=l1_Mcasd5 lab=p5}
C {lab_pin.sym} 1420 2600 0 1 {name=l2_Mcasd5 lab=pcas}
C {lab_pin.sym} 1460 2570 0 0 {name=l3_Mcasd5 lab=diode5}
C {lab_pin.sym} 1460 2600 0 0 {name=l4_Mcasd5 lab=vdd}
T {one cascode unit a mirror unit} 1380 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 2600 0 0 {name=Mcaso5
W=2
L=2
nf=1
mult=37
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 0 {name=l1_Mcaso5 lab=iout}
C {lab_pin.sym} 1900 2600 0 1 {name=l2_Mcaso5 lab=pcas}
C {lab_pin.sym} 1940 2570 0 0 {name=l3_Mcaso5 lab=out5}
C {lab_pin.sym} 1940 2600 0 0 {name=l4_Mcaso5 lab=vdd}
T {as Mcasd5} 1860 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2860 0 0 {name=Mcasx5
W=2
L=2
nf=1
mult=43
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l1_Mcasx5 lab=iout}
C {lab_pin.sym} -20 2860 0 1 {name=l2_Mcasx5 lab=pcas}
C {lab_pin.sym} 20 2830 0 0 {name=l3_Mcasx5 lab=xout5}
C {lab_pin.sym} 20 2860 0 0 {name=l4_Mcasx5 lab=vdd}
T {own cascode, so Mmain5 keeps its VDS when the bit is on} -60 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2860 0 0 {name=Mon5
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 2830 0 0 {name=l1_Mon5 lab=extra5}
C {lab_pin.sym} 460 2860 0 1 {name=l2_Mon5 lab=code5}
C {lab_pin.sym} 500 2890 0 0 {name=l3_Mon5 lab=p5}
C {lab_pin.sym} 500 2860 0 0 {name=l4_Mon5 lab=vss}
T {gate switch, no DC} 420 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2860 0 0 {name=Moff5
W=0.42
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 2890 0 0 {name=l1_Moff5 lab=extra5}
C {lab_pin.sym} 940 2860 0 1 {name=l2_Moff5 lab=code5}
C {lab_pin.sym} 980 2830 0 0 {name=l3_Moff5 lab=vdd}
C {lab_pin.sym} 980 2860 0 0 {name=l4_Moff5 lab=vdd}
T {holds Mextra5 off} 900 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2860 0 0 {name=Minv5_p
W=0.84
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 2890 0 0 {name=l1_Minv5_p lab=code5_b}
C {lab_pin.sym} 1420 2860 0 1 {name=l2_Minv5_p lab=code5}
C {lab_pin.sym} 1460 2830 0 0 {name=l3_Minv5_p lab=vdd}
C {lab_pin.sym} 1460 2860 0 0 {name=l4_Minv5_p lab=vdd}
T {minimum inverter} 1380 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2860 0 0 {name=Minv5_n
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {name=l1_Minv5_n lab=code5_b}
C {lab_pin.sym} 1900 2860 0 1 {name=l2_Minv5_n lab=code5}
C {lab_pin.sym} 1940 2890 0 0 {name=l3_Minv5_n lab=vss}
C {lab_pin.sym} 1940 2860 0 0 {name=l4_Minv5_n lab=vss}
T {minimum inverter} 1860 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3120 0 0 {name=Mtap
W=2
L=16
nf=1
mult=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l1_Mtap lab=pcas}
C {lab_pin.sym} -20 3120 0 1 {name=l2_Mtap lab=iin}
C {lab_pin.sym} 20 3150 0 0 {name=l3_Mtap lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l4_Mtap lab=vss}
T {a tenth of Mdiode0} -60 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3120 0 0 {name=Mpcas
W=4
L=16
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 3150 0 0 {name=l1_Mpcas lab=pcas}
C {lab_pin.sym} 460 3120 0 1 {name=l2_Mpcas lab=pcas}
C {lab_pin.sym} 500 3090 0 0 {name=l3_Mpcas lab=vdd}
C {lab_pin.sym} 500 3120 0 0 {name=l4_Mpcas lab=vdd}
T {one PMOS unit, sets the mirrors' VSD} 420 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3120 0 0 {name=Mcopy
W=4
L=16
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 3150 0 0 {name=l1_Mcopy lab=ncas}
C {lab_pin.sym} 940 3120 0 1 {name=l2_Mcopy lab=pcas}
C {lab_pin.sym} 980 3090 0 0 {name=l3_Mcopy lab=vdd}
C {lab_pin.sym} 980 3120 0 0 {name=l4_Mcopy lab=vdd}
T {copy of Mpcas} 900 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3120 0 0 {name=Mncas
W=1.2
L=8
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 0 {name=l1_Mncas lab=ncas}
C {lab_pin.sym} 1420 3120 0 1 {name=l2_Mncas lab=ncas}
C {lab_pin.sym} 1460 3150 0 0 {name=l3_Mncas lab=vss}
C {lab_pin.sym} 1460 3120 0 0 {name=l4_Mncas lab=vss}
T {standard VT, a fixed rise from vss} 1380 3180 0 0 0.2 0.2 {}
