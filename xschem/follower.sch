v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower: native source follower into the ADC sampler} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/follower.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=Mfol
W=16
L=0.9
nf=2
model=nfet_03v3_nvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1_Mfol lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2_Mfol lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3_Mfol lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4_Mfol lab=vss}
T {gm against level shift, out 0.45 V at slow} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Mdiode
W=2
L=1
nf=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l1_Mdiode lab=ibias}
C {lab_pin.sym} 460 0 0 1 {name=l2_Mdiode lab=ibias}
C {lab_pin.sym} 500 30 0 0 {name=l3_Mdiode lab=dd}
C {lab_pin.sym} 500 0 0 0 {name=l4_Mdiode lab=vss}
T {one finger of MSINK} 420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=Rdiode_0
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l1_Rdiode_0 lab=dd}
C {lab_pin.sym} 960 30 0 0 {name=l2_Rdiode_0 lab=dr1}
C {lab_pin.sym} 940 0 0 1 {name=l3_Rdiode_0 lab=vss}
T {5 in series, 50 times Rsink} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=Rdiode_1
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l1_Rdiode_1 lab=dr1}
C {lab_pin.sym} 1440 30 0 0 {name=l2_Rdiode_1 lab=dr2}
C {lab_pin.sym} 1420 0 0 1 {name=l3_Rdiode_1 lab=vss}
T {5 in series, 50 times Rsink} 1380 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=Rdiode_2
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l1_Rdiode_2 lab=dr2}
C {lab_pin.sym} 1920 30 0 0 {name=l2_Rdiode_2 lab=dr3}
C {lab_pin.sym} 1900 0 0 1 {name=l3_Rdiode_2 lab=vss}
T {5 in series, 50 times Rsink} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=Rdiode_3
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l1_Rdiode_3 lab=dr3}
C {lab_pin.sym} 0 290 0 0 {name=l2_Rdiode_3 lab=dr4}
C {lab_pin.sym} -20 260 0 1 {name=l3_Rdiode_3 lab=vss}
T {5 in series, 50 times Rsink} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 260 0 0 {name=Rdiode_4
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l1_Rdiode_4 lab=dr4}
C {lab_pin.sym} 480 290 0 0 {name=l2_Rdiode_4 lab=vss}
C {lab_pin.sym} 460 260 0 1 {name=l3_Rdiode_4 lab=vss}
T {5 in series, 50 times Rsink} 420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=Rfilter_0
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l1_Rfilter_0 lab=ibias}
C {lab_pin.sym} 960 290 0 0 {name=l2_Rfilter_0 lab=rf1}
C {lab_pin.sym} 940 260 0 1 {name=l3_Rfilter_0 lab=vss}
T {one of four in series, narrow for high resistance in little area} 900 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 260 0 0 {name=Rfilter_1
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 230 0 0 {name=l1_Rfilter_1 lab=rf1}
C {lab_pin.sym} 1440 290 0 0 {name=l2_Rfilter_1 lab=rf2}
C {lab_pin.sym} 1420 260 0 1 {name=l3_Rfilter_1 lab=vss}
T {one of four in series, narrow for high resistance in little area} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=Rfilter_2
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l1_Rfilter_2 lab=rf2}
C {lab_pin.sym} 1920 290 0 0 {name=l2_Rfilter_2 lab=rf3}
C {lab_pin.sym} 1900 260 0 1 {name=l3_Rfilter_2 lab=vss}
T {one of four in series, narrow for high resistance in little area} 1860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rfilter_3
W=0.35
L=450
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l1_Rfilter_3 lab=rf3}
C {lab_pin.sym} 0 550 0 0 {name=l2_Rfilter_3 lab=ngate}
C {lab_pin.sym} -20 520 0 1 {name=l3_Rfilter_3 lab=vss}
T {one of four in series, narrow for high resistance in little area} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 520 0 0 {name=Cfilter_0
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l1_Cfilter_0 lab=ngate}
C {lab_pin.sym} 480 550 0 0 {name=l2_Cfilter_0 lab=vss}
T {one of four in parallel, sets the filter pole with Rfilter} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=Cfilter_1
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l1_Cfilter_1 lab=ngate}
C {lab_pin.sym} 960 550 0 0 {name=l2_Cfilter_1 lab=vss}
T {one of four in parallel, sets the filter pole with Rfilter} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 520 0 0 {name=Cfilter_2
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l1_Cfilter_2 lab=ngate}
C {lab_pin.sym} 1440 550 0 0 {name=l2_Cfilter_2 lab=vss}
T {one of four in parallel, sets the filter pole with Rfilter} 1380 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 520 0 0 {name=Cfilter_3
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1920 490 0 0 {name=l1_Cfilter_3 lab=ngate}
C {lab_pin.sym} 1920 550 0 0 {name=l2_Cfilter_3 lab=vss}
T {one of four in parallel, sets the filter pole with Rfilter} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MSINK
W=100
L=1
nf=50
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l1_MSINK lab=out}
C {lab_pin.sym} -20 780 0 1 {name=l2_MSINK lab=ngate}
C {lab_pin.sym} 20 810 0 0 {name=l3_MSINK lab=sd}
C {lab_pin.sym} 20 780 0 0 {name=l4_MSINK lab=vss}
T {50 fingers of Mdiode, saturated at slow with the degeneration} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 780 0 0 {name=Rsink_0
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l1_Rsink_0 lab=sd}
C {lab_pin.sym} 480 810 0 0 {name=l2_Rsink_0 lab=vss}
C {lab_pin.sym} 460 780 0 1 {name=l3_Rsink_0 lab=vss}
T {10 in parallel, 0.2 V} 420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 780 0 0 {name=Rsink_1
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l1_Rsink_1 lab=sd}
C {lab_pin.sym} 960 810 0 0 {name=l2_Rsink_1 lab=vss}
C {lab_pin.sym} 940 780 0 1 {name=l3_Rsink_1 lab=vss}
T {10 in parallel, 0.2 V} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 780 0 0 {name=Rsink_2
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 750 0 0 {name=l1_Rsink_2 lab=sd}
C {lab_pin.sym} 1440 810 0 0 {name=l2_Rsink_2 lab=vss}
C {lab_pin.sym} 1420 780 0 1 {name=l3_Rsink_2 lab=vss}
T {10 in parallel, 0.2 V} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 780 0 0 {name=Rsink_3
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l1_Rsink_3 lab=sd}
C {lab_pin.sym} 1920 810 0 0 {name=l2_Rsink_3 lab=vss}
C {lab_pin.sym} 1900 780 0 1 {name=l3_Rsink_3 lab=vss}
T {10 in parallel, 0.2 V} 1860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=Rsink_4
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l1_Rsink_4 lab=sd}
C {lab_pin.sym} 0 1070 0 0 {name=l2_Rsink_4 lab=vss}
C {lab_pin.sym} -20 1040 0 1 {name=l3_Rsink_4 lab=vss}
T {10 in parallel, 0.2 V} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1040 0 0 {name=Rsink_5
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l1_Rsink_5 lab=sd}
C {lab_pin.sym} 480 1070 0 0 {name=l2_Rsink_5 lab=vss}
C {lab_pin.sym} 460 1040 0 1 {name=l3_Rsink_5 lab=vss}
T {10 in parallel, 0.2 V} 420 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1040 0 0 {name=Rsink_6
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l1_Rsink_6 lab=sd}
C {lab_pin.sym} 960 1070 0 0 {name=l2_Rsink_6 lab=vss}
C {lab_pin.sym} 940 1040 0 1 {name=l3_Rsink_6 lab=vss}
T {10 in parallel, 0.2 V} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1040 0 0 {name=Rsink_7
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 0 {name=l1_Rsink_7 lab=sd}
C {lab_pin.sym} 1440 1070 0 0 {name=l2_Rsink_7 lab=vss}
C {lab_pin.sym} 1420 1040 0 1 {name=l3_Rsink_7 lab=vss}
T {10 in parallel, 0.2 V} 1380 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1040 0 0 {name=Rsink_8
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l1_Rsink_8 lab=sd}
C {lab_pin.sym} 1920 1070 0 0 {name=l2_Rsink_8 lab=vss}
C {lab_pin.sym} 1900 1040 0 1 {name=l3_Rsink_8 lab=vss}
T {10 in parallel, 0.2 V} 1860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=Rsink_9
W=1.41
L=30
model=res_high_po
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l1_Rsink_9 lab=sd}
C {lab_pin.sym} 0 1330 0 0 {name=l2_Rsink_9 lab=vss}
C {lab_pin.sym} -20 1300 0 1 {name=l3_Rsink_9 lab=vss}
T {10 in parallel, 0.2 V} -60 1360 0 0 0.2 0.2 {}
