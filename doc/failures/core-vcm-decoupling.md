# Test-mode frequency 15% low with vcm undecoupled

At tt and the nominal code the first core oscillated at 16.8 MHz against a normal-mode f0 of 19.7 MHz. In test mode the input of stage a is vcm through its transmission gate, and vcm comes from the bias block's divider through about 100 kOhm. Nothing held that node at 20 MHz, so the gate and source capacitance of stage a's pair (whose source follows v2) and of the test pair's vcm-side gate dragged vi along with v2, which cut the effective gm of stage a and turned part of it into a phase shift.

Fix: four 0.5 pF MIM units (Cvcm_0 to Cvcm_3, 1.8 pF) decouple vcm inside the core. The test-mode frequency came back to within 0.2% of f0 at tt. The divider and the 1.8 pF give a 180 ns time constant, and no DC is drawn from vcm.
