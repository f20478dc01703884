v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_pair: negative conductance on v2 for test mode} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/test_pair.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=v2}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vcm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pcas}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en_b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mon
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_Mon lab=tbias}
C {lab_pin.sym} -20 0 0 1 {name=l2_Mon lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3_Mon lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l4_Mon lab=vss}
T {gate switch, no DC} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Moff
W=1
L=0.15
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Moff lab=tbias}
C {lab_pin.sym} 460 0 0 1 {name=l2_Moff lab=en_b}
C {lab_pin.sym} 500 30 0 0 {name=l3_Moff lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l4_Moff lab=vss}
T {tail off outside test mode} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=Mtail
W=223.2
L=0.5
nf=120
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l1_Mtail lab=ts}
C {lab_pin.sym} 940 0 0 1 {name=l2_Mtail lab=tbias}
C {lab_pin.sym} 980 30 0 0 {name=l3_Mtail lab=tr}
C {lab_pin.sym} 980 0 0 0 {name=l4_Mtail lab=vss}
T {starts at slow, -40 C, 1.71 V; 150 mVpp at the nominal code (tt)} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=Rtail
W=2.85
L=1.25
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l1_Rtail lab=tr}
C {lab_pin.sym} 1440 30 0 0 {name=l2_Rtail lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l3_Rtail lab=vss}
T {light bend, amplitude grows with the code} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 0 0 0 {name=Ma
W=60
L=0.5
nf=30
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l1_Ma lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l2_Ma lab=v2}
C {lab_pin.sym} 1940 30 0 0 {name=l3_Ma lab=ts}
C {lab_pin.sym} 1940 0 0 0 {name=l4_Ma lab=vss}
T {quarter density, compresses before stage b} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=Mb
W=60
L=0.5
nf=30
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1_Mb lab=so}
C {lab_pin.sym} -20 260 0 1 {name=l2_Mb lab=vcm}
C {lab_pin.sym} 20 290 0 0 {name=l3_Mb lab=ts}
C {lab_pin.sym} 20 260 0 0 {name=l4_Mb lab=vss}
T {quarter density, compresses before stage b} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=Mref
W=55.8
L=0.5
nf=30
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l1_Mref lab=pb}
C {lab_pin.sym} 460 260 0 1 {name=l2_Mref lab=tbias}
C {lab_pin.sym} 500 290 0 0 {name=l3_Mref lab=rr}
C {lab_pin.sym} 500 260 0 0 {name=l4_Mref lab=vss}
T {a quarter of the tail} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=Rref
W=2.85
L=5
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l1_Rref lab=rr}
C {lab_pin.sym} 960 290 0 0 {name=l2_Rref lab=vss}
C {lab_pin.sym} 940 260 0 1 {name=l3_Rref lab=vss}
T {as Rtail, scaled} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 260 0 0 {name=Mref_load
W=10
L=0.7
nf=2
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l1_Mref_load lab=pb}
C {lab_pin.sym} 1420 260 0 1 {name=l2_Mref_load lab=pb}
C {lab_pin.sym} 1460 230 0 0 {name=l3_Mref_load lab=vdd}
C {lab_pin.sym} 1460 260 0 0 {name=l4_Mref_load lab=vdd}
T {a quarter of Msource} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 260 0 0 {name=Mpboff
W=1
L=0.15
nf=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l1_Mpboff lab=pb}
C {lab_pin.sym} 1900 260 0 1 {name=l2_Mpboff lab=en}
C {lab_pin.sym} 1940 230 0 0 {name=l3_Mpboff lab=vdd}
C {lab_pin.sym} 1940 260 0 0 {name=l4_Mpboff lab=vdd}
T {source off outside test mode} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=Msource
W=40
L=0.7
nf=8
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l1_Msource lab=so}
C {lab_pin.sym} -20 520 0 1 {name=l2_Msource lab=pb}
C {lab_pin.sym} 20 490 0 0 {name=l3_Msource lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l4_Msource lab=vdd}
T {the whole tail, so Mb never starves the cascode} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 520 0 0 {name=Msourcec
W=32
L=0.5
nf=8
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 500 550 0 0 {name=l1_Msourcec lab=v2}
C {lab_pin.sym} 460 520 0 1 {name=l2_Msourcec lab=pcas}
C {lab_pin.sym} 500 490 0 0 {name=l3_Msourcec lab=so}
C {lab_pin.sym} 500 520 0 0 {name=l4_Msourcec lab=vdd}
T {as Mfoldy, the same delay as stage b} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 520 0 0 {name=Msink
W=111.6
L=0.5
nf=60
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l1_Msink lab=v2}
C {lab_pin.sym} 940 520 0 1 {name=l2_Msink lab=tbias}
C {lab_pin.sym} 980 550 0 0 {name=l3_Msink lab=rk}
C {lab_pin.sym} 980 520 0 0 {name=l4_Msink lab=vss}
T {half the tail, takes the fold's DC} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 520 0 0 {name=Rsink
W=2.85
L=2.5
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l1_Rsink lab=rk}
C {lab_pin.sym} 1440 550 0 0 {name=l2_Rsink lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l3_Rsink lab=vss}
T {as Rtail, scaled} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 520 0 0 {name=Cpad
W=10.5
L=10.5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 490 0 0 {name=l1_Cpad lab=v2}
C {lab_pin.sym} 1920 550 0 0 {name=l2_Cpad lab=cn}
T {sized by simulation, matches the count to f0, see the failure notes} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mpad
W=8
L=0.15
nf=4
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l1_Mpad lab=cn}
C {lab_pin.sym} -20 780 0 1 {name=l2_Mpad lab=en_b}
C {lab_pin.sym} 20 810 0 0 {name=l3_Mpad lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l4_Mpad lab=vss}
T {on outside test mode} -60 840 0 0 0.2 0.2 {}
