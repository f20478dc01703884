v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference, vcm divider} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/bias.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 40 0 0 {name=p2 lab=ifol}
C {opin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1_0
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_M1_0 lab=n1}
C {lab_pin.sym} -20 0 0 1 {name=l2_M1_0 lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3_M1_0 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4_M1_0 lab=vss}
T {four units, sets mismatch of iref} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M1_1
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_M1_1 lab=n1}
C {lab_pin.sym} 460 0 0 1 {name=l2_M1_1 lab=n1}
C {lab_pin.sym} 500 30 0 0 {name=l3_M1_1 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4_M1_1 lab=vss}
T {four units, sets mismatch of iref} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M1_2
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_M1_2 lab=n1}
C {lab_pin.sym} 940 0 0 1 {name=l2_M1_2 lab=n1}
C {lab_pin.sym} 980 30 0 0 {name=l3_M1_2 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l4_M1_2 lab=vss}
T {four units, sets mismatch of iref} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M1_3
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l1_M1_3 lab=n1}
C {lab_pin.sym} 1420 0 0 1 {name=l2_M1_3 lab=n1}
C {lab_pin.sym} 1460 30 0 0 {name=l3_M1_3 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l4_M1_3 lab=vss}
T {four units, sets mismatch of iref} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=M2_0
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l1_M2_0 lab=n2}
C {lab_pin.sym} 1900 0 0 1 {name=l2_M2_0 lab=n1}
C {lab_pin.sym} 1940 30 0 0 {name=l3_M2_0 lab=rs}
C {lab_pin.sym} 1940 0 0 0 {name=l4_M2_0 lab=vss}
T {four times M1} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M2_1
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1_M2_1 lab=n2}
C {lab_pin.sym} -20 260 0 1 {name=l2_M2_1 lab=n1}
C {lab_pin.sym} 20 290 0 0 {name=l3_M2_1 lab=rs}
C {lab_pin.sym} 20 260 0 0 {name=l4_M2_1 lab=vss}
T {four times M1} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=M2_2
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l1_M2_2 lab=n2}
C {lab_pin.sym} 460 260 0 1 {name=l2_M2_2 lab=n1}
C {lab_pin.sym} 500 290 0 0 {name=l3_M2_2 lab=rs}
C {lab_pin.sym} 500 260 0 0 {name=l4_M2_2 lab=vss}
T {four times M1} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 260 0 0 {name=M2_3
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l1_M2_3 lab=n2}
C {lab_pin.sym} 940 260 0 1 {name=l2_M2_3 lab=n1}
C {lab_pin.sym} 980 290 0 0 {name=l3_M2_3 lab=rs}
C {lab_pin.sym} 980 260 0 0 {name=l4_M2_3 lab=vss}
T {four times M1} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 260 0 0 {name=M2_4
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l1_M2_4 lab=n2}
C {lab_pin.sym} 1420 260 0 1 {name=l2_M2_4 lab=n1}
C {lab_pin.sym} 1460 290 0 0 {name=l3_M2_4 lab=rs}
C {lab_pin.sym} 1460 260 0 0 {name=l4_M2_4 lab=vss}
T {four times M1} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 260 0 0 {name=M2_5
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l1_M2_5 lab=n2}
C {lab_pin.sym} 1900 260 0 1 {name=l2_M2_5 lab=n1}
C {lab_pin.sym} 1940 290 0 0 {name=l3_M2_5 lab=rs}
C {lab_pin.sym} 1940 260 0 0 {name=l4_M2_5 lab=vss}
T {four times M1} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M2_6
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l1_M2_6 lab=n2}
C {lab_pin.sym} -20 520 0 1 {name=l2_M2_6 lab=n1}
C {lab_pin.sym} 20 550 0 0 {name=l3_M2_6 lab=rs}
C {lab_pin.sym} 20 520 0 0 {name=l4_M2_6 lab=vss}
T {four times M1} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 520 0 0 {name=M2_7
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 490 0 0 {name=l1_M2_7 lab=n2}
C {lab_pin.sym} 460 520 0 1 {name=l2_M2_7 lab=n1}
C {lab_pin.sym} 500 550 0 0 {name=l3_M2_7 lab=rs}
C {lab_pin.sym} 500 520 0 0 {name=l4_M2_7 lab=vss}
T {four times M1} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 520 0 0 {name=M2_8
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l1_M2_8 lab=n2}
C {lab_pin.sym} 940 520 0 1 {name=l2_M2_8 lab=n1}
C {lab_pin.sym} 980 550 0 0 {name=l3_M2_8 lab=rs}
C {lab_pin.sym} 980 520 0 0 {name=l4_M2_8 lab=vss}
T {four times M1} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 520 0 0 {name=M2_9
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l1_M2_9 lab=n2}
C {lab_pin.sym} 1420 520 0 1 {name=l2_M2_9 lab=n1}
C {lab_pin.sym} 1460 550 0 0 {name=l3_M2_9 lab=rs}
C {lab_pin.sym} 1460 520 0 0 {name=l4_M2_9 lab=vss}
T {four times M1} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 520 0 0 {name=M2_10
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l1_M2_10 lab=n2}
C {lab_pin.sym} 1900 520 0 1 {name=l2_M2_10 lab=n1}
C {lab_pin.sym} 1940 550 0 0 {name=l3_M2_10 lab=rs}
C {lab_pin.sym} 1940 520 0 0 {name=l4_M2_10 lab=vss}
T {four times M1} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M2_11
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l1_M2_11 lab=n2}
C {lab_pin.sym} -20 780 0 1 {name=l2_M2_11 lab=n1}
C {lab_pin.sym} 20 810 0 0 {name=l3_M2_11 lab=rs}
C {lab_pin.sym} 20 780 0 0 {name=l4_M2_11 lab=vss}
T {four times M1} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 780 0 0 {name=M2_12
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l1_M2_12 lab=n2}
C {lab_pin.sym} 460 780 0 1 {name=l2_M2_12 lab=n1}
C {lab_pin.sym} 500 810 0 0 {name=l3_M2_12 lab=rs}
C {lab_pin.sym} 500 780 0 0 {name=l4_M2_12 lab=vss}
T {four times M1} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 780 0 0 {name=M2_13
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l1_M2_13 lab=n2}
C {lab_pin.sym} 940 780 0 1 {name=l2_M2_13 lab=n1}
C {lab_pin.sym} 980 810 0 0 {name=l3_M2_13 lab=rs}
C {lab_pin.sym} 980 780 0 0 {name=l4_M2_13 lab=vss}
T {four times M1} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 780 0 0 {name=M2_14
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l1_M2_14 lab=n2}
C {lab_pin.sym} 1420 780 0 1 {name=l2_M2_14 lab=n1}
C {lab_pin.sym} 1460 810 0 0 {name=l3_M2_14 lab=rs}
C {lab_pin.sym} 1460 780 0 0 {name=l4_M2_14 lab=vss}
T {four times M1} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 780 0 0 {name=M2_15
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l1_M2_15 lab=n2}
C {lab_pin.sym} 1900 780 0 1 {name=l2_M2_15 lab=n1}
C {lab_pin.sym} 1940 810 0 0 {name=l3_M2_15 lab=rs}
C {lab_pin.sym} 1940 780 0 0 {name=l4_M2_15 lab=vss}
T {four times M1} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=Mc1
W=2.4
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l1_Mc1 lab=ng}
C {lab_pin.sym} -20 1040 0 1 {name=l2_Mc1 lab=ng}
C {lab_pin.sym} 20 1070 0 0 {name=l3_Mc1 lab=n1}
C {lab_pin.sym} 20 1040 0 0 {name=l4_Mc1 lab=vss}
T {cascode diode, sets the Mc2 gate} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1040 0 0 {name=Mc2
W=2.4
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1010 0 0 {name=l1_Mc2 lab=pg}
C {lab_pin.sym} 460 1040 0 1 {name=l2_Mc2 lab=ng}
C {lab_pin.sym} 500 1070 0 0 {name=l3_Mc2 lab=n2}
C {lab_pin.sym} 500 1040 0 0 {name=l4_Mc2 lab=vss}
T {holds M2 drain near M1 drain} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1040 0 0 {name=Mp1
W=12
L=4
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l1_Mp1 lab=ng}
C {lab_pin.sym} 940 1040 0 1 {name=l2_Mp1 lab=pg}
C {lab_pin.sym} 980 1010 0 0 {name=l3_Mp1 lab=vdd}
C {lab_pin.sym} 980 1040 0 0 {name=l4_Mp1 lab=vdd}
T {long for supply rejection} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1040 0 0 {name=Mp2
W=12
L=4
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l1_Mp2 lab=pg}
C {lab_pin.sym} 1420 1040 0 1 {name=l2_Mp2 lab=pg}
C {lab_pin.sym} 1460 1010 0 0 {name=l3_Mp2 lab=vdd}
C {lab_pin.sym} 1460 1040 0 0 {name=l4_Mp2 lab=vdd}
T {copy of Mp1} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1040 0 0 {name=Rset
W=1.41
L=40.8
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l1_Rset lab=rs}
C {lab_pin.sym} 1920 1070 0 0 {name=l2_Rset lab=vss}
C {lab_pin.sym} 1900 1040 0 1 {name=l3_Rset lab=vss}
T {retune L for f0} 1860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MREF
W=12
L=4
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l1_MREF lab=iref}
C {lab_pin.sym} -20 1300 0 1 {name=l2_MREF lab=pg}
C {lab_pin.sym} 20 1270 0 0 {name=l3_MREF lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l4_MREF lab=vdd}
T {copy of Mp1, 5 uA to the DAC} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1300 0 0 {name=Mfol
W=9.6
L=4
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l1_Mfol lab=ifol}
C {lab_pin.sym} 460 1300 0 1 {name=l2_Mfol lab=pg}
C {lab_pin.sym} 500 1270 0 0 {name=l3_Mfol lab=vdd}
C {lab_pin.sym} 500 1300 0 0 {name=l4_Mfol lab=vdd}
T {0.8 of Mp1, keeps the follower sink saturated at fast} 420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1300 0 0 {name=Msense
W=4
L=4
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l1_Msense lab=sn}
C {lab_pin.sym} 940 1300 0 1 {name=l2_Msense lab=pg}
C {lab_pin.sym} 980 1270 0 0 {name=l3_Msense lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l4_Msense lab=vdd}
T {a third of Mp1, outpulls Mpull} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=Mpull
W=0.42
L=10
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l1_Mpull lab=sn}
C {lab_pin.sym} 1420 1300 0 1 {name=l2_Mpull lab=vcm}
C {lab_pin.sym} 1460 1330 0 0 {name=l3_Mpull lab=vss}
C {lab_pin.sym} 1460 1300 0 0 {name=l4_Mpull lab=vss}
T {weak, below 1 uA} 1380 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1300 0 0 {name=Mkick
W=1
L=1
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=l1_Mkick lab=ng}
C {lab_pin.sym} 1900 1300 0 1 {name=l2_Mkick lab=sn}
C {lab_pin.sym} 1940 1270 0 0 {name=l3_Mkick lab=vdd}
C {lab_pin.sym} 1940 1300 0 0 {name=l4_Mkick lab=vdd}
T {off once sn is high} 1860 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=Rtop
W=0.35
L=200
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l1_Rtop lab=vdd}
C {lab_pin.sym} 0 1590 0 0 {name=l2_Rtop lab=vcm}
C {lab_pin.sym} -20 1560 0 1 {name=l3_Rtop lab=vss}
T {200 kOhm} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1560 0 0 {name=Rbottom
W=0.35
L=200
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 1530 0 0 {name=l1_Rbottom lab=vcm}
C {lab_pin.sym} 480 1590 0 0 {name=l2_Rbottom lab=vss}
C {lab_pin.sym} 460 1560 0 1 {name=l3_Rbottom lab=vss}
T {200 kOhm} 420 1620 0 0 0.2 0.2 {}
