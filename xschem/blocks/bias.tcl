block bias "constant-gm reference, vcm divider"

pin iref out
pin ifol out
pin vcm out
pin vdd inout
pin vss inout

# beta multiplier
for {set unit 0} {$unit < 4} {incr unit} {
    nfet M1_$unit nfet_01v8_lvt {D n1 G n1 S vss B vss} {W 1.2 L 0.5 nf 1} "four units, sets mismatch of iref"
}
for {set unit 0} {$unit < 16} {incr unit} {
    nfet M2_$unit nfet_01v8_lvt {D n2 G n1 S rs B vss} {W 1.2 L 0.5 nf 1} "four times M1"
}
nfet Mc1 nfet_01v8_lvt {D ng G ng S n1 B vss} {W 2.4 L 0.5 nf 1} "cascode diode, sets the Mc2 gate"
nfet Mc2 nfet_01v8_lvt {D pg G ng S n2 B vss} {W 2.4 L 0.5 nf 1} "holds M2 drain near M1 drain"
pfet Mp1 pfet_01v8_lvt {D ng G pg S vdd B vdd} {W 12 L 4 nf 3} "long for supply rejection"
pfet Mp2 pfet_01v8_lvt {D pg G pg S vdd B vdd} {W 12 L 4 nf 3} "copy of Mp1"

# sets the current, gm1 = 1/R
rhp Rset {P rs M vss B vss} {W 1.41 L 40.8} "retune L for f0"

# outputs
pfet MREF pfet_01v8_lvt {D iref G pg S vdd B vdd} {W 12 L 4 nf 3} "copy of Mp1, 5 uA to the DAC"
pfet Mfol pfet_01v8_lvt {D ifol G pg S vdd B vdd} {W 9.6 L 4 nf 3} "0.8 of Mp1, keeps the follower sink saturated at fast"

# start-up
pfet Msense pfet_01v8_lvt {D sn G pg S vdd B vdd} {W 4 L 4 nf 1} "a third of Mp1, outpulls Mpull"
nfet Mpull nfet_01v8 {D sn G vcm S vss B vss} {W 0.42 L 10 nf 1} "weak, below 1 uA"
pfet Mkick pfet_01v8 {D ng G sn S vdd B vdd} {W 1 L 1 nf 1} "off once sn is high"

# common mode
rhp Rtop {P vdd M vcm B vss} {W 0.35 L 200} "200 kOhm"
rhp Rbottom {P vcm M vss B vss} {W 0.35 L 200} "200 kOhm"
