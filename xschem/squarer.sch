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
T {drop under 20 mV at the output stage's current} 900 60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Ccouple
W=6.4
L=6.4
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l1_Ccouple lab=y}
C {lab_pin.sym} 0 290 0 0 {name=l2_Ccouple lab=x2}
T {85 fF, against the second stage's input capacitance} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 260 0 0 {name=Mhead1
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l1_Mhead1 lab=vsw1}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mhead1 lab=en_b}
C {lab_pin.sym} 500 230 0 0 {name=l3_Mhead1 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mhead1 lab=vdd}
T {scaled with the stage, so the trip points track} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=Mp1
W=1
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l1_Mp1 lab=y}
C {lab_pin.sym} 940 260 0 1 {name=l2_Mp1 lab=x}
C {lab_pin.sym} 980 230 0 0 {name=l3_Mp1 lab=vsw1}
C {lab_pin.sym} 980 260 0 0 {name=l4_Mp1 lab=vdd}
T {trip point near mid-supply with Mn} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=Mn1
W=0.42
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l1_Mn1 lab=y}
C {lab_pin.sym} 1420 260 0 1 {name=l2_Mn1 lab=x}
C {lab_pin.sym} 1460 290 0 0 {name=l3_Mn1 lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l4_Mn1 lab=vss}
T {minimum in the first stage, for its input capacitance} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=Rfb_1_0
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l1_Rfb_1_0 lab=y}
C {lab_pin.sym} 1920 290 0 0 {name=l2_Rfb_1_0 lab=fm}
C {lab_pin.sym} 1900 260 0 1 {name=l3_Rfb_1_0 lab=vss}
T {inner, with Cmid the dominant pole of the bias loop} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rfb_1_1
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l1_Rfb_1_1 lab=fm}
C {lab_pin.sym} 0 550 0 0 {name=l2_Rfb_1_1 lab=x}
C {lab_pin.sym} -20 520 0 1 {name=l3_Rfb_1_1 lab=vss}
T {outer, high-pass corner near 5 MHz with the input capacitance} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 520 0 0 {name=Cmid1
W=21
L=21
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l1_Cmid1 lab=fm}
C {lab_pin.sym} 480 550 0 0 {name=l2_Cmid1 lab=vss}
T {0.88 pF, a 0.35 us pole with the inner resistor, settled within 0.7 us of en} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=Mhead2
W=4
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l1_Mhead2 lab=vsw2}
C {lab_pin.sym} 940 520 0 1 {name=l2_Mhead2 lab=en_b}
C {lab_pin.sym} 980 490 0 0 {name=l3_Mhead2 lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l4_Mhead2 lab=vdd}
T {scaled with the stage, so the trip points track} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 520 0 0 {name=Mp2
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l1_Mp2 lab=y2}
C {lab_pin.sym} 1420 520 0 1 {name=l2_Mp2 lab=x2}
C {lab_pin.sym} 1460 490 0 0 {name=l3_Mp2 lab=vsw2}
C {lab_pin.sym} 1460 520 0 0 {name=l4_Mp2 lab=vdd}
T {trip point near mid-supply with Mn} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=Mn2
W=0.84
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l1_Mn2 lab=y2}
C {lab_pin.sym} 1900 520 0 1 {name=l2_Mn2 lab=x2}
C {lab_pin.sym} 1940 550 0 0 {name=l3_Mn2 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l4_Mn2 lab=vss}
T {minimum in the first stage, for its input capacitance} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=Rfb_2_0
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l1_Rfb_2_0 lab=y2}
C {lab_pin.sym} 0 810 0 0 {name=l2_Rfb_2_0 lab=fm2}
C {lab_pin.sym} -20 780 0 1 {name=l3_Rfb_2_0 lab=vss}
T {inner, with Cmid the dominant pole of the bias loop} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 780 0 0 {name=Rfb_2_1
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l1_Rfb_2_1 lab=fm2}
C {lab_pin.sym} 480 810 0 0 {name=l2_Rfb_2_1 lab=x2}
C {lab_pin.sym} 460 780 0 1 {name=l3_Rfb_2_1 lab=vss}
T {outer, high-pass corner near 5 MHz with the input capacitance} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 780 0 0 {name=Cmid2
W=21
L=21
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l1_Cmid2 lab=fm2}
C {lab_pin.sym} 960 810 0 0 {name=l2_Cmid2 lab=vss}
T {0.88 pF, a 0.35 us pole with the inner resistor, settled within 0.7 us of en} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=Mhead3
W=4
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l1_Mhead3 lab=vsw3}
C {lab_pin.sym} 1420 780 0 1 {name=l2_Mhead3 lab=en_b}
C {lab_pin.sym} 1460 750 0 0 {name=l3_Mhead3 lab=vdd}
C {lab_pin.sym} 1460 780 0 0 {name=l4_Mhead3 lab=vdd}
T {as in the second stage, so the trip points track} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 780 0 0 {name=Mp3
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 810 0 0 {name=l1_Mp3 lab=w}
C {lab_pin.sym} 1900 780 0 1 {name=l2_Mp3 lab=y2}
C {lab_pin.sym} 1940 750 0 0 {name=l3_Mp3 lab=vsw3}
C {lab_pin.sym} 1940 780 0 0 {name=l4_Mp3 lab=vdd}
T {as in the second stage, trip point on its bias} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mn3
W=0.84
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l1_Mn3 lab=w}
C {lab_pin.sym} -20 1040 0 1 {name=l2_Mn3 lab=y2}
C {lab_pin.sym} 20 1070 0 0 {name=l3_Mn3 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l4_Mn3 lab=vss}
T {as in the second stage, trip point on its bias} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1040 0 0 {name=Mp4
W=2
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l1_Mp4 lab=out}
C {lab_pin.sym} 460 1040 0 1 {name=l2_Mp4 lab=w}
C {lab_pin.sym} 500 1010 0 0 {name=l3_Mp4 lab=vsw}
C {lab_pin.sym} 500 1040 0 0 {name=l4_Mp4 lab=vdd}
T {drives the counter input} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=Mn4
W=0.84
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l1_Mn4 lab=out}
C {lab_pin.sym} 940 1040 0 1 {name=l2_Mn4 lab=w}
C {lab_pin.sym} 980 1070 0 0 {name=l3_Mn4 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l4_Mn4 lab=vss}
T {drives the counter input} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1040 0 0 {name=Cwire
W=3
L=3
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 0 {name=l1_Cwire lab=out}
C {lab_pin.sym} 1440 1070 0 0 {name=l2_Cwire lab=vss}
T {wire load estimate, 20 fF} 1380 1100 0 0 0.2 0.2 {}
