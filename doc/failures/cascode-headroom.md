# Cascodes and their gate generators in triode at the corners

An operating-point run of the second cut at codes 0 and 63 with the input common mode at 0.85 V found cascodes and cascode-gate generators below saturation: in ota_stage Mbnc at -180 mV and Mgs at -116 mV of VDS - VDSAT at slow (ss, 1.71 V, -40 C), and Mbnc at -466 mV, Mpdc at -303 mV and Mndc at -29 mV at fast (ff, 1.89 V, 85 C); in the dac Mcasd2 at -44 to -48 mV and in the bias Mc1 at -38 mV at fast. The ncas generator was a triode pair hung from pcas, so its drop followed the PMOS threshold, and the pb generator had a cascode inside the diode's own loop.

The headroom bench (benches/headroom.sp) now runs an operating point first and prints every cascode's and generator's margin, and the least of each block, at each corner and code. All figures below are from `signoff sim signoff/corners.toml headroom --corner slow,fast --at code=0,63 --at vcm_in=0.85,0.95 --samples 0 --schematic` on the circuits of commit 8b7dd46 with only ota_stage, dac and bias changed.

1. The pcas generator's triode device Mbp at W 1.9 um, the followers' current at a quarter, followers at W 16. Every device kept 111 mV at 0.85 V, but the operating point fell back to a transient one at fast, codes 0, 16 and 48, where hd3 read -44 dBc at code 0 because the follower's sink had not settled, and it did not converge at tt, codes 48 and 56.
2. The same with the followers back at W 2. It converged everywhere and only Mgs at 0.95 V stayed short (27 mV), but the stage's Gm fell 2.4% (345.0 to 336.8 uS at 12.16 uA, tt) and its gain to 248, because Mbp at W 1.9 pushes the loads towards triode.
3. Mbp at W 1.3, Mbpc at W 12.8 (half Mfoldx's density), the followers' current at half; ncas from a saturated PMOS source (Mbn, gate pg) into a standard-VT diode Mncas (W 0.42, L 1.5), which tracks VGS(Mdownc) + VDS(Mdown) from slow to fast; Mpd a plain diode without Mpdc; in the dac a cascode unit for each bit and a wider Mncas; in the bias a standard-VT Mnb and wider cascodes.

Result of the third: the least margin of each block at 0.85 V goes from 52, -180, -140 and -466 mV to 160, 34, 216 and 115 mV in ota_stage (slow code 0, slow code 63, fast code 0, fast code 63), from 154, 113, -48 and -44 mV to 241, 197, 119 and 124 mV in the dac, and from 287 and -38 mV to 342 and 111 mV in the bias (slow, fast). Mbnc and Mpdc are gone. One device misses: Mgs keeps 34 mV at slow, code 63 (160 mV at code 0), and at 0.95 V it reaches -35 mV there while Mfoldy keeps 25 mV at fast, code 63. Neither could be moved further without taking the stage's Gm more than 0.5% off. The stage's Gm is 0.54% lower (343.2 against 345.0 uS at 12.16 uA, tt), its gain 304 against 320 and its effective output pole 539 against 575 MHz (ota_stage block bench). f0 at code 36 over the supply at fast (schematic core) moves -1.43% and +0.61% from 1.8 V to 1.71 and 1.89 V against -1.69% and +0.67% before, so most of the supply term is elsewhere. HD3, noise, overshoot, power, start-up and the DAC's steps moved by less than their margins (schematic runs of each bench at tt, slow and fast).
