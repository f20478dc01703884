block squarer "test-mode clock from the follower output"

pin in in
pin en in
pin out out
pin vdd inout
pin vss inout

# enable
pfet Men_p pfet_01v8 {D en_b G en S vdd B vdd} {W 1 L 0.15 nf 1} "drives only the header and hold gates, small"
nfet Men_n nfet_01v8 {D en_b G en S vss B vss} {W 0.5 L 0.15 nf 1} "drives only the header and hold gates, small"
pfet Mheader pfet_01v8 {D vsw G en_b S vdd B vdd} {W 4 L 0.15 nf 2} "drop under 20 mV at the output stage's current"
nfet Mhold nfet_01v8 {D out G en_b S vss B vss} {W 1 L 0.15 nf 1} "out low outside test mode"

# coupling
mim Cin {c0 in c1 x} {W 4.6 L 4.6 MF 1} "45 fF, the only load on vout"
mim Ccouple {c0 y c1 x2} {W 6.4 L 6.4 MF 1} "85 fF, against the second stage's input capacitance"

# two self-biased stages
# Each stage sits at its own trip point, which cancels its offset while it stays linear. The
# second one clips at the larger swings, and its trip point then sets the duty cycle, so it
# and the third stage are twice as wide as the first, for less mismatch.
# Every gain stage has a header of its own, since a shared one couples the current of a
# switching stage back into the first stage's output.
# The feedback is held at the tap by Cmid, so the input sees the outer resistor to an AC ground
# instead of the whole resistor divided by the stage gain. The inner resistor times Cmid must
# stay well above the stage gain times the outer resistor times the input capacitance, or the
# bias loop rings.
foreach {stage input output tap scale} {1 x y fm 1 2 x2 y2 fm2 2} {
    pfet Mhead$stage pfet_01v8 [list D vsw$stage G en_b S vdd B vdd] [list W [expr {2 * $scale}] L 0.15 nf 1] "scaled with the stage, so the trip points track"
    pfet Mp$stage pfet_01v8 [list D $output G $input S vsw$stage B vdd] [list W [expr {1 * $scale}] L 0.15 nf 1] "trip point near mid-supply with Mn"
    nfet Mn$stage nfet_01v8 [list D $output G $input S vss B vss] [list W [expr {0.42 * $scale}] L 0.15 nf 1] "minimum in the first stage, for its input capacitance"
    rhp Rfb_${stage}_0 [list P $output M $tap B vss] {W 0.35 L 450} "inner, with Cmid the dominant pole of the bias loop"
    rhp Rfb_${stage}_1 [list P $tap M $input B vss] {W 0.35 L 450} "outer, high-pass corner near 5 MHz with the input capacitance"
    mim Cmid$stage [list c0 $tap c1 vss] {W 21 L 21 MF 1} "0.88 pF, a 0.35 us pole with the inner resistor, settled within 0.7 us of en"
}

# third stage
pfet Mhead3 pfet_01v8 {D vsw3 G en_b S vdd B vdd} {W 4 L 0.15 nf 1} "as in the second stage, so the trip points track"
pfet Mp3 pfet_01v8 {D w G y2 S vsw3 B vdd} {W 2 L 0.15 nf 1} "as in the second stage, trip point on its bias"
nfet Mn3 nfet_01v8 {D w G y2 S vss B vss} {W 0.84 L 0.15 nf 1} "as in the second stage, trip point on its bias"

# output
pfet Mp4 pfet_01v8 {D out G w S vsw B vdd} {W 2 L 0.15 nf 1} "drives the counter input"
nfet Mn4 nfet_01v8 {D out G w S vss B vss} {W 0.84 L 0.15 nf 1} "drives the counter input"

# wiring
mim Cwire {c0 out c1 vss} {W 3 L 3 MF 1} "wire load estimate, 20 fF"
