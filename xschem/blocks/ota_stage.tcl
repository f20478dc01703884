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
nfet Mtail nfet_01v8_lvt {D sm G nbias S vss B vss} {W 122.4 L 0.5 nf 72} "Vdsat 0.06 V, room under a 0.85 V input"
nfet Mtailx nfet_01v8_lvt {D sc G nbias S vss B vss} {W 25.5 L 0.5 nf 15} "cross tail, 1/4 of main"

# main pair and cross-coupled pair
nfet M1 nfet_01v8_lvt {D xm G inp S sm B vss} {W 12 L 0.5 nf 6} "IC about 3 at code 36"
nfet M2 nfet_01v8_lvt {D ym G inn S sm B vss} {W 12 L 0.5 nf 6} "IC about 3 at code 36"
nfet M3 nfet_01v8_lvt {D ym G inp S sc B vss} {W 10 L 0.5 nf 2} "cubic cancel, slight expansion"
nfet M4 nfet_01v8_lvt {D xm G inn S sc B vss} {W 10 L 0.5 nf 2} "cubic cancel, slight expansion"

# input cascodes, gate a fixed height above the input common mode
nfet Mcx nfet_01v8_lvt {D x G nc S xm B vss} {W 8 L 0.15 nf 4} "short, small load on xm"
nfet Mcy nfet_01v8_lvt {D y G nc S ym B vss} {W 8 L 0.15 nf 4} "short, small load on ym"
pfet Mgs pfet_01v8_lvt {D nc G pg S vdd B vdd} {W 16 L 1 nf 2} "the followers' current, as Mgsd"
pfet Mcmp pfet_01v8_lvt {D vss G inp S nc B nc} {W 2 L 0.5 nf 1} "follower in its own well, small load on the input"
pfet Mcmn pfet_01v8_lvt {D vss G inn S nc B nc} {W 2 L 0.5 nf 1} "follower in its own well, small load on the input"

# sources and fold cascodes
pfet Mloadx pfet_01v8_lvt {D x G pb S vdd B vdd} {W 60 L 1 nf 12} "2.4 times the side current, low gm for noise"
pfet Mloady pfet_01v8_lvt {D y G pb S vdd B vdd} {W 60 L 1 nf 12} "2.4 times the side current, low gm for noise"
pfet Mfoldx pfet_01v8_lvt {D nd G pcas S x B vdd} {W 32 L 0.5 nf 8} "L 0.5 against DIBL, its source node sets the stage delay"
pfet Mfoldy pfet_01v8_lvt {D out G pcas S y B vdd} {W 32 L 0.5 nf 8} "L 0.5 against DIBL, its source node sets the stage delay"

# output mirror, cascoded on both sides
nfet Mnd nfet_01v8_lvt {D nds G nd S vss B vss} {W 6 L 1 nf 2} "Vdsat 0.25 V, low gm for noise"
nfet Mndc nfet_01v8_lvt {D nd G ncas S nds B vss} {W 12 L 0.5 nf 4} "L 0.5, holds Mnd at the VDS of Mdown"
nfet Mdown nfet_01v8_lvt {D dn G nd S vss B vss} {W 6 L 1 nf 2} "copy of Mnd"
nfet Mdownc nfet_01v8_lvt {D out G ncas S dn B vss} {W 12 L 0.5 nf 4} "copy of Mndc, the ratio holds as out moves"

# source gate
# Mpd is a plain diode. A cascode inside its loop leaves no room at fast and code 63,
# where VSG of the sources is 0.67 V and VSDSAT 0.37 V. Its VSD differs from that of
# Mloadx and Mloady alike, so the error is common to both sides and cancels at out.
nfet Mpbn nfet_01v8_lvt {D pbc G nbias S vss B vss} {W 19 L 2 nf 4} "the sources' current, 2.5 times the side's"
nfet Mpbnc nfet_01v8_lvt {D pb G ncas S pbc B vss} {W 4 L 0.5 nf 1} "keeps Mpbn's VDS off the supply"
pfet Mpd pfet_01v8_lvt {D pb G pb S vdd B vdd} {W 6 L 1 nf 1} "1/10 of Mloadx"

# PMOS cascode gate, a fixed VSD below vdd
nfet Mbias nfet_01v8_lvt {D pcas G nbias S vss B vss} {W 25 L 2 nf 4} "the core diode's current, long against the supply"
pfet Mbp pfet_01v8_lvt {D pm G pcas S vdd B vdd} {W 1.3 L 1 nf 1} "triode, sets the sources' VSD"
pfet Mbpc pfet_01v8_lvt {D pcas G pcas S pm B vdd} {W 12.8 L 0.5 nf 4} "half the current density of Mfoldx, room for Mfoldy at fast"

# follower and NMOS cascode gate, from nbias so that ncas never waits for pb
nfet Mgsn nfet_01v8_lvt {D pg G nbias S vss B vss} {W 9.5 L 2 nf 2} "half of Mpbn"
pfet Mgsd pfet_01v8_lvt {D pg G pg S vdd B vdd} {W 16 L 1 nf 2} "low current density, so Mgs keeps its VSD under nc"
pfet Mbn pfet_01v8_lvt {D ncas G pg S vdd B vdd} {W 16 L 1 nf 2} "as Mgsd"
nfet Mncas nfet_01v8 {D ncas G ncas S vss B vss} {W 0.42 L 1.5 nf 1} "VGS of Mdownc plus Mdown's VDS, standard VT tracks it from slow to fast"

