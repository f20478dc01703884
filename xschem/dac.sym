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
L 4 -60 150 60 150 {}
L 4 -60 -10 -60 150 {}
L 4 60 -10 60 150 {}
T {@symname} 0 155 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 7.5 -77.5 12.5 {name=iin dir=in}
L 4 -60 10 -80 10 {}
T {iin} -55 4 0 0 0.18 0.18 {}
B 5 77.5 7.5 82.5 12.5 {name=iout dir=out}
L 4 60 10 80 10 {}
T {iout} 55 4 0 1 0.18 0.18 {}
B 5 -82.5 27.5 -77.5 32.5 {name=code0 dir=in}
L 4 -60 30 -80 30 {}
T {code0} -55 24 0 0 0.18 0.18 {}
B 5 -82.5 47.5 -77.5 52.5 {name=code1 dir=in}
L 4 -60 50 -80 50 {}
T {code1} -55 44 0 0 0.18 0.18 {}
B 5 -82.5 67.5 -77.5 72.5 {name=code2 dir=in}
L 4 -60 70 -80 70 {}
T {code2} -55 64 0 0 0.18 0.18 {}
B 5 -82.5 87.5 -77.5 92.5 {name=code3 dir=in}
L 4 -60 90 -80 90 {}
T {code3} -55 84 0 0 0.18 0.18 {}
B 5 -82.5 107.5 -77.5 112.5 {name=code4 dir=in}
L 4 -60 110 -80 110 {}
T {code4} -55 104 0 0 0.18 0.18 {}
B 5 -82.5 127.5 -77.5 132.5 {name=code5 dir=in}
L 4 -60 130 -80 130 {}
T {code5} -55 124 0 0 0.18 0.18 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 4 60 30 80 30 {}
T {vdd} 55 24 0 1 0.18 0.18 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.18 0.18 {}
