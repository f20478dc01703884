block ota_stage "linearised transconductor, single-ended cascoded output"

pin inp in
pin inn in
pin out out
pin nbias in
pin pcas inout
pin ncas inout
pin vdd inout
pin vss inout

# tails
nfet Mtail nfet_01v8_lvt {D sm G nbias S vss B vss} {W 40.8 L 0.5 nf 24} "Vdsat 0.1 V at slow, 0.8 V input"
nfet Mtailx nfet_01v8_lvt {D sc G nbias S vss B vss} {W 8.5 L 0.5 nf 5} "cross tail, 1/4 of main"

# main pair and cross-coupled pair
nfet M1 nfet_01v8_lvt {D x G inp S sm B vss} {W 12 L 0.5 nf 6} "gm/ID 12 at 60 uA"
nfet M2 nfet_01v8_lvt {D y G inn S sm B vss} {W 12 L 0.5 nf 6} "gm/ID 12 at 60 uA"
nfet M3 nfet_01v8_lvt {D y G inp S sc B vss} {W 10 L 0.5 nf 2} "cubic cancel, slight expansion"
nfet M4 nfet_01v8_lvt {D x G inn S sc B vss} {W 10 L 0.5 nf 2} "cubic cancel, slight expansion"

# loads and output mirrors
pfet Mloadx pfet_01v8_lvt {D x G x S vdd B vdd} {W 9 L 0.35 nf 3} "mirror pole near 1.7 GHz"
pfet Mloady pfet_01v8_lvt {D y G y S vdd B vdd} {W 9 L 0.35 nf 3} "mirror pole near 1.7 GHz"
pfet Mup pfet_01v8_lvt {D up G x S vdd B vdd} {W 9 L 0.35 nf 3} "copy of Mloadx"
pfet Mupc pfet_01v8_lvt {D out G pcas S up B vdd} {W 24 L 0.5 nf 6} "cascode, Vdsat 0.15 V at slow"
pfet Mcopy pfet_01v8_lvt {D cp G y S vdd B vdd} {W 9 L 0.35 nf 3} "copy of Mloady"
pfet Mcopyc pfet_01v8_lvt {D nd G pcas S cp B vdd} {W 24 L 0.5 nf 6} "matches Mupc"
nfet Mnd nfet_01v8_lvt {D nd G nd S vss B vss} {W 1.5 L 0.5 nf 1} "high VGS for low noise"
nfet Mdown nfet_01v8_lvt {D dn G nd S vss B vss} {W 1.5 L 0.5 nf 1} "copy of Mnd"
nfet Mdownc nfet_01v8_lvt {D out G ncas S dn B vss} {W 12 L 0.35 nf 3} "cascode, Vdsat 0.12 V"

# cascode bias
nfet Mbias nfet_01v8_lvt {D pcas G nbias S vss B vss} {W 3.4 L 0.5 nf 2} "10 uA cascode bias"
pfet Mbp pfet_01v8_lvt {D pm G pcas S vdd B vdd} {W 0.42 L 0.6 nf 1} "Mup VDS 0.15 V above Vdsat"
pfet Mbpc pfet_01v8_lvt {D pcas G pcas S pm B vdd} {W 4 L 0.5 nf 1} "Mupc density"
pfet Mbn pfet_01v8_lvt {D nm G pcas S vdd B vdd} {W 0.42 L 0.6 nf 1} "copy of Mbp"
pfet Mbnc pfet_01v8_lvt {D ncas G pcas S nm B vdd} {W 4 L 0.5 nf 1} "copy of Mbpc"
nfet Mncas nfet_01v8_lvt {D ncas G ncas S vss B vss} {W 1 L 8 nf 1} "Mdown VDS 0.25 V above Vdsat"
