block squarer "test-mode clock from the follower output"

pin in in
pin en in
pin out out
pin vdd inout
pin vss inout

# enable
pfet Men_p pfet_01v8 {D en_b G en S vdd B vdd} {W 1 L 0.15 nf 1} "drives only the header and hold gates, small"
nfet Men_n nfet_01v8 {D en_b G en S vss B vss} {W 0.5 L 0.15 nf 1} "drives only the header and hold gates, small"
pfet Mheader pfet_01v8 {D vsw G en_b S vdd B vdd} {W 4 L 0.15 nf 2} "drop under 20 mV at the crowbar current"
nfet Mhold nfet_01v8 {D out G en_b S vss B vss} {W 1 L 0.15 nf 1} "out low outside test mode"

# coupling and self-biased first inverter
mim Cin {c0 in c1 x} {W 4.6 L 4.6 MF 1} "45 fF, the only load on vout"
pfet Mp1 pfet_01v8 {D y G x S vsw B vdd} {W 3 L 0.15 nf 1} "with Mp2, sets the 50% duty cycle"
nfet Mn1 nfet_01v8 {D y G x S vss B vss} {W 0.42 L 0.15 nf 1} "small, low crowbar current at the trip point"

# The feedback resistor is tapped near the output and the tap is held by Cmid, so that the
# input sees most of the resistor to ground instead of all of it divided by the inverter gain.
rhp Rfb_0 {P y M fm B vss} {W 0.35 L 450} "one of five in series, narrow for high resistance in little area"
rhp Rfb_1 {P fm M f2 B vss} {W 0.35 L 450} "one of five in series, narrow for high resistance in little area"
rhp Rfb_2 {P f2 M f3 B vss} {W 0.35 L 450} "one of five in series, narrow for high resistance in little area"
rhp Rfb_3 {P f3 M f4 B vss} {W 0.35 L 450} "one of five in series, narrow for high resistance in little area"
rhp Rfb_4 {P f4 M x B vss} {W 0.35 L 450} "one of five in series, narrow for high resistance in little area"
mim Cmid {c0 fm c1 vss} {W 15 L 15 MF 1} "0.5 pF, 25 kOhm at 13 MHz"

# gain stages
pfet Mp2 pfet_01v8 {D z G y S vsw B vdd} {W 0.6 L 0.15 nf 1} "trip point below Mp1 and Mn1, for the 50% duty cycle"
nfet Mn2 nfet_01v8 {D z G y S vss B vss} {W 0.42 L 0.15 nf 1} "minimum, a light load on y"
pfet Mp3 pfet_01v8 {D out G z S vsw B vdd} {W 2 L 0.15 nf 1} "drives the counter input"
nfet Mn3 nfet_01v8 {D out G z S vss B vss} {W 1 L 0.15 nf 1} "drives the counter input"

# wiring
mim Cwire {c0 out c1 vss} {W 3 L 3 MF 1} "wire load estimate, 20 fF"
