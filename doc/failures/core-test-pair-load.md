# Counted frequency off the -90 degree point by the test pair's load

With the test pair's vcm-side drain on v2 and no mirror in its path, the second reading of the plan expected the test-mode oscillation to run 0.71·f0/fp above the normal-mode -90 degree point. The first core instead ran 2.9% below it (tt, nominal code, small-signal growth run), because the quarter-density pair (W 60 um on v2) loads v2 with its channel, source-node delay and gate charge only in test mode.

A 117 fF MIM (Cpad) was then hung on v2 through an NMOS switch that is on outside test mode, to give v2 the same load in both modes. Measured against the source before the 1 kOhm (the definition the benches use), that overshot: the count ran 3.4% above f0 at tt, 2.8% at slow and 3.3% at fast, because the input network's lag (1.2%) and the stage delay both lower the normal-mode -90 degree point. Without Cpad the count ran 1.1 to 1.7% below.

Fix: Cpad shrank to 5.3 um by 5.3 um. In the core gap runs (benches/blocks/core_gap_*.sp: 1 kOhm source, ibias 12.16 uA, 30 fF follower load) the count is +0.29% from f0 at tt, -0.37% at slow and +0.17% at fast. The whole circuit's figure is the osc bench's freq_error_pct.

Those core runs were made before the block benches took the sign-off's model behaviour (see the note "Block benches ran without the sign-off's HSPICE-compatible behaviour"). With it, the same core at 13.93 uA gave +1.92% and only 58 mVpp, and a mismatch sample of the whole circuit at tt then swung too little for the squarer. Raising the pair's tail by 15% (Mtail W 51 to 58.8 um, Mref with it) gave +0.25% and 160 mVpp in the core run at tt, and osc_frequency of -0.14% at tt and +0.71% at fast in the whole circuit. The tail sweep at tt shows how steep this is: +1.92% at W 51, +0.97% at 56.1, -0.53% at 61.2 and -2.75% at 66.3 um.
