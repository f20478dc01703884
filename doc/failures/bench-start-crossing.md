# Oscillator start time taken from the slew of v2

The osc bench first took the start time as the first rising crossing of v2 through its settled mean plus 45% of its settled swing. With vin at 0 V, v2 sits far below vcm in normal mode, and when test_en rises it slews up to vcm with an overshoot. That slew crossed the level at once, so the figure said nothing about the growth of the oscillation, and a run whose oscillation grew slowly after the slew would still have passed.

Fix: meas.start splits v2 into cycles between rising crossings of its settled mean and takes the first cycle from which every later cycle swings at least 90% of the settled swing. It fails when fewer than ten cycles fall in the settled window. Its tests include a slew with overshoot ahead of a slow growth, and a late dip in the envelope. At tt the nominal figure moved from 0.33 us to 0.12 us, because the slew itself starts the oscillation at nearly full swing.
