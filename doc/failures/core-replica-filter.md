# Replica filter at 2 MHz, and where HD2 comes from

The core's bias diode Mdiode has a replica device Mrep above it, whose gate follows the input common mode so that the diode sits at the VDS of the stage tails. Its gate was fed from vi through Rrep and Crep, commented as a 350 kHz filter. The kit's res_high_po gives Rrep about 98 kOhm and Crep is about 0.8 pF, so the pole was near 2 MHz, and at the hd3 bench's 5 MHz tone the reference followed part of the signal with a phase lag.

We ran the hd3 bench at slow with three versions of the filter (`signoff sim signoff/biquad.toml hd3 --corner slow --schematic` on the circuits of commit 8b7dd46 with only Rrep and Crep changed, schematic core, and the deck also writing v(vin), v1 and v2 so that HD2 could be read along the chain with `python3 -m meas.hd3`):

| Replica gate | HD2 at vin | HD2 at v1 | HD2 at v2 | HD2 at vout | HD3 at vout |
|---|---|---|---|---|---|
| Rrep and Crep as drawn, pole near 2 MHz | -68.4 dBc | -53.3 dBc | -48.8 dBc | -49.3 dBc | -72.4 dBc |
| Rrep 290 um, Crep doubled, pole near 350 kHz | | | | -49.4 dBc | -73.2 dBc |
| no filter, gate on vi | -68.3 dBc | -58.8 dBc | -55.0 dBc | -57.1 dBc | -70.3 dBc |

Moving the pole to 350 kHz changed nothing, while a replica that follows the signal removed 6 to 8 dB of HD2 along the chain (at tt HD2 at vout went from -55.8 to -69.2 dBc and HD3 from -84.1 to -107 dBc). With the gate on vi, the diode's VDS follows the stage a tail's VDS through each cycle instead of holding its mean. The HD2 left at slow (-55 dBc at v2) is the stages' own, since the pin carries only -68 dBc and the follower takes v2's -55 dBc to -57 dBc at vout.

Fix: Rrep and Crep were removed and Mrep's gate is on vi. In test mode vi is vcm, so the count does not see the change, and at test_en the stages' bias now follows vi at once instead of through the filter.

The step response pays for it. With the replica's gate on vi, the stages' bias moves with the input step, and the overshoot at fast rose from 9.28% (filter at 2 MHz) to 10.26%, over the 10% of the stability row (CI run on commit 59f391e, then `signoff sim signoff/biquad.toml step --corner fast` with the filter put back). A filter at 350 kHz gave 9.998%. The filter stays out, and C2's share of the capacitance was lowered instead: C1 and C2 are now 18 and 6 units of one 9.42 um MIM unit, which lowers Q by about 4% against the delays that raise it, and the overshoot at fast is 8.68% (6.94% at tt, 5.71% at slow) with f0 at code 36 at tt 19.965 MHz at the pin (`signoff sim signoff/biquad.toml step ac --corner fast,tt,slow` on the extracted core of this change).

On the extracted core the gain in HD2 is smaller. With the C1 and C2 units of one size and the filter removed, the hd3 bench gives HD2 of -56.0, -47.1 and -57.7 dBc at tt, slow and fast (HD3 -84.4, -66.5 and -74.4 dBc), against -52.9, -46.0 and -56.4 dBc before (the clean-clone CI run on commit 59f391e against the one on commit 8b7dd46). The drawn core's own HD2 at slow, about -47 dBc, was not separated further.
