block bias "constant-gm reference, vcm divider"

pin iref out
pin ifol out
pin vcm out
pin vdd inout
pin vss inout

# Rset and the temperature share, tuned together
set rset_length 38
set segments 5
set segment_length 180

# beta multiplier
# M1 and M2 are columns of L 0.5 devices in series, which keep the short device's
# threshold and temperature behaviour with the area that a 2% iref needs.
proc column {name drain gate source count width length comment} {
    set nodes [list $drain]
    for {set index 1} {$index < $count} {incr index} {
        lappend nodes ${name}_$index
    }
    lappend nodes $source
    for {set index 0} {$index < $count} {incr index} {
        nfet ${name}_$index nfet_01v8_lvt [list D [lindex $nodes $index] G $gate S [lindex $nodes $index+1] B vss] [list W $width L $length nf 1] $comment
    }
}
set series 8
set width 8
set length 0.5
for {set unit 0} {$unit < 4} {incr unit} {
    column M1_$unit n1 a vss $series $width $length "one column of M1"
}
for {set unit 0} {$unit < 16} {incr unit} {
    column M2_$unit n2 a rs $series $width $length "four times M1"
}
nfet Mc1 nfet_01v8_lvt {D a G ncas S n1 B vss} {W 4 L 0.5 nf 1} "low-voltage diode cascode"
nfet Mc2 nfet_01v8_lvt {D b G ncas S n2 B vss} {W 4 L 0.5 nf 1} "as Mc1"
pfet Mp1 pfet_01v8_lvt {D p1 G b S vdd B vdd} {W 24 L 9 nf 2} "strong inversion and area for matching"
pfet Mp2 pfet_01v8_lvt {D p2 G b S vdd B vdd} {W 24 L 9 nf 2} "copy of Mp1"
pfet Mp1c pfet_01v8_lvt {D a G pcas S p1 B vdd} {W 16 L 1 nf 4} "holds Mp1 at the VSD of Mp2, wide for room at fast"
pfet Mp2c pfet_01v8_lvt {D b G pcas S p2 B vdd} {W 16 L 1 nf 4} "as Mp1c"

# sets the current, gm1 = 1/R
rhp Rset {P rs M vss B vss} [list W 1.41 L $rset_length] "retune L for f0"

# temperature share, VGS/R
# Mw takes VGS(Mv)/Rctat through the Mq diode, and Mqo returns that current into the
# Mp2 diode, so every copy of Mp2 carries the constant-gm current less a share that
# rises when cold. The folded stage's Gm at a fixed current falls about 20% from -40
# to 85 C, more than the constant-gm current alone can follow.
pfet Mvp pfet_01v8_lvt {D v G b S vdd B vdd} {W 6 L 9 nf 1} "a quarter of Mp2, feeds Mv"
nfet Mv nfet_01v8_lvt {D v G w S vss B vss} {W 4 L 2 nf 1} "its VGS sets the share"
nfet Mw nfet_01v8_lvt {D q G v S w B vss} {W 4 L 1 nf 1} "follower onto Rctat"
pfet Mq pfet_01v8_lvt {D q G q S vdd B vdd} {W 6 L 9 nf 1} "share diode, as Mvp"
pfet Mqo pfet_01v8_lvt {D b G q S vdd B vdd} {W 6 L 9 nf 1} "returns the share into the Mp2 diode"
set nodes [list w]
for {set unit 1} {$unit < $segments} {incr unit} {
    lappend nodes rc$unit
}
lappend nodes vss
for {set unit 0} {$unit < $segments} {incr unit} {
    rhp Rctat_$unit [list P [lindex $nodes $unit] M [lindex $nodes $unit+1] B vss] [list W 0.35 L $segment_length] "one of $segments in series, sets the share"
}

# outputs, cascoded like Mp2
pfet MREF pfet_01v8_lvt {D r1 G b S vdd B vdd} {W 24.5 L 9 nf 2} "Mp2 and 2%, 5.8 uA to the DAC, so that code 36 gives 20 MHz with the DAC's 42/41 step"
pfet MREFc pfet_01v8_lvt {D iref G pcas S r1 B vdd} {W 16 L 1 nf 4} "as Mp2c"
pfet Mfol pfet_01v8_lvt {D f1 G b S vdd B vdd} {W 19.2 L 9 nf 2} "0.8 of Mp2, keeps the follower sink saturated at fast"
pfet Mfolc pfet_01v8_lvt {D ifol G pcas S f1 B vdd} {W 16 L 1 nf 4} "as Mp2c"

# cascode gates, a fixed drop from each rail
column Mpbn pcas a vss $series $width $length "one M1 column, a quarter of iref"
pfet Mpb pfet_01v8_lvt {D pcas G pcas S vdd B vdd} {W 1.5 L 6 nf 1} "sets the PMOS mirror VSD"
pfet Mnbp pfet_01v8_lvt {D ncas G b S vdd B vdd} {W 4 L 9 nf 1} "a sixth of Mp2"
nfet Mnb nfet_01v8 {D ncas G ncas S vss B vss} {W 0.42 L 4 nf 1} "sets the M1 and M2 VDS, standard VT tracks Mc1 from slow to fast"

# start-up
pfet Msense pfet_01v8_lvt {D sn G b S vdd B vdd} {W 8 L 9 nf 1} "a third of Mp2, outpulls Mpull"
nfet Mpull nfet_01v8 {D sn G vcm S vss B vss} {W 0.42 L 10 nf 1} "weak, below 1 uA"
pfet Mkick pfet_01v8 {D a G sn S vdd B vdd} {W 1 L 1 nf 1} "off once sn is high"
pfet Mkickn pfet_01v8 {D ncas G sn S vdd B vdd} {W 1 L 1 nf 1} "lifts the cascode gate from zero"

# common mode
rhp Rtop {P vdd M vcm B vss} {W 0.35 L 200} "200 kOhm"
rhp Rbottom {P vcm M vss B vss} {W 0.35 L 200} "200 kOhm"
