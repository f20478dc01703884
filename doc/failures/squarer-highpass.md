# Squarer high-pass corner stays near 6 MHz

The plan took the high-pass corner as 1/(2π·Rfb·Cin). A feedback resistor from the inverter output to its input looks like Rfb/(1 + A) at the input, so with a gain near 10 a 1.6 MOhm resistor put the corner above 13 MHz.

We tapped the resistor near the output (one 450 um segment, then four) and held the tap with a 0.5 pF MIM (Cmid). The input now sees four segments to an AC ground. The corner only came down to 5.7 MHz (fast) to 7.1 MHz (slow), because the 2.25 mm of 0.35 um res_high_po carries its own capacitance to the substrate and stops looking like 1.6 MOhm well below 13 MHz. More length makes that worse, and Cin is already 45 fF of the 50 fF allowed.

The squarer still counts every edge. At 150 mVpp the signal at the inverter input is large enough at 13 and 30 MHz at all three corners, and the phase shift of the coupling network does not change the count. The corner is not "well below 13 MHz" as planned, so a weaker input near 13 MHz has less margin than the plan assumed.
