* dhole-biquad testbench fixture: supplies, source, load and nominal code

.param vcm_in=0.9
.param code=36

vdd vdd 0 {vdd}
vss vss 0 0

* trim code pins, static CMOS levels
vc0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* source impedance and the ADC's sampling capacitor
rsrc vsig vin 1k
cadc vout 0 1p

xdut vdd vss vin vout code0 code1 code2 code3 code4 code5 test_en clk_out dhole_biquad
