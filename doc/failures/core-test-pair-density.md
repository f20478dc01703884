# Same-density test pair does not limit the amplitude

The plan gives the test pair the current density of stage b's main pair, so that its negative conductance tracks Gm, and counts on the plain pair compressing before the linearised stage. In simulation at tt, nominal code, it did not. With the oscillation at amplitude A on v2, stage b sees about 1.22·A between v1 and v2 while the test pair sees A. Describing functions from DC sweeps of both blocks gave the ratio gn(A)/Gm2(1.22·A) as 1.015 at small signal, 0.994 at 0.1 V and 1.095 at 0.3 V, so once the growth passed about 0.15 V the ratio rose and the loop ran into a 3 to 5 MHz relaxation of 1.4 Vpp (v1 between the rails). Routing the pair's current through PMOS and NMOS mirrors made it worse, because a mirrored pair whose full swing is close to stage b's maximum output current also latched v2 at 0.22 V.

Fix, as a first cut: the test pair runs at a quarter of the main pair's current density (W four times the scaled copy, tail 18 of stage b's 24 units), and its vcm-side drain feeds v2 directly. It now compresses first (the ratio falls from 1.12 to 0.98 at 0.08 V), and the oscillation settles at 180 to 240 mVpp at all three corners at the nominal code.

Still open: a pair at lower density scales as about I^0.78 against the stage's I^0.57, so the small-signal ratio is 1.00 at 5.0 uA and 1.38 at 23.7 uA (tt). Code 0 does not start and code 63 runs away. Both need a test pair whose compression is sharper than stage b's by a fixed factor at every current, which the same density alone cannot give.
