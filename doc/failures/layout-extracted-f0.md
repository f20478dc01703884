# Extracted core 15% low in f0

The first extraction of the drawn core gave f0 = 17.07 MHz at tt in the core bench, against 20.21 MHz for the schematic with the same bench and bias current. The extracted netlist puts 472 fF on v1 and 534 fF on v2 beside the MIM devices, which is 12% of C1 and 27% of C2.

Two parts of it were not expected. Magic extracts 20.6 fF between the plates of every 15 um MIM unit on top of the device itself, from the m4 top-plate contact lying over the m3 bottom plate (19 fF of it is area, 84 aF/um2). That is 165 fF on v1 and 77 fF on v2 for the units alone. The v1 and v2 tracks and their straps add the rest, and the v2 track is long because v2 reaches both stages' inputs, stage b's output and the test pair.

Wide stubs only on drain pins, 2 um of space beside the v1 and v2 tracks and tracks that end at their last pin took the figure to 17.3 MHz. The rest is absorbed in the capacitors: the C1 unit went from 15 to 14.25 um and the C2 unit from 14.5 to 12.6 um, so that v1 and v2 carry 2% more in all than the schematic's C1 and C2 did, and the core bench gives 19.91 MHz at tt after extraction.

The core bench first fed 12.16 uA into ibias, which gives 18.65 MHz even on the schematic. The whole circuit gives 13.97 uA at tt from the DAC at code 36 (operating point of build/dhole_biquad.spice with the sign-off's model behaviour), and the bench uses that.
