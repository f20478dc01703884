v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dhole_biquad: 20 MHz second-order low-pass, single-OTA biquad with trim DAC and test-mode oscillator} -400 -140 0 0 0.5 0.5 {}
T {Typed out by xschem/draw.tcl from xschem/blocks/dhole_biquad.tcl. Edit that file, not this one.} -400 -100 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vin}
C {opin.sym} -400 120 0 0 {name=p4 lab=vout}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=code4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=code5}
C {ipin.sym} -400 400 0 0 {name=p11 lab=test_en}
C {opin.sym} -400 440 0 0 {name=p12 lab=clk_out}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 80 10 0 0 {name=l1_xbias lab=iref}
C {lab_pin.sym} 80 30 0 0 {name=l2_xbias lab=ifol}
C {lab_pin.sym} 80 50 0 0 {name=l3_xbias lab=vcm}
C {lab_pin.sym} 80 70 0 0 {name=l4_xbias lab=vdd}
C {lab_pin.sym} 80 90 0 0 {name=l5_xbias lab=vss}
T {constant-gm reference} -60 60 0 0 0.2 0.2 {}
C {dac.sym} 480 0 0 0 {name=xdac}
C {lab_pin.sym} 400 10 0 1 {name=l1_xdac lab=iref}
C {lab_pin.sym} 560 10 0 0 {name=l2_xdac lab=ibias}
C {lab_pin.sym} 400 30 0 1 {name=l3_xdac lab=code0}
C {lab_pin.sym} 400 50 0 1 {name=l4_xdac lab=code1}
C {lab_pin.sym} 400 70 0 1 {name=l5_xdac lab=code2}
C {lab_pin.sym} 400 90 0 1 {name=l6_xdac lab=code3}
C {lab_pin.sym} 400 110 0 1 {name=l7_xdac lab=code4}
C {lab_pin.sym} 400 130 0 1 {name=l8_xdac lab=code5}
C {lab_pin.sym} 560 30 0 0 {name=l9_xdac lab=vdd}
C {lab_pin.sym} 560 50 0 0 {name=l10_xdac lab=vss}
T {42/41 per code} 420 60 0 0 0.2 0.2 {}
C {core.sym} 960 0 0 0 {name=xcore}
C {lab_pin.sym} 880 10 0 1 {name=l1_xcore lab=vin}
C {lab_pin.sym} 880 30 0 1 {name=l2_xcore lab=vcm}
C {lab_pin.sym} 880 50 0 1 {name=l3_xcore lab=ibias}
C {lab_pin.sym} 880 70 0 1 {name=l4_xcore lab=test_en}
C {lab_pin.sym} 1040 10 0 0 {name=l5_xcore lab=v2}
C {lab_pin.sym} 1040 30 0 0 {name=l6_xcore lab=vdd}
C {lab_pin.sym} 1040 50 0 0 {name=l7_xcore lab=vss}
T {OTA, C1, C2, test pair} 900 60 0 0 0.2 0.2 {}
C {follower.sym} 1440 0 0 0 {name=xfol}
C {lab_pin.sym} 1360 10 0 1 {name=l1_xfol lab=v2}
C {lab_pin.sym} 1520 10 0 0 {name=l2_xfol lab=vout}
C {lab_pin.sym} 1360 30 0 1 {name=l3_xfol lab=ifol}
C {lab_pin.sym} 1520 30 0 0 {name=l4_xfol lab=vdd}
C {lab_pin.sym} 1520 50 0 0 {name=l5_xfol lab=vss}
T {drives the 1 pF ADC sampler} 1380 60 0 0 0.2 0.2 {}
C {squarer.sym} 1920 0 0 0 {name=xsq}
C {lab_pin.sym} 1840 10 0 1 {name=l1_xsq lab=vout}
C {lab_pin.sym} 1840 30 0 1 {name=l2_xsq lab=test_en}
C {lab_pin.sym} 2000 10 0 0 {name=l3_xsq lab=clk_out}
C {lab_pin.sym} 2000 30 0 0 {name=l4_xsq lab=vdd}
C {lab_pin.sym} 2000 50 0 0 {name=l5_xsq lab=vss}
T {test-mode clock} 1860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Cwv2
W=3
L=3
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l1_Cwv2 lab=v2}
C {lab_pin.sym} 0 290 0 0 {name=l2_Cwv2 lab=vss}
T {wire load estimate, v2 from the core's port to the follower, 20 fF} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 260 0 0 {name=Cwout
W=4
L=4
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l1_Cwout lab=vout}
C {lab_pin.sym} 480 290 0 0 {name=l2_Cwout lab=vss}
T {wire load estimate, vout route} 420 320 0 0 0.2 0.2 {}
