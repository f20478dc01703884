# Core layout

`core.tcl` draws the whole core in Magic. It reads xschem/blocks/core.tcl, ota_stage.tcl and test_pair.tcl with the procs that xschem/draw.tcl gives them, flattens the two stages and the test pair into the core, and builds every device with the kit's generators (the `sky130::*_draw` procs of sky130A.tcl). Nothing about sizes is typed into the script, so a new block list is drawn by running it again. `make layout` writes build/core.gds, and the device cells go to build/layout.

![core layout](../doc/img/core_layout.png)

## Floorplan

The transistors stand in two rows that face one routing channel, the PMOS row above it and the NMOS row below. Each device brings its drain and source out on m2 bars on the channel side of its guard ring and its gate on an m2 bar on the far side, and its ring contact on a small m2 pad beside the ring. From every pin an m3 stub runs straight into the channel, to one m4 track per net. The script finds a column for each stub that keeps the m3 spacing, and widens a device's bars where it cannot. The PMOS row sits in one n-well at vdd, and every p-tap ring is vss, so vss is the only net that taps the substrate.

Left to right, the rows hold the test-mode logic and input gates, the bias diode with both stages' tails on either side of it, the test pair, stage a, the test pair's two drivers of v2 (Msourcec and Msink) and stage b (mirrored). The devices that drive v1 and v2 therefore meet near the middle, above the capacitor array. Rdelay is a snake in the PMOS row outside the well, where both of its ends face the channel. The input followers of each stage (Mcmp, Mcmn) have their body at nc, so they keep their own well with 1.5 um more space on either side.

The capacitors lie below the NMOS row on one m3 sheet at vss, which is tied to the vss track by m4 straps across the NMOS row. Every top plate reaches its track on an m5 strap.

## Matching

Each stage's main pair (M1, M2) and cross-coupled pair (M3, M4) is split in halves placed A B B A, with a dummy finger at each end, so both devices of a pair share one centroid. Dummies have every terminal at vss (vdd in the PMOS row) and drop out of LVS.

C1 (18 units) and C2 (6 units) are drawn from one 9.42 um MIM unit and interleaved in one array of 2 by 12 units inside a ring of dummies of the same size:

```
A B A A A B A A A A B A
A A B A A A B A A B A A
```

A is C1 and B is C2, three B units to a row, and both centroids are at the array's centre, so Q is a ratio of like units. The stage tails (Mtail and Mtailx of each stage) stand either side of the core's bias diode Mdiode, which they mirror, rather than in their stages' groups. Each column carries one m5 strap for v1 and one for v2, and a unit has its via only to the strap of its own net. Dummy units have the top plate bridged to their own bottom plate.

## V1 and V2

The v1 and v2 tracks are 3.6 um wide with 2 um of space on either side, the drain stubs on them 3 um wide (one for every 20 um of a drain bar), and the straps from the array 3.6 um wide. The script prints the series resistance of the route from each drain on v1 and v2 to the array, from its own geometry, the kit's sheet and via resistances (the extract section of sky130A.tech) and the via cuts that the GDS output squares into each via. The figure below is the worst drain, with its drain bar taken from the far end of the bar.

| Node | Worst drain | Resistance | Largest parts |
|---|---|---|---|
| v1 | stage a, Mfoldy | 2.46 Ohm | strap 0.87, drain bar 0.55, stub 0.55 |
| v2 | stage b, Mfoldy | 2.79 Ohm | strap 0.81, stub 0.68, drain bar 0.56 |

Extraction is C only, and these stay below 5 Ohm. They come from `make layout` on the circuits of commit c85087a.

The extracted netlist of the same run puts 667 fF on v1 and 576 fF on v2 beside the MIM devices (v1 to vss 420 fF, v2 to vss 252 fF, v1 to v2 88 fF), more than with the earlier 2 by 6 array, since the array's straps and the coupling between its plates grew with it. The unit is sized so that units, wiring and device loads put f0 at code 36 at 20 MHz at the vin pin at tt.

## Ports

Every port is a label on its m4 track in the top cell.

| Port | Track |
|---|---|
| vin, vcm, ibias, test_en | 0.5 um (vcm 1.8 um, for its straps) |
| v2 | 3.6 um |
| vdd, vss | 3 um, at the channel's top and bottom edges |

## Checks

`signoff run signoff/core.toml` runs Magic's full DRC and the kit's KLayout deck, LVS with netgen, extraction (C only) and the core bench (benches/core.sp), which feeds 14.07 uA into ibias, the DAC's output at code 36 at tt (bias and DAC deck of the corner-closing runs on commit ff9cafe), and prints f0 of the normal mode against the core's vin pin: 19.967 MHz at tt (`signoff run signoff/core.toml` in the clean-clone CI run on commit cc8ece9). The fault signoff/faults/core_c2_unit_open.patch leaves one C2 unit off its strap, and LVS must catch it.

The channel holds about 70 tracks, and the rows are not folded, so the core is about 851 um by 194 um. Folding the rows would shorten the tracks and the v2 wiring.

## Extraction for simulation

`extract.tcl` extracts the flattened core from build/core.gds in Magic, capacitance only, as the sign-off does, and writes build/core_extracted.spice, which the filter's benches simulate. Magic gives one device a finger (753 at commit de60908), which made a test-mode count take about 12 minutes of CPU. The script merges the fingers that share gate, bulk, drain-source pair and size into one device with their total width as nf fingers, as the schematic writes them, and sums their junction areas and perimeters. That leaves 88 transistors beside the MIM units and the wiring capacitors. On the tt corner at code 36 the ac bench gives 19.983 MHz on both netlists, and the osc count reads 236 on both, in 2.5 minutes instead of 12 (`signoff sim` of ac and osc, tt, commit de60908). One case differs. At the fast corner, code 20, the test pair is so strong that the oscillation sits on the edge between a large relaxation and a latch: the finger-by-finger netlist relaxes and counts 47.1% below f0, while the merged one latches v2 at 1.5 V and never counts (`signoff sim` of osc at fast, code 20, on commit 736cdd8 with and without the `extracted` key). With the DAC's larger units (commit 58cca60) the merged netlist relaxes too, at 49.5% below f0. The case sits on that edge in either netlist, so it misses in both, and the open list carries it.
