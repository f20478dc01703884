# Squarer duty cycle at 44%

The first osc run that printed clk_out's duty cycle gave 44.2% at tt, code 36 (`signoff sim signoff/biquad.toml osc --corner tt --at code=36`, before this change), outside the 45 to 55% that keeps one counted edge within 0.6%. The squarer block bench gave the same, 44.2% at 13 MHz and 45.8% at 30 MHz.

The first inverter is biased through its feedback resistor, so its input settles at the mean of its own output, not at its trip point. Its output swings almost rail to rail, so that mean sits near mid-supply while the trip point of Mp1 and Mn1 does not, and the second inverter, with the same ratio, then slices a waveform that is not centred on its own trip point. Widening both PMOS devices together moved the duty cycle the wrong way (W 2 um: 42.0%), because the second inverter dominates.

Fix: Mp1 is 3 um wide and Mp2 0.6 um, with both NMOS at 0.42 um. The squarer block bench now gives 49.1 and 50.0% at tt (13 and 30 MHz), 52.5 and 53.2% at ss, -40 C, 1.71 V and 51.7 and 52.1% at ff, 85 C, 1.89 V, for an active current of 19.6 uA at tt against 14.5 uA before. The osc bench's duty_pct at every corner is the row that judges it in the whole circuit.
