v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_stage: linearised transconductor, folded cascode output} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/ota_stage.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=pcas}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ncas}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mtail
W=122.4
L=0.5
nf=72
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_Mtail lab=sm}
C {lab_pin.sym} -20 0 0 1 {name=l2_Mtail lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3_Mtail lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4_Mtail lab=vss}
T {Vdsat 0.06 V, room under a 0.85 V input} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=Mtailx
W=25.5
L=0.5
nf=15
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Mtailx lab=sc}
C {lab_pin.sym} 460 0 0 1 {name=l2_Mtailx lab=nbias}
C {lab_pin.sym} 500 30 0 0 {name=l3_Mtailx lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4_Mtailx lab=vss}
T {cross tail, 1/4 of main} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M1
W=12
L=0.5
nf=6
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_M1 lab=xm}
C {lab_pin.sym} 940 0 0 1 {name=l2_M1 lab=inp}
C {lab_pin.sym} 980 30 0 0 {name=l3_M1 lab=sm}
C {lab_pin.sym} 980 0 0 0 {name=l4_M1 lab=vss}
T {IC about 3 at code 36} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M2
W=12
L=0.5
nf=6
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l1_M2 lab=ym}
C {lab_pin.sym} 1420 0 0 1 {name=l2_M2 lab=inn}
C {lab_pin.sym} 1460 30 0 0 {name=l3_M2 lab=sm}
C {lab_pin.sym} 1460 0 0 0 {name=l4_M2 lab=vss}
T {IC about 3 at code 36} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=M3
W=10
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l1_M3 lab=ym}
C {lab_pin.sym} 1900 0 0 1 {name=l2_M3 lab=inp}
C {lab_pin.sym} 1940 30 0 0 {name=l3_M3 lab=sc}
C {lab_pin.sym} 1940 0 0 0 {name=l4_M3 lab=vss}
T {cubic cancel, slight expansion} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M4
W=10
L=0.5
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1_M4 lab=xm}
C {lab_pin.sym} -20 260 0 1 {name=l2_M4 lab=inn}
C {lab_pin.sym} 20 290 0 0 {name=l3_M4 lab=sc}
C {lab_pin.sym} 20 260 0 0 {name=l4_M4 lab=vss}
T {cubic cancel, slight expansion} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=Mcx
W=8
L=0.15
nf=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l1_Mcx lab=x}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mcx lab=nc}
C {lab_pin.sym} 500 290 0 0 {name=l3_Mcx lab=xm}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mcx lab=vss}
T {short, small load on xm} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 260 0 0 {name=Mcy
W=8
L=0.15
nf=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l1_Mcy lab=y}
C {lab_pin.sym} 940 260 0 1 {name=l2_Mcy lab=nc}
C {lab_pin.sym} 980 290 0 0 {name=l3_Mcy lab=ym}
C {lab_pin.sym} 980 260 0 0 {name=l4_Mcy lab=vss}
T {short, small load on ym} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 260 0 0 {name=Mgs
W=16
L=1
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l1_Mgs lab=nc}
C {lab_pin.sym} 1420 260 0 1 {name=l2_Mgs lab=pg}
C {lab_pin.sym} 1460 230 0 0 {name=l3_Mgs lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=l4_Mgs lab=vdd}
T {the followers' current, as Mgsd} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 260 0 0 {name=Mcmp
W=2
L=0.5
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l1_Mcmp lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l2_Mcmp lab=inp}
C {lab_pin.sym} 1940 230 0 0 {name=l3_Mcmp lab=nc}
C {lab_pin.sym} 1940 260 0 0 {name=l4_Mcmp lab=nc}
T {follower in its own well, small load on the input} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=Mcmn
W=2
L=0.5
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l1_Mcmn lab=vss}
C {lab_pin.sym} -20 520 0 1 {name=l2_Mcmn lab=inn}
C {lab_pin.sym} 20 490 0 0 {name=l3_Mcmn lab=nc}
C {lab_pin.sym} 20 520 0 0 {name=l4_Mcmn lab=nc}
T {follower in its own well, small load on the input} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 520 0 0 {name=Mloadx
W=60
L=1
nf=12
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 550 0 0 {name=l1_Mloadx lab=x}
C {lab_pin.sym} 460 520 0 1 {name=l2_Mloadx lab=pb}
C {lab_pin.sym} 500 490 0 0 {name=l3_Mloadx lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l4_Mloadx lab=vdd}
T {2.4 times the side current, low gm for noise} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 520 0 0 {name=Mloady
W=60
L=1
nf=12
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l1_Mloady lab=y}
C {lab_pin.sym} 940 520 0 1 {name=l2_Mloady lab=pb}
C {lab_pin.sym} 980 490 0 0 {name=l3_Mloady lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l4_Mloady lab=vdd}
T {2.4 times the side current, low gm for noise} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 520 0 0 {name=Mfoldx
W=32
L=0.5
nf=8
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l1_Mfoldx lab=nd}
C {lab_pin.sym} 1420 520 0 1 {name=l2_Mfoldx lab=pcas}
C {lab_pin.sym} 1460 490 0 0 {name=l3_Mfoldx lab=x}
C {lab_pin.sym} 1460 520 0 0 {name=l4_Mfoldx lab=vdd}
T {L 0.5 against DIBL, its source node sets the stage delay} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 520 0 0 {name=Mfoldy
W=32
L=0.5
nf=8
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l1_Mfoldy lab=out}
C {lab_pin.sym} 1900 520 0 1 {name=l2_Mfoldy lab=pcas}
C {lab_pin.sym} 1940 490 0 0 {name=l3_Mfoldy lab=y}
C {lab_pin.sym} 1940 520 0 0 {name=l4_Mfoldy lab=vdd}
T {L 0.5 against DIBL, its source node sets the stage delay} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=Mnd
W=6
L=1
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l1_Mnd lab=nds}
C {lab_pin.sym} -20 780 0 1 {name=l2_Mnd lab=nd}
C {lab_pin.sym} 20 810 0 0 {name=l3_Mnd lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l4_Mnd lab=vss}
T {Vdsat 0.25 V, low gm for noise} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 780 0 0 {name=Mndc
W=12
L=0.5
nf=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l1_Mndc lab=nd}
C {lab_pin.sym} 460 780 0 1 {name=l2_Mndc lab=ncas}
C {lab_pin.sym} 500 810 0 0 {name=l3_Mndc lab=nds}
C {lab_pin.sym} 500 780 0 0 {name=l4_Mndc lab=vss}
T {L 0.5, holds Mnd at the VDS of Mdown} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 780 0 0 {name=Mdown
W=6
L=1
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l1_Mdown lab=dn}
C {lab_pin.sym} 940 780 0 1 {name=l2_Mdown lab=nd}
C {lab_pin.sym} 980 810 0 0 {name=l3_Mdown lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l4_Mdown lab=vss}
T {copy of Mnd} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 780 0 0 {name=Mdownc
W=12
L=0.5
nf=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l1_Mdownc lab=out}
C {lab_pin.sym} 1420 780 0 1 {name=l2_Mdownc lab=ncas}
C {lab_pin.sym} 1460 810 0 0 {name=l3_Mdownc lab=dn}
C {lab_pin.sym} 1460 780 0 0 {name=l4_Mdownc lab=vss}
T {copy of Mndc, the ratio holds as out moves} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 780 0 0 {name=Mpbn
W=19
L=2
nf=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l1_Mpbn lab=pbc}
C {lab_pin.sym} 1900 780 0 1 {name=l2_Mpbn lab=nbias}
C {lab_pin.sym} 1940 810 0 0 {name=l3_Mpbn lab=vss}
C {lab_pin.sym} 1940 780 0 0 {name=l4_Mpbn lab=vss}
T {the sources' current, 2.5 times the side's} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=Mpbnc
W=4
L=0.5
nf=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l1_Mpbnc lab=pb}
C {lab_pin.sym} -20 1040 0 1 {name=l2_Mpbnc lab=ncas}
C {lab_pin.sym} 20 1070 0 0 {name=l3_Mpbnc lab=pbc}
C {lab_pin.sym} 20 1040 0 0 {name=l4_Mpbnc lab=vss}
T {keeps Mpbn's VDS off the supply} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1040 0 0 {name=Mpd
W=6
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l1_Mpd lab=pb}
C {lab_pin.sym} 460 1040 0 1 {name=l2_Mpd lab=pb}
C {lab_pin.sym} 500 1010 0 0 {name=l3_Mpd lab=vdd}
C {lab_pin.sym} 500 1040 0 0 {name=l4_Mpd lab=vdd}
T {1/10 of Mloadx} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1040 0 0 {name=Mbias
W=25
L=2
nf=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l1_Mbias lab=pcas}
C {lab_pin.sym} 940 1040 0 1 {name=l2_Mbias lab=nbias}
C {lab_pin.sym} 980 1070 0 0 {name=l3_Mbias lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l4_Mbias lab=vss}
T {the core diode's current, long against the supply} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1040 0 0 {name=Mbp
W=1.3
L=1
nf=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l1_Mbp lab=pm}
C {lab_pin.sym} 1420 1040 0 1 {name=l2_Mbp lab=pcas}
C {lab_pin.sym} 1460 1010 0 0 {name=l3_Mbp lab=vdd}
C {lab_pin.sym} 1460 1040 0 0 {name=l4_Mbp lab=vdd}
T {triode, sets the sources' VSD} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1040 0 0 {name=Mbpc
W=12.8
L=0.5
nf=4
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l1_Mbpc lab=pcas}
C {lab_pin.sym} 1900 1040 0 1 {name=l2_Mbpc lab=pcas}
C {lab_pin.sym} 1940 1010 0 0 {name=l3_Mbpc lab=pm}
C {lab_pin.sym} 1940 1040 0 0 {name=l4_Mbpc lab=vdd}
T {half the current density of Mfoldx, room for Mfoldy at fast} 1860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=Mgsn
W=9.5
L=2
nf=2
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l1_Mgsn lab=pg}
C {lab_pin.sym} -20 1300 0 1 {name=l2_Mgsn lab=nbias}
C {lab_pin.sym} 20 1330 0 0 {name=l3_Mgsn lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l4_Mgsn lab=vss}
T {half of Mpbn} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1300 0 0 {name=Mgsd
W=16
L=1
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 1330 0 0 {name=l1_Mgsd lab=pg}
C {lab_pin.sym} 460 1300 0 1 {name=l2_Mgsd lab=pg}
C {lab_pin.sym} 500 1270 0 0 {name=l3_Mgsd lab=vdd}
C {lab_pin.sym} 500 1300 0 0 {name=l4_Mgsd lab=vdd}
T {low current density, so Mgs keeps its VSD under nc} 420 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1300 0 0 {name=Mbn
W=16
L=1
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l1_Mbn lab=ncas}
C {lab_pin.sym} 940 1300 0 1 {name=l2_Mbn lab=pg}
C {lab_pin.sym} 980 1270 0 0 {name=l3_Mbn lab=vdd}
C {lab_pin.sym} 980 1300 0 0 {name=l4_Mbn lab=vdd}
T {as Mgsd} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=Mncas
W=0.42
L=1.5
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l1_Mncas lab=ncas}
C {lab_pin.sym} 1420 1300 0 1 {name=l2_Mncas lab=ncas}
C {lab_pin.sym} 1460 1330 0 0 {name=l3_Mncas lab=vss}
C {lab_pin.sym} 1460 1300 0 0 {name=l4_Mncas lab=vss}
T {VGS of Mdownc plus Mdown's VDS, standard VT tracks it from slow to fast} 1380 1360 0 0 0.2 0.2 {}
