v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {squarer: test-mode clock from the follower output} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/squarer.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Men_p
W=1
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1_Men_p lab=en_b}
C {lab_pin.sym} -20 0 0 1 {name=l2_Men_p lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3_Men_p lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4_Men_p lab=vdd}
T {drives only the header and hold gates, small} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Men_n
W=0.5
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Men_n lab=en_b}
C {lab_pin.sym} 460 0 0 1 {name=l2_Men_n lab=en}
C {lab_pin.sym} 500 30 0 0 {name=l3_Men_n lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4_Men_n lab=vss}
T {drives only the header and hold gates, small} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mheader
W=4
L=0.15
nf=2
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l1_Mheader lab=vsw}
C {lab_pin.sym} 940 0 0 1 {name=l2_Mheader lab=en_b}
C {lab_pin.sym} 980 -30 0 0 {name=l3_Mheader lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l4_Mheader lab=vdd}
T {drop under 20 mV at the crowbar current} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mhold
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l1_Mhold lab=out}
C {lab_pin.sym} 1420 0 0 1 {name=l2_Mhold lab=en_b}
C {lab_pin.sym} 1460 30 0 0 {name=l3_Mhold lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l4_Mhold lab=vss}
T {out low outside test mode} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=Cin
W=4.6
L=4.6
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l1_Cin lab=in}
C {lab_pin.sym} 1920 30 0 0 {name=l2_Cin lab=x}
T {45 fF, the only load on vout} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mp1
W=3
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l1_Mp1 lab=y}
C {lab_pin.sym} -20 260 0 1 {name=l2_Mp1 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l3_Mp1 lab=vsw}
C {lab_pin.sym} 20 260 0 0 {name=l4_Mp1 lab=vdd}
T {with Mp2, sets the 50% duty cycle} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=Mn1
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l1_Mn1 lab=y}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mn1 lab=x}
C {lab_pin.sym} 500 290 0 0 {name=l3_Mn1 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mn1 lab=vss}
T {small, low crowbar current at the trip point} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=Rfb_0
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l1_Rfb_0 lab=y}
C {lab_pin.sym} 960 290 0 0 {name=l2_Rfb_0 lab=fm}
C {lab_pin.sym} 940 260 0 1 {name=l3_Rfb_0 lab=vss}
T {one of five in series, narrow for high resistance in little area} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 260 0 0 {name=Rfb_1
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 230 0 0 {name=l1_Rfb_1 lab=fm}
C {lab_pin.sym} 1440 290 0 0 {name=l2_Rfb_1 lab=f2}
C {lab_pin.sym} 1420 260 0 1 {name=l3_Rfb_1 lab=vss}
T {one of five in series, narrow for high resistance in little area} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=Rfb_2
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l1_Rfb_2 lab=f2}
C {lab_pin.sym} 1920 290 0 0 {name=l2_Rfb_2 lab=f3}
C {lab_pin.sym} 1900 260 0 1 {name=l3_Rfb_2 lab=vss}
T {one of five in series, narrow for high resistance in little area} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rfb_3
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l1_Rfb_3 lab=f3}
C {lab_pin.sym} 0 550 0 0 {name=l2_Rfb_3 lab=f4}
C {lab_pin.sym} -20 520 0 1 {name=l3_Rfb_3 lab=vss}
T {one of five in series, narrow for high resistance in little area} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 520 0 0 {name=Rfb_4
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l1_Rfb_4 lab=f4}
C {lab_pin.sym} 480 550 0 0 {name=l2_Rfb_4 lab=x}
C {lab_pin.sym} 460 520 0 1 {name=l3_Rfb_4 lab=vss}
T {one of five in series, narrow for high resistance in little area} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=Cmid
W=15
L=15
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l1_Cmid lab=fm}
C {lab_pin.sym} 960 550 0 0 {name=l2_Cmid lab=vss}
T {0.5 pF, 25 kOhm at 13 MHz} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 520 0 0 {name=Mp2
W=0.6
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l1_Mp2 lab=z}
C {lab_pin.sym} 1420 520 0 1 {name=l2_Mp2 lab=y}
C {lab_pin.sym} 1460 490 0 0 {name=l3_Mp2 lab=vsw}
C {lab_pin.sym} 1460 520 0 0 {name=l4_Mp2 lab=vdd}
T {trip point below Mp1 and Mn1, for the 50% duty cycle} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=Mn2
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l1_Mn2 lab=z}
C {lab_pin.sym} 1900 520 0 1 {name=l2_Mn2 lab=y}
C {lab_pin.sym} 1940 550 0 0 {name=l3_Mn2 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l4_Mn2 lab=vss}
T {minimum, a light load on y} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mp3
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l1_Mp3 lab=out}
C {lab_pin.sym} -20 780 0 1 {name=l2_Mp3 lab=z}
C {lab_pin.sym} 20 750 0 0 {name=l3_Mp3 lab=vsw}
C {lab_pin.sym} 20 780 0 0 {name=l4_Mp3 lab=vdd}
T {drives the counter input} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 780 0 0 {name=Mn3
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l1_Mn3 lab=out}
C {lab_pin.sym} 460 780 0 1 {name=l2_Mn3 lab=z}
C {lab_pin.sym} 500 810 0 0 {name=l3_Mn3 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l4_Mn3 lab=vss}
T {drives the counter input} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 780 0 0 {name=Cwire
W=3
L=3
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l1_Cwire lab=out}
C {lab_pin.sym} 960 810 0 0 {name=l2_Cwire lab=vss}
T {wire load estimate, 20 fF} 900 840 0 0 0.2 0.2 {}
