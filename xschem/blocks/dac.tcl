block dac "6-bit exponential current DAC, 42/41 (1.0244) per code"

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

# One bit: a cascoded mirror of equal unit devices whose output gains extra units
# while its code bit is high. Every ratio is a ratio of whole units, so it holds over
# current, corner and temperature. The extra units' gates are switched between the
# mirror gate and the rail, so the switches carry no DC. Bits alternate between NMOS
# and PMOS mirrors down the cascade.
# Units of 32 and 64 um2, since mismatch at a bit change sets the largest f0 step.
# The model bench's ten tt samples gave 2.68 % with units of 2 and 4 um2, 2.21 %
# with 8 and 16 um2, and 1.98 % with these.
set unit_n {2 16}
set unit_p {4 16}

# The units of NMOS bits 2 and 4 run at about 0.55 and 1.2 to 1.7 times the current
# density of bit 0, so their VGS differ under the one ncas. Each bit gets its own
# cascode unit, so that every Mcasd and every diode keeps its VDS at fast, 85 C.
proc bit {index type gate next units extra cascode_size} {
    lassign $cascode_size cascode_width cascode_length
    if {$type eq "n"} {
        set device nfet
        set rail vss
        set cascode ncas
        lassign $::unit_n width length
        set off_gate code${index}_b
        set model nfet_01v8_lvt
    } else {
        set device pfet
        set rail vdd
        set cascode pcas
        lassign $::unit_p width length
        set off_gate code$index
        set model pfet_01v8
    }
    set cascode_model ${device}_01v8_lvt
    set out out$index
    set switched extra$index
    set ratio [format %.5f [expr {double($units + $extra) / $units}]]
    set main_size [list W $width L $length nf 1 mult $units]
    set main_cascode [list W $cascode_width L $cascode_length nf 1 mult $units]

    $device Mdiode$index $model [list D diode$index G $gate S $rail B $rail] $main_size "$units units"
    $device Mmain$index $model [list D $out G $gate S $rail B $rail] $main_size "$units units, 1:1 with the diode"
    $device Mextra$index $model [list D xout$index G $switched S $rail B $rail] [list W $width L $length nf 1 mult $extra] "$extra more units, $ratio when on"
    $device Mcasd$index $cascode_model [list D $gate G $cascode S diode$index B $rail] $main_cascode "one cascode unit a mirror unit"
    $device Mcaso$index $cascode_model [list D $next G $cascode S $out B $rail] $main_cascode "as Mcasd$index"
    $device Mcasx$index $cascode_model [list D $next G $cascode S xout$index B $rail] [list W $cascode_width L $cascode_length nf 1 mult $extra] "own cascode, so Mmain$index keeps its VDS when the bit is on"
    # NMOS gate switch in both polarities, since a PMOS one would not pass the PMOS
    # mirror gate (near 0.5 V at slow and 1.71 V).
    nfet Mon$index nfet_01v8 [list D $switched G code$index S $gate B vss] {W 0.42 L 0.15 nf 1} "gate switch, no DC"
    $device Moff$index ${device}_01v8 [list D $switched G $off_gate S $rail B $rail] {W 0.42 L 0.15 nf 1} "holds Mextra$index off"
    pfet Minv${index}_p pfet_01v8 [list D code${index}_b G code$index S vdd B vdd] {W 0.84 L 0.15 nf 1} "minimum inverter"
    nfet Minv${index}_n nfet_01v8 [list D code${index}_b G code$index S vss B vss] {W 0.42 L 0.15 nf 1} "minimum inverter"
}

# bits, whole-unit ratios for b^(2^i) with b = 42/41: 1.02439, 1.04938, 1.10119,
# 1.21262, 1.47044 and 2.16219, each within 0.02%. A step of 1.025 gave 2.0% f0 steps
# at slow, -40 C and the lowest codes, where gm grows as about I^0.8; b = 42/41 keeps
# them near 1.95% and still spans more than 30% above code 36 at fast.
bit 0 n iin p1 41 1 {0.7 2}
bit 1 p p1 n2 61 3 {2 2}
bit 2 n n2 p3 79 8 {0.42 4}
bit 3 p p3 n4 47 10 {2 2}
bit 4 n n4 p5 34 16 {2 2}
bit 5 p p5 iout 37 43 {2 2}

# cascode bias, fed from the input so that it cannot lock at zero
lassign $unit_n width length
nfet Mtap nfet_01v8_lvt [list D pcas G iin S vss B vss] [list W $width L $length nf 1 mult 4] "a tenth of Mdiode0"
pfet Mpcas pfet_01v8 {D pcas G pcas S vdd B vdd} {W 4 L 16 nf 1} "one PMOS unit, sets the mirrors' VSD"
pfet Mcopy pfet_01v8 {D ncas G pcas S vdd B vdd} {W 4 L 16 nf 1} "copy of Mpcas"
nfet Mncas nfet_01v8 {D ncas G ncas S vss B vss} {W 1.2 L 8 nf 1} "standard VT, a fixed rise from vss"
