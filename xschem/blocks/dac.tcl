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

# One bit: a unit mirror whose output gains extra width while its code bit is high.
# The extra devices' gates are switched between the mirror gate and the rail, so the
# switches carry no DC. Bits alternate between NMOS and PMOS mirrors down the cascade.
proc bit {index type gate next units main_w extra_units extra_w cascode_out} {
    if {$type eq "n"} {
        set device nfet
        set rail vss
        set cascode ncas
        set cascode_size {W 4.9 L 0.5 nf 2}
        set on_gate code$index
        set off_gate code${index}_b
    } else {
        set device pfet
        set rail vdd
        set cascode pcas
        set cascode_size {W 8 L 0.5 nf 2}
        set on_gate code${index}_b
        set off_gate code$index
    }
    set model ${device}_01v8_lvt
    set out out$index
    set extra extra$index

    for {set unit 0} {$unit < $units} {incr unit} {
        $device Mdiode${index}_$unit $model [list D diode$index G $gate S $rail B $rail] {W 2.9 L 2.1 nf 1} "one of $units units"
        $device Mmain${index}_$unit $model [list D $out G $gate S $rail B $rail] [list W $main_w L 2.1 nf 1] "copy of Mdiode$index"
    }
    for {set unit 0} {$unit < $extra_units} {incr unit} {
        $device Mextra${index}_$unit $model [list D $out G $extra S $rail B $rail] [list W $main_w L 2.1 nf 1] "as Mmain$index"
    }
    lassign $extra_w width length comment
    $device Mextra$index $model [list D $out G $extra S $rail B $rail] [list W $width L $length nf 1] $comment
    $device Mcasd$index $model [list D $gate G $cascode S diode$index B $rail] $cascode_size "cascode, low overdrive"
    $device Mcaso$index $model [list D $next G $cascode S $out B $rail] [lindex $cascode_out 0] [lindex $cascode_out 1]
    $device Mon$index ${device}_01v8 [list D $extra G $on_gate S $gate B $rail] {W 0.42 L 0.15 nf 1} "gate switch, no DC"
    $device Moff$index ${device}_01v8 [list D $extra G $off_gate S $rail B $rail] {W 0.42 L 0.15 nf 1} "holds Mextra$index off"
    pfet Minv${index}_p pfet_01v8 [list D code${index}_b G code$index S vdd B vdd] {W 0.84 L 0.15 nf 1} "minimum inverter"
    nfet Minv${index}_n nfet_01v8 [list D code${index}_b G code$index S vss B vss] {W 0.42 L 0.15 nf 1} "minimum inverter"
}

set cascode_n {{W 4.9 L 0.5 nf 2} "as the diode-side cascode"}
set cascode_p {{W 8 L 0.5 nf 2} "as the diode-side cascode"}

# bits, ratios 1.025, 1.051, 1.104, 1.218, 1.485 and 2.204
bit 0 n iin p1 9 2.9 0 {1.082 3.95 "1/40 of the units"} $cascode_n
bit 1 p p1 n2 5 2.9 0 {1.2 3.659 "5.1% of the units"} $cascode_p
bit 2 n n2 p3 9 2.9 0 {2.642 2.1 "10.4% of the units"} $cascode_n
bit 3 p p3 n4 4 2.9 0 {2.461 2.1 "21.8% of the units"} $cascode_p
bit 4 n n4 p5 4 2.9 1 {2.534 2.1 "the last 0.9 unit of 48.5%"} $cascode_n
bit 5 p p5 iout 4 2.781 4 {2.27 2.1 "the last 21% of the units, set by the code 31 to 32 step"} {{W 12 L 0.5 nf 3} "cascode for 24 uA"}

# cascode bias, fed from the input so that it cannot lock at zero
for {set unit 0} {$unit < 2} {incr unit} {
    nfet Mtap_$unit nfet_01v8_lvt {D pcas G iin S vss B vss} {W 2.9 L 2.1 nf 1} "two units of Mdiode0, 1.1 uA"
}
pfet Mpcas pfet_01v8_lvt {D pcas G pcas S vdd B vdd} {W 1.05 L 3.9 nf 1} "cascode gate, tracks the unit VSD window"
pfet Mcopy pfet_01v8_lvt {D ncas G pcas S vdd B vdd} {W 2.1 L 3.9 nf 1} "twice Mpcas, 2.2 uA"
nfet Mncas nfet_01v8 {D ncas G ncas S vss B vss} {W 0.6 L 2 nf 1} "standard VT, tracks the unit VDS window"
