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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_M1 lab=ng}
C {lab_pin.sym} -20 0 0 1 {name=l2_M1 lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l3_M1 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4_M1 lab=vss}
T {OTA pair current density at 5 uA} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M2a
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_M2a lab=pg}
C {lab_pin.sym} 460 0 0 1 {name=l2_M2a lab=ng}
C {lab_pin.sym} 500 30 0 0 {name=l3_M2a lab=rs}
C {lab_pin.sym} 500 0 0 0 {name=l4_M2a lab=vss}
T {one of four copies of M1} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M2b
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_M2b lab=pg}
C {lab_pin.sym} 940 0 0 1 {name=l2_M2b lab=ng}
C {lab_pin.sym} 980 30 0 0 {name=l3_M2b lab=rs}
C {lab_pin.sym} 980 0 0 0 {name=l4_M2b lab=vss}
T {one of four copies of M1} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M2c
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l1_M2c lab=pg}
C {lab_pin.sym} 1420 0 0 1 {name=l2_M2c lab=ng}
C {lab_pin.sym} 1460 30 0 0 {name=l3_M2c lab=rs}
C {lab_pin.sym} 1460 0 0 0 {name=l4_M2c lab=vss}
T {one of four copies of M1} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=M2d
W=1.2
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l1_M2d lab=pg}
C {lab_pin.sym} 1900 0 0 1 {name=l2_M2d lab=ng}
C {lab_pin.sym} 1940 30 0 0 {name=l3_M2d lab=rs}
C {lab_pin.sym} 1940 0 0 0 {name=l4_M2d lab=vss}
T {one of four copies of M1} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=Mp1
W=6
L=2
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l1_Mp1 lab=ng}
C {lab_pin.sym} -20 260 0 1 {name=l2_Mp1 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l3_Mp1 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l4_Mp1 lab=vdd}
T {long for supply rejection} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 260 0 0 {name=Mp2
W=6
L=2
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l1_Mp2 lab=pg}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mp2 lab=pg}
C {lab_pin.sym} 500 230 0 0 {name=l3_Mp2 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mp2 lab=vdd}
T {copy of Mp1} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=Rset
W=1.41
L=58.9
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l1_Rset lab=rs}
C {lab_pin.sym} 960 290 0 0 {name=l2_Rset lab=vss}
C {lab_pin.sym} 940 260 0 1 {name=l3_Rset lab=vss}
T {retune L for f0} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 260 0 0 {name=MREF
W=6
L=2
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l1_MREF lab=iref}
C {lab_pin.sym} 1420 260 0 1 {name=l2_MREF lab=pg}
C {lab_pin.sym} 1460 230 0 0 {name=l3_MREF lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=l4_MREF lab=vdd}
T {copy of Mp1, 5 uA to the DAC} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 260 0 0 {name=Mfol
W=4.8
L=2
nf=3
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l1_Mfol lab=ifol}
C {lab_pin.sym} 1900 260 0 1 {name=l2_Mfol lab=pg}
C {lab_pin.sym} 1940 230 0 0 {name=l3_Mfol lab=vdd}
C {lab_pin.sym} 1940 260 0 0 {name=l4_Mfol lab=vdd}
T {0.8 of Mp1, keeps the follower sink saturated at fast} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=Msense
W=2
L=2
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l1_Msense lab=sn}
C {lab_pin.sym} -20 520 0 1 {name=l2_Msense lab=pg}
C {lab_pin.sym} 20 490 0 0 {name=l3_Msense lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l4_Msense lab=vdd}
T {a third of Mp1, outpulls Mpull} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 520 0 0 {name=Mpull
W=0.42
L=10
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 490 0 0 {name=l1_Mpull lab=sn}
C {lab_pin.sym} 460 520 0 1 {name=l2_Mpull lab=vcm}
C {lab_pin.sym} 500 550 0 0 {name=l3_Mpull lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l4_Mpull lab=vss}
T {weak, below 1 uA} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=Mkick
W=1
L=1
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l1_Mkick lab=ng}
C {lab_pin.sym} 940 520 0 1 {name=l2_Mkick lab=sn}
C {lab_pin.sym} 980 490 0 0 {name=l3_Mkick lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l4_Mkick lab=vdd}
T {off once sn is high} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 520 0 0 {name=Rtop
W=0.35
L=200
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l1_Rtop lab=vdd}
C {lab_pin.sym} 1440 550 0 0 {name=l2_Rtop lab=vcm}
C {lab_pin.sym} 1420 520 0 1 {name=l3_Rtop lab=vss}
T {200 kOhm} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 520 0 0 {name=Rbottom
W=0.35
L=200
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 490 0 0 {name=l1_Rbottom lab=vcm}
C {lab_pin.sym} 1920 550 0 0 {name=l2_Rbottom lab=vss}
C {lab_pin.sym} 1900 520 0 1 {name=l3_Rbottom lab=vss}
T {200 kOhm} 1860 580 0 0 0.2 0.2 {}
