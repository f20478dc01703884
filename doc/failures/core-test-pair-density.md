# Same-density test pair does not limit the amplitude

The plan gives the test pair the current density of stage b's main pair, so that its negative conductance tracks Gm, and counts on the plain pair compressing before the linearised stage. In simulation at tt, nominal code, it did not. With the oscillation at amplitude A on v2, stage b sees about 1.22·A between v1 and v2 while the test pair sees A. Describing functions from DC sweeps of both blocks gave the ratio gn(A)/Gm2(1.22·A) as 1.015 at small signal, 0.994 at 0.1 V and 1.095 at 0.3 V, so once the growth passed about 0.15 V the ratio rose and the loop ran into a 3 to 5 MHz relaxation of 1.4 Vpp (v1 between the rails). Routing the pair's current through PMOS and NMOS mirrors made it worse, because a mirrored pair whose full swing is close to stage b's maximum output current also latched v2 at 0.22 V.

Fix, as a first cut: the test pair runs at a quarter of the main pair's current density (W four times the scaled copy, tail 18 of stage b's 24 units), and its vcm-side drain feeds v2 directly. It now compresses first (the ratio falls from 1.12 to 0.98 at 0.08 V), and the oscillation settles at 180 to 240 mVpp at all three corners at the nominal code.

Still open: a pair at lower density scales as about I^0.78 against the stage's I^0.57, so the small-signal ratio is 1.00 at 5.0 uA and 1.38 at 23.7 uA (tt). Code 0 does not start and code 63 runs away. Both need a test pair whose compression is sharper than stage b's by a fixed factor at every current, which the same density alone cannot give.

## Attempts at tracking over corners

All figures below come from core gap runs with vin at 0 V during the count (the -90 degree point still taken with the source at mid-supply, since the normal-mode AC has no -90 degree point with vin at 0 V). At small amplitude the count sits 1 to 3% above f0, more at high codes; larger amplitude lowers it, and much faster at low bias current and when cold (the drop per 100 mVpp squared is about 1.8% at tt code 16, 0.6% at code 36, 0.3% at code 48 and 2.2% at slow code 36). So the amplitude has to grow with the code and stay small at slow.

- Weaker tail with the old Rtail (W 58.8 scaled by 0.8 to 1.0): at any strength that starts code 16 at tt, slow code 36 runs at 145 to 290 mVpp and 4 to 21% low, and slow code 16 relaxes at 0.7 to 1.3 Vpp.
- No Rtail (tail W 24 to 30): the amplitude grows with the code as wanted, but slow takes far more than tt (tail W 30: tt code 36 at 172 mVpp, slow code 36 at 180 mVpp and -6.7%), and fast code 16 does not start.
- More Rtail (L 4 and 6, tail widened to keep tt code 36 at 100 to 120 mVpp): the amplitude falls with the code (tt code 16 -5 to -7%, fast code 48 barely starts) and slow code 36 runs 16 to 19% low.
- Denser pair (W 30 and 20, half and about a third of the main pair's density, tail scaled to start): slow relaxes at 1.0 to 1.4 Vpp for every strength that starts tt code 36, and tt code 16 relaxes or runs 16 to 22% low.
- Sparser pair (W 120 and 240): slow still takes about twice the amplitude of tt, and the extra channel load on v2 lowers the count by 1 to 6%.
- Split pair with a degeneration resistor between two half tails (1 and 2 kOhm, tail W 40 to 65): no oscillation at tt or fast; ss at 27 C relaxed.

Kept: Rtail L 1.25 with the tail at W 44.7 (Mref W 19.4, Rref L 2.885) and Cpad at 4 um by 4 um. All cases at 27 C and fast pass, with tt code 36 at +0.30% and 131 mVpp, and at tail -8% and +8% at +1.27% (47 mVpp) and -1.30% (184 mVpp). Slow still fails: code 36 at -4.9% and code 48 at -2.3% (150 mVpp), and code 16 does not settle (330 to 530 mVpp). Fast code 63 runs 4.6% low at 328 mVpp, and slow code 0 relaxes at 1.1 Vpp. Cold needs roughly 15% less tail than this law gives, but every tail law tried that takes current away at cold also flattens the amplitude over codes.

In the whole circuit that tail left one of the five mismatch samples at tt decaying to a steady v2 (osc_start_mismatch failed with no oscillation), while osc_frequency read +0.42% at tt and fast and -3.14% at slow (`signoff run signoff/biquad.toml`, 2026-12-24). The tail went up by 7% (W 47.8 um, Mref W 20.8 um): all five samples at tt now oscillate at 112 to 249 mVpp, and osc_frequency reads -1.13% at tt and -6.78% at slow (`signoff sim signoff/biquad.toml osc --corner tt` and `--corner slow`). A part that does not oscillate cannot be trimmed, so the margin was put first and osc_frequency at slow stays open.
