block ota_stage "linearised transconductor, folded cascode output"

pin inp in
pin inn in
pin out out
pin nbias in
pin pcas inout
pin ncas inout
pin vdd inout
pin vss inout

# tails
nfet Mtail nfet_01v8_lvt {D sm G nbias S vss B vss} {W 81.6 L 0.5 nf 48} "Vdsat 0.08 V, keeps 0.1 V of margin at slow"
nfet Mtailx nfet_01v8_lvt {D sc G nbias S vss B vss} {W 17 L 0.5 nf 10} "cross tail, 1/4 of main"

# main pair and cross-coupled pair
nfet M1 nfet_01v8_lvt {D x G inp S sm B vss} {W 7.5 L 0.5 nf 5} "IC about 4 at code 36"
nfet M2 nfet_01v8_lvt {D y G inn S sm B vss} {W 7.5 L 0.5 nf 5} "IC about 4 at code 36"
nfet M3 nfet_01v8_lvt {D y G inp S sc B vss} {W 6.2 L 0.5 nf 2} "cubic cancel, slight expansion"
nfet M4 nfet_01v8_lvt {D x G inn S sc B vss} {W 6.2 L 0.5 nf 2} "cubic cancel, slight expansion"

# sources and fold cascodes
pfet Mloadx pfet_01v8_lvt {D x G pb S vdd B vdd} {W 60 L 1 nf 12} "twice the side current, low gm for noise"
pfet Mloady pfet_01v8_lvt {D y G pb S vdd B vdd} {W 60 L 1 nf 12} "twice the side current, low gm for noise"
pfet Mfoldx pfet_01v8_lvt {D nd G pcas S x B vdd} {W 32 L 0.5 nf 8} "short, its source node sets the stage delay"
pfet Mfoldy pfet_01v8_lvt {D out G pcas S y B vdd} {W 32 L 0.5 nf 8} "short, its source node sets the stage delay"

# output mirror, cascoded on both sides
nfet Mnd nfet_01v8_lvt {D nds G nd S vss B vss} {W 6 L 1 nf 2} "Vdsat 0.2 V, low gm for noise"
nfet Mndc nfet_01v8_lvt {D nd G ncas S nds B vss} {W 6 L 0.15 nf 2} "holds Mnd at the VDS of Mdown"
nfet Mdown nfet_01v8_lvt {D dn G nd S vss B vss} {W 6 L 1 nf 2} "copy of Mnd"
nfet Mdownc nfet_01v8_lvt {D out G ncas S dn B vss} {W 6 L 0.15 nf 2} "copy of Mndc"

# source gate, a cascoded diode at the sources' VSD
nfet Mpbn nfet_01v8_lvt {D pbc G nbias S vss B vss} {W 9.8 L 0.5 nf 4} "copy of the core diode"
nfet Mpbnc nfet_01v8_lvt {D pb G ncas S pbc B vss} {W 2 L 0.15 nf 1} "keeps the copy's VDS off the supply"
pfet Mpd pfet_01v8_lvt {D pds G pb S vdd B vdd} {W 6 L 1 nf 1} "1/10 of Mloadx"
pfet Mpdc pfet_01v8_lvt {D pb G pcas S pds B vdd} {W 6.4 L 0.5 nf 2} "Mfoldx at its current density"

# PMOS cascode gate, a fixed VSD below vdd
nfet Mbias nfet_01v8_lvt {D bc G nbias S vss B vss} {W 9.8 L 0.5 nf 4} "copy of the core diode"
nfet Mbiasc nfet_01v8_lvt {D pcas G ncas S bc B vss} {W 2 L 0.15 nf 1} "keeps the copy's VDS off the supply"
pfet Mbp pfet_01v8_lvt {D pm G pcas S vdd B vdd} {W 1.1 L 1 nf 1} "triode, sets the sources' VSD"
pfet Mbpc pfet_01v8_lvt {D pcas G pcas S pm B vdd} {W 6.4 L 0.5 nf 2} "Mfoldx at its current density"

# NMOS cascode gate, a fixed VDS above vss
pfet Mbn pfet_01v8_lvt {D nm G pb S vdd B vdd} {W 3 L 1 nf 1} "half of Mpd"
pfet Mbnc pfet_01v8_lvt {D ncas G pcas S nm B vdd} {W 3.2 L 0.5 nf 1} "half of Mpdc"
nfet Mncas nfet_01v8_lvt {D ncas G ncas S vss B vss} {W 1 L 6 nf 1} "VGS of Mdownc plus Mdown's VDS"

# wiring
mim Cwm {c0 sm c1 vss} {W 1.45 L 1.45 MF 1} "wire load estimate"
mim Cwc {c0 sc c1 vss} {W 1.45 L 1.45 MF 1} "wire load estimate"
