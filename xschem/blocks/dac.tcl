block dac "6-bit exponential current DAC, 1.025 per code"

pin iin in
pin iout out
pin code0 in
pin code1 in
pin code2 in
pin code3 in
pin code4 in
pin code5 in
pin vdd inout
pin vss inout

# bit 0, 1.025
for {set unit 0} {$unit < 9} {incr unit} {
    nfet Mdiode0_$unit nfet_01v8_lvt {D diode0 G iin S vss B vss} {W 2.9 L 2.1 nf 1} "one of nine units"
    nfet Mmain0_$unit nfet_01v8_lvt {D out0 G iin S vss B vss} {W 2.9 L 2.1 nf 1} "copy of Mdiode0"
}
nfet Mextra0 nfet_01v8_lvt {D out0 G extra0 S vss B vss} {W 1.082 L 3.95 nf 1} "1/40 of the units"
nfet Mcasd0 nfet_01v8_lvt {D iin G ncas S diode0 B vss} {W 4.9 L 0.5 nf 2} "cascode, low overdrive"
nfet Mcaso0 nfet_01v8_lvt {D p1 G ncas S out0 B vss} {W 4.9 L 0.5 nf 2} "as Mcasd0"
nfet Mon0 nfet_01v8 {D extra0 G code0 S iin B vss} {W 0.42 L 0.15 nf 1} "gate switch, no DC"
nfet Moff0 nfet_01v8 {D extra0 G code0_b S vss B vss} {W 0.42 L 0.15 nf 1} "holds Mextra0 off"
pfet Minv0_p pfet_01v8 {D code0_b G code0 S vdd B vdd} {W 0.84 L 0.15 nf 1} "minimum inverter"
nfet Minv0_n nfet_01v8 {D code0_b G code0 S vss B vss} {W 0.42 L 0.15 nf 1} "minimum inverter"

# bit 1, 1.051
for {set unit 0} {$unit < 5} {incr unit} {
    pfet Mdiode1_$unit pfet_01v8_lvt {D diode1 G p1 S vdd B vdd} {W 2.9 L 2.1 nf 1} "one of five units"
    pfet Mmain1_$unit pfet_01v8_lvt {D out1 G p1 S vdd B vdd} {W 2.9 L 2.1 nf 1} "copy of Mdiode1"
}
pfet Mextra1 pfet_01v8_lvt {D out1 G extra1 S vdd B vdd} {W 1.2 L 3.659 nf 1} "5.1% of the units"
pfet Mcasd1 pfet_01v8_lvt {D p1 G pcas S diode1 B vdd} {W 8 L 0.5 nf 2} "cascode, low overdrive"
pfet Mcaso1 pfet_01v8_lvt {D n2 G pcas S out1 B vdd} {W 8 L 0.5 nf 2} "as Mcasd1"
pfet Mon1 pfet_01v8 {D extra1 G code1_b S p1 B vdd} {W 0.42 L 0.15 nf 1} "gate switch, no DC"
pfet Moff1 pfet_01v8 {D extra1 G code1 S vdd B vdd} {W 0.42 L 0.15 nf 1} "holds Mextra1 off"
pfet Minv1_p pfet_01v8 {D code1_b G code1 S vdd B vdd} {W 0.84 L 0.15 nf 1} "minimum inverter"
nfet Minv1_n nfet_01v8 {D code1_b G code1 S vss B vss} {W 0.42 L 0.15 nf 1} "minimum inverter"

# bit 2, 1.104
for {set unit 0} {$unit < 9} {incr unit} {
    nfet Mdiode2_$unit nfet_01v8_lvt {D diode2 G n2 S vss B vss} {W 2.9 L 2.1 nf 1} "one of nine units"
    nfet Mmain2_$unit nfet_01v8_lvt {D out2 G n2 S vss B vss} {W 2.9 L 2.1 nf 1} "copy of Mdiode2"
}
nfet Mextra2 nfet_01v8_lvt {D out2 G extra2 S vss B vss} {W 2.642 L 2.1 nf 1} "10.4% of the units"
nfet Mcasd2 nfet_01v8_lvt {D n2 G ncas S diode2 B vss} {W 4.9 L 0.5 nf 2} "cascode, low overdrive"
nfet Mcaso2 nfet_01v8_lvt {D p3 G ncas S out2 B vss} {W 4.9 L 0.5 nf 2} "as Mcasd2"
nfet Mon2 nfet_01v8 {D extra2 G code2 S n2 B vss} {W 0.42 L 0.15 nf 1} "gate switch, no DC"
nfet Moff2 nfet_01v8 {D extra2 G code2_b S vss B vss} {W 0.42 L 0.15 nf 1} "holds Mextra2 off"
pfet Minv2_p pfet_01v8 {D code2_b G code2 S vdd B vdd} {W 0.84 L 0.15 nf 1} "minimum inverter"
nfet Minv2_n nfet_01v8 {D code2_b G code2 S vss B vss} {W 0.42 L 0.15 nf 1} "minimum inverter"

# bit 3, 1.218
for {set unit 0} {$unit < 4} {incr unit} {
    pfet Mdiode3_$unit pfet_01v8_lvt {D diode3 G p3 S vdd B vdd} {W 2.9 L 2.1 nf 1} "one of four units"
    pfet Mmain3_$unit pfet_01v8_lvt {D out3 G p3 S vdd B vdd} {W 2.9 L 2.1 nf 1} "copy of Mdiode3"
}
pfet Mextra3 pfet_01v8_lvt {D out3 G extra3 S vdd B vdd} {W 2.461 L 2.1 nf 1} "21.8% of the units"
pfet Mcasd3 pfet_01v8_lvt {D p3 G pcas S diode3 B vdd} {W 8 L 0.5 nf 2} "cascode, low overdrive"
pfet Mcaso3 pfet_01v8_lvt {D n4 G pcas S out3 B vdd} {W 8 L 0.5 nf 2} "as Mcasd3"
pfet Mon3 pfet_01v8 {D extra3 G code3_b S p3 B vdd} {W 0.42 L 0.15 nf 1} "gate switch, no DC"
pfet Moff3 pfet_01v8 {D extra3 G code3 S vdd B vdd} {W 0.42 L 0.15 nf 1} "holds Mextra3 off"
pfet Minv3_p pfet_01v8 {D code3_b G code3 S vdd B vdd} {W 0.84 L 0.15 nf 1} "minimum inverter"
nfet Minv3_n nfet_01v8 {D code3_b G code3 S vss B vss} {W 0.42 L 0.15 nf 1} "minimum inverter"

# bit 4, 1.485
for {set unit 0} {$unit < 4} {incr unit} {
    nfet Mdiode4_$unit nfet_01v8_lvt {D diode4 G n4 S vss B vss} {W 2.9 L 2.1 nf 1} "one of four units"
    nfet Mmain4_$unit nfet_01v8_lvt {D out4 G n4 S vss B vss} {W 2.9 L 2.1 nf 1} "copy of Mdiode4"
}
for {set unit 0} {$unit < 1} {incr unit} {
    nfet Mextra4_$unit nfet_01v8_lvt {D out4 G extra4 S vss B vss} {W 2.9 L 2.1 nf 1} "as Mmain4"
}
nfet Mextra4 nfet_01v8_lvt {D out4 G extra4 S vss B vss} {W 2.534 L 2.1 nf 1} "the last 0.9 unit of 48.5%"
nfet Mcasd4 nfet_01v8_lvt {D n4 G ncas S diode4 B vss} {W 4.9 L 0.5 nf 2} "cascode, low overdrive"
nfet Mcaso4 nfet_01v8_lvt {D p5 G ncas S out4 B vss} {W 4.9 L 0.5 nf 2} "as Mcasd4"
nfet Mon4 nfet_01v8 {D extra4 G code4 S n4 B vss} {W 0.42 L 0.15 nf 1} "gate switch, no DC"
nfet Moff4 nfet_01v8 {D extra4 G code4_b S vss B vss} {W 0.42 L 0.15 nf 1} "holds Mextra4 off"
pfet Minv4_p pfet_01v8 {D code4_b G code4 S vdd B vdd} {W 0.84 L 0.15 nf 1} "minimum inverter"
nfet Minv4_n nfet_01v8 {D code4_b G code4 S vss B vss} {W 0.42 L 0.15 nf 1} "minimum inverter"

# bit 5, 2.204
for {set unit 0} {$unit < 4} {incr unit} {
    pfet Mdiode5_$unit pfet_01v8_lvt {D diode5 G p5 S vdd B vdd} {W 2.9 L 2.1 nf 1} "one of four units"
    pfet Mmain5_$unit pfet_01v8_lvt {D out5 G p5 S vdd B vdd} {W 2.781 L 2.1 nf 1} "copy of Mdiode5"
}
for {set unit 0} {$unit < 4} {incr unit} {
    pfet Mextra5_$unit pfet_01v8_lvt {D out5 G extra5 S vdd B vdd} {W 2.781 L 2.1 nf 1} "as Mmain5"
}
pfet Mextra5 pfet_01v8_lvt {D out5 G extra5 S vdd B vdd} {W 2.27 L 2.1 nf 1} "the last 21% of the units, set by the code 31 to 32 step"
pfet Mcasd5 pfet_01v8_lvt {D p5 G pcas S diode5 B vdd} {W 8 L 0.5 nf 2} "cascode, low overdrive"
pfet Mcaso5 pfet_01v8_lvt {D iout G pcas S out5 B vdd} {W 12 L 0.5 nf 3} "cascode for 24 uA"
pfet Mon5 pfet_01v8 {D extra5 G code5_b S p5 B vdd} {W 0.42 L 0.15 nf 1} "gate switch, no DC"
pfet Moff5 pfet_01v8 {D extra5 G code5 S vdd B vdd} {W 0.42 L 0.15 nf 1} "holds Mextra5 off"
pfet Minv5_p pfet_01v8 {D code5_b G code5 S vdd B vdd} {W 0.84 L 0.15 nf 1} "minimum inverter"
nfet Minv5_n nfet_01v8 {D code5_b G code5 S vss B vss} {W 0.42 L 0.15 nf 1} "minimum inverter"

# cascode bias, fed from the input so that it cannot lock at zero
for {set unit 0} {$unit < 2} {incr unit} {
    nfet Mtap_$unit nfet_01v8_lvt {D pcas G iin S vss B vss} {W 2.9 L 2.1 nf 1} "two units of Mdiode0, 1.1 uA"
}
pfet Mpcas pfet_01v8_lvt {D pcas G pcas S vdd B vdd} {W 1.05 L 3.9 nf 1} "cascode gate, tracks the unit VSD window"
pfet Mcopy pfet_01v8_lvt {D ncas G pcas S vdd B vdd} {W 2.1 L 3.9 nf 1} "twice Mpcas, 2.2 uA"
nfet Mncas nfet_01v8 {D ncas G ncas S vss B vss} {W 0.6 L 2 nf 1} "standard VT, tracks the unit VDS window"
