block dhole_biquad "20 MHz second-order low-pass, single-OTA biquad with trim DAC and test-mode oscillator"

pin vdd inout
pin vss inout
pin vin in
pin vout out
pin code0 in
pin code1 in
pin code2 in
pin code3 in
pin code4 in
pin code5 in
pin test_en in
pin clk_out out

sub xbias bias {iref iref ifol ifol vcm vcm vdd vdd vss vss} "constant-gm reference"
sub xdac dac {iin iref iout ibias code0 code0 code1 code1 code2 code2 code3 code3 code4 code4 code5 code5 vdd vdd vss vss} "42/41 per code"
sub xcore core {vin vin vcm vcm ibias ibias test_en test_en v2 v2 vdd vdd vss vss} "OTA, C1, C2, test pair"
sub xfol follower {in v2 out vout ibias ifol vdd vdd vss vss} "drives the 1 pF ADC sampler"
sub xsq squarer {in vout en test_en out clk_out vdd vdd vss vss} "test-mode clock"
mim Cwv2 {c0 v2 c1 vss} {W 3 L 3 MF 1} "wire load estimate, v2 from the core's port to the follower, 20 fF"
mim Cwout {c0 vout c1 vss} {W 4 L 4 MF 1} "wire load estimate, vout route"
