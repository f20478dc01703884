block test_pair "negative conductance on v2 for test mode"

pin v2 inout
pin vcm in
pin nbias in
pin pcas in
pin en in
pin en_b in
pin vdd inout
pin vss inout

# tail, switched by en
nfet Mon nfet_01v8 {D tbias G en S nbias B vss} {W 1 L 0.15 nf 1} "gate switch, no DC"
nfet Moff nfet_01v8 {D tbias G en_b S vss B vss} {W 1 L 0.15 nf 1} "tail off outside test mode"
nfet Mtail nfet_01v8_lvt {D ts G tbias S tr B vss} {W 223.2 L 0.5 nf 120} "starts at slow, -40 C, 1.71 V; 150 mVpp at the nominal code (tt)"
rhp Rtail {P tr M vss B vss} {W 2.85 L 1.25} "light bend, amplitude grows with the code"

# pair
nfet Ma nfet_01v8_lvt {D vdd G v2 S ts B vss} {W 60 L 0.5 nf 30} "quarter density, compresses before stage b"
nfet Mb nfet_01v8_lvt {D so G vcm S ts B vss} {W 60 L 0.5 nf 30} "quarter density, compresses before stage b"

# folded into v2 through a copy of stage b's output cascode
nfet Mref nfet_01v8_lvt {D pb G tbias S rr B vss} {W 55.8 L 0.5 nf 30} "a quarter of the tail"
rhp Rref {P rr M vss B vss} {W 2.85 L 5} "as Rtail, scaled"
pfet Mref_load pfet_01v8_lvt {D pb G pb S vdd B vdd} {W 10 L 0.7 nf 2} "a quarter of Msource"
pfet Mpboff pfet_01v8 {D pb G en S vdd B vdd} {W 1 L 0.15 nf 1} "source off outside test mode"
pfet Msource pfet_01v8_lvt {D so G pb S vdd B vdd} {W 40 L 0.7 nf 8} "the whole tail, so Mb never starves the cascode"
pfet Msourcec pfet_01v8_lvt {D v2 G pcas S so B vdd} {W 32 L 0.5 nf 8} "as Mfoldy, the same delay as stage b"
nfet Msink nfet_01v8_lvt {D v2 G tbias S rk B vss} {W 111.6 L 0.5 nf 60} "half the tail, takes the fold's DC"
rhp Rsink {P rk M vss B vss} {W 2.85 L 2.5} "as Rtail, scaled"

# normal-mode load on v2, matches the counted frequency to the -90 degree point
mim Cpad {c0 v2 c1 cn} {W 10.5 L 10.5 MF 1} "sized by simulation, matches the count to f0, see the failure notes"
nfet Mpad nfet_01v8 {D cn G en_b S vss B vss} {W 8 L 0.15 nf 4} "on outside test mode"
