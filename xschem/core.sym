v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 90 60 90 {}
L 4 -60 -10 -60 90 {}
L 4 60 -10 60 90 {}
T {@symname} 0 95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 7.5 -77.5 12.5 {name=vin dir=in}
L 4 -60 10 -80 10 {}
T {vin} -55 4 0 0 0.18 0.18 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vcm dir=in}
L 4 -60 30 -80 30 {}
T {vcm} -55 24 0 0 0.18 0.18 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ibias dir=in}
L 4 -60 50 -80 50 {}
T {ibias} -55 44 0 0 0.18 0.18 {}
B 5 -82.5 67.5 -77.5 72.5 {name=test_en dir=in}
L 4 -60 70 -80 70 {}
T {test_en} -55 64 0 0 0.18 0.18 {}
B 5 77.5 7.5 82.5 12.5 {name=v2 dir=out}
L 4 60 10 80 10 {}
T {v2} 55 4 0 1 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 4 60 30 80 30 {}
T {vdd} 55 24 0 1 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.18 0.18 {}
