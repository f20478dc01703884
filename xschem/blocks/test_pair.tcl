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
nfet Mtail nfet_01v8_lvt {D ts G tbias S tr B vss} {W 47.8 L 0.5 nf 30} "gn above gm2 by the losses and mismatch, 150 mVpp at the nominal code (tt)"
rhp Rtail {P tr M vss B vss} {W 2.85 L 1.25} "light bend, amplitude grows with the code"

# pair
nfet Ma nfet_01v8_lvt {D vdd G v2 S ts B vss} {W 60 L 0.5 nf 30} "quarter density, compresses before stage b"
nfet Mb nfet_01v8_lvt {D v2 G vcm S ts B vss} {W 60 L 0.5 nf 30} "quarter density, compresses before stage b"

# DC source into v2
nfet Mref nfet_01v8_lvt {D pb G tbias S rr B vss} {W 20.8 L 0.5 nf 13} "half the tail at VDS 1.1 V"
rhp Rref {P rr M vss B vss} {W 2.85 L 2.885} "as Rtail, scaled"
pfet Mref_load pfet_01v8_lvt {D pb G pb S vdd B vdd} {W 6 L 0.35 nf 2} "diode of the DC source, same size as Msource"
pfet Mpboff pfet_01v8 {D pb G en S vdd B vdd} {W 1 L 0.15 nf 1} "source off outside test mode"
pfet Msource pfet_01v8_lvt {D so G pb S vdd B vdd} {W 6 L 0.35 nf 2} "copy of Mref_load"
pfet Msourcec pfet_01v8_lvt {D v2 G pcas S so B vdd} {W 24 L 0.5 nf 6} "as stage output cascode"

# normal-mode load on v2, matches the counted frequency to the -90 degree point
mim Cpad {c0 v2 c1 cn} {W 4 L 4 MF 1} "sized by simulation, matches the count to f0, see the failure notes"
nfet Mpad nfet_01v8 {D cn G en_b S vss B vss} {W 4 L 0.15 nf 2} "on outside test mode"
