# Extracted core 15% low in f0

The first extraction of the drawn core (stage of commit cf67f59) gave f0 = 17.07 MHz at tt in the core bench, against 20.21 MHz for the schematic with the same bench and bias current. The extracted netlist put 472 fF on v1 and 534 fF on v2 beside the MIM devices, which is 12% of C1 and 27% of C2.

Two parts of it were not expected. Magic extracts 20.6 fF between the plates of every 15 um MIM unit on top of the device itself, from the m4 top-plate contact lying over the m3 bottom plate (19 fF of it is area at 84 aF/um2). That is 165 fF on v1 and 77 fF on v2 for the units alone. The v1 and v2 tracks, their straps and the devices with a drain on them add the rest. The v2 track is long because v2 reaches both stages' inputs, stage b's output and the test pair, and the large devices on v2 (the fold cascode, the test pair's sink) couple 15 to 20 fF each to their own sources.

Wide stubs only on drain pins, 2 um of space beside the v1 and v2 tracks and tracks that end at their last pin took the figure to 17.3 MHz. The rest is absorbed in the capacitors. The C1 and C2 units are sized so that the units and the extracted wiring on each node add up to what the block list held before the core was drawn, eight 15 um units and a 2.1 um wire estimate on v1 (3.70 pF in the kit's model) and four 14.5 um units and the same estimate on v2 (1.74 pF). With the stage of commit 022f596 that gave 14.05 um and 12.25 um, and the extracted core bench landed within 0.6% of that stage's own schematic (21.44 against 21.56 MHz at tt). With the stage of commit 24a1720 it gives 14 um and 12.15 um, and 20.30 MHz at tt against 20.47 MHz for that stage's schematic.

The core bench first fed 12.16 uA into ibias, which gives 18.65 MHz even on the first cut's schematic. The whole circuit gives 13.97 uA at tt from the DAC at code 36 (operating point of build/dhole_biquad.spice with the sign-off's model behaviour, 13.97 to 13.98 uA for all three stage versions), and the bench uses that.
