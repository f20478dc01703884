# Stage delay is set by the cascodes, not by the mirror pole

The pole of the PMOS diode node in ota_stage is 1.63 GHz at tt and 1.45 GHz at fast, near the planned 1.5 GHz. The phase of the stage's output current at 20 MHz corresponds to a single pole at only 0.64 GHz (tt) and 0.57 GHz (fast), because the output current also passes the NMOS mirror on one side and the source nodes of the L = 0.5 um PMOS cascodes on both. The cascodes stay at L = 0.5 um since they carry the stage gain of 120 at fast.

No change was needed to meet the filter figures. The normal-mode f0 is trimmed through the bias diode, and the test-mode gap is matched by the test pair's load (see the note "Counted frequency off the -90 degree point by the test pair's load"), which absorbs the effective stage delay at every corner.
