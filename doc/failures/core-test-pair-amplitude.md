# Amplitude control of the test pair

Nothing holds the test-mode amplitude today but compression, so the oscillation grows until the stages compress, and the count falls far below the -90 degree point at low codes and at the fast corner (see the note "Count against the -90 degree point on the extracted core"). We tried to hold the amplitude instead, with a loop that rectifies v2, integrates the error against a reference of a few tens of mV and takes current away from the pair. An ideal loop holds it, but a fixed amplitude does not bring the count within +-2% at every code and corner, because the count at small amplitude still rises with the code. Nothing in the design was changed.

## How it was measured

Every run used the extracted core of commit 1e02104 (build/core_extracted.spice from `make layout`), with the loop's devices appended to its netlist by hand, so the loop itself carries no wiring capacitance. The deck is the core gap set-up: a 1 kOhm source, 30 fF on v2 for the follower, vin at 0 V in test mode, test_en at 0.2 us and 7 us of transient at 0.2 ns. The DAC current was 9.41, 13.97 and 20.74 uA for codes 20, 36 and 52 at tt, scaled by the osc bench's reference current at slow (0.67) and fast (1.43). The count is replaced by the mean period of 40 cycles of v2 from 3 to 7 us, and the amplitude is taken from 5.5 to 7 us. On the unchanged core this set-up gives -8.2% at 224 mVpp at tt, code 36, where the osc bench reads -7.7% at 223 mVpp.

## Loop with an ideal detector

To see what a working loop would give, the detector was behavioural. It compares the rectified v2 (against its own 200 ns mean) with 0.637 times the wanted peak, integrates the error and drives the gate of a PMOS (W 50, L 1) that feeds current into the pair's common source. A second PMOS of one eighth the size feeds pb, so Msource loses as much current as Mb and the DC into v2 stays balanced. The loop starts 0.8 us after test_en (see the transistor loops below for why). It needs to take only 7 to 13% of the tail at 70 mVpp (slow 7 to 9%, tt 10 to 11%, fast 13%), so the pair has little excess anywhere, and at tt its excess is nearly the same at every code.

Count error at a held amplitude (settled swing in brackets where the pair could not reach the target):

| Case | 50 mVpp | 100 mVpp | 150 mVpp | 200 mVpp |
|---|---|---|---|---|
| tt, code 20 | -0.05% | -2.44% | -6.61% | -12.73% |
| tt, code 36 | +1.80% | -0.31% | -4.09% | -7.68% (216) |
| tt, code 52 | +3.48% | +2.11% (114) | +0.41% (175) | -0.05% (195) |
| slow, code 20 | +0.19% | -3.44% | -9.37% | -17.47% |
| slow, code 36 | -1.25% (56) | -6.48% (131) | -8.74% (178) | -8.77% (179) |
| slow, code 52 | -1.22% (79) | -2.44% (148) | -2.47% (151) | -2.47% (151) |
| fast, code 20 | +0.99% | -0.57% | -3.33% | -7.43% |
| fast, code 36 | +3.60% | +2.61% | +0.82% | -1.80% |
| fast, code 52 | +6.56% | +6.12% | +5.28% | +4.14% |

At slow the ideal loop settles slowly, so the slow figures below 100 mVpp include some decay during the count and read low. With a PMOS-steal loop the figures at 70 mVpp were -0.04, +1.80 and +3.66% at tt, -0.24, -0.80 and -1.23% at slow and +0.87, +3.64 and +6.94% at fast. Scaling the gates of Mtail, Mref and Msink instead of stealing current gave the same trend (+0.61, +3.05 and +4.96% at tt), and fast code 20 then stopped oscillating once the loop took hold.

## Why a fixed amplitude is not enough

At 50 mVpp the count runs 3.5% higher at code 52 than at code 20 at tt, 5.6% higher at fast, and at code 52 it spreads over 7% from slow to fast. A fixed Cpad can only move all cases together, so no amplitude and no Cpad put all nine inside +-2%.

We split the code slope at 50 mVpp by removing one cause at a time. The normal-mode reference was also taken with a 1 Ohm source, and the pair was replaced by an ideal negative conductance (a tanh-limited behavioural conductance under the same loop, with the pair's tail, Mref and Msink off):

| Set-up | tt, code 20 | tt, code 52 | fast, code 52 | slow, code 52 |
|---|---|---|---|---|
| test pair, 1 kOhm source | +0.33% | +3.91% | +7.01% | -0.14% |
| test pair, 1 Ohm source | -1.41% | +0.62% | +3.31% | -1.85% |
| ideal conductance, 1 kOhm source | +13.29% | +15.33% | +18.27% | +12.26% |
| ideal conductance, 1 Ohm source | +11.37% | +11.86% | +14.40% | +8.60% |

The ideal conductance has none of the pair's load on v2, so its offset is Cpad's. Of the 3.6% slope at tt, about half comes from the lag of the 1 kOhm source in the normal-mode reference and about half from the pair's own phase, since either change alone leaves 2.0% and both leave 0.5%. The spread from slow to fast at code 52 stays between 5 and 7% in all four set-ups, so it is not the pair's doing, and we did not find its cause.

Two other knobs were tried. A capacitor on the fold node (so) lags the pair and lowers high codes more than low ones. At 50 mVpp, 100 fF lowered tt code 52 by 1.2% and code 20 by 0.5%. At 60 mVpp, with 400 and 700 fF, the slope from code 20 to 52 was still 2.6% and 2.1% at tt and 4.5% and 3.8% at fast, while every count fell by 3 to 7%. At 50 mVpp, 200 fF on the pair's common source lowered every case by about 1% alike, and a test-mode 1 kOhm or 100 Ohm from vi to vcm moved the counts by 0.35% or less.

## An amplitude that grows with the code

The amplitude that brings the count to the -90 degree point is about 50, 95 and 195 mVpp at tt and 85, 170 and more than 210 mVpp at fast (codes 20, 36, 52), which follows the DAC current as about I^1.7 at both corners. With the reference set to 50 mVpp times (I / 9.41 uA)^1.7, the ideal loop gave:

| Corner | Code 20 | Code 36 | Code 52 |
|---|---|---|---|
| tt | -0.05% (50 mVpp) | -0.19% (103 mVpp) | -0.04% (195 mVpp) |
| slow | +1.05% (26 mVpp) | -1.22% (56 mVpp) | -2.43% (147 mVpp) |
| fast | -0.25% (92 mVpp) | -0.68% (184 mVpp) | +3.30% (235 mVpp) |

At fast code 52 the pair reached only 235 of the wanted 353 mVpp. The slow corner wants about 55 mVpp at codes 20 and 52 and less at code 36, which no law of the current alone gives.

## Whole circuit at 50 mVpp

The same ideal loop (50 mVpp) was run in the whole circuit with the osc bench's own script and counter. Signoff refuses an extraction that holds behavioural sources, so benches/osc.tcl was started by hand with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, the sign-off's tt and fast corner headers, one thread and the HSPICE-compatible behaviour (f0 at code 36 came out at 19.990 MHz, against 19.979 MHz in the sign-off). The netlist held the core with the loop and the schematic netlists of bias, dac, follower and squarer. These are no sign-off figures.

| Corner | Code 20 | Code 36 | Code 52 |
|---|---|---|---|
| tt | -0.34%, duty 55.0% | +1.61%, duty 55.7% | +3.89%, duty 56.4% |
| fast | fewer than 21 clock edges after 8 us | not run | count 128 at 29.68 MHz (-66%), duty 87.6% |

At tt the counts agree with the core runs within 0.4%, but the squarer's duty cycle is out of its 45 to 55% row at every code, and at fast it misses edges altogether. Its block bench with 40, 60 and 80 mVpp at the follower's output gave a duty cycle of 54.6, 51.1 and 49.8% at 13 MHz and 56.3, 52.2 and 50.9% at 30 MHz (tt). So the squarer sets a floor of well over 50 mVpp on v2, higher at fast, which rules out the small amplitudes that keep the stages linear.

## Transistor loops

1. Detector on Cpad's bottom plate, which floats in test mode and follows v2. An NMOS (W 4, L 1) had its gate there, biased through a 450 um rhp from a matched diode at 1.5 uA, and its drain current against a PMOS source set a node that drove the stealing PMOS. The plate carried only 0.63 of v2's swing (118 of 189 mVpp), and the detector, in moderate inversion (0.49 V gate), drew only 25 to 30% more at 189 mVpp than at rest. Without a cascode its drain at 1.3 V drew 21% more than the diode at rest (DIBL) and killed the oscillation. With a cascode the loop barely acted (189 mVpp and -5.4% at tt, code 36).
2. A PMOS pair on v2 against vcm (W 4 against 32, 1.5 uA tail). Its mean current rose only 1.6 times at 230 mVpp, and a PMOS on v2 turns fully on while v2 slews up from 0 V at test_en.
3. An NMOS pair on v2 against vcm (W 2 against 14, 8 uA tail) pulling the integrating node down, against a PMOS source mirrored from its own NMOS. A source taken from pb latched the loop, because the steal into pb starved that source too. The loop held tt code 36 at 89 mVpp and +0.44%, but the start transient (v2 slewing from 0 V to vcm plus the kick, 0.5 to 0.8 Vpp in the first 0.5 us) wound the node up to full steal. The oscillation died and grew back 3.5 us after test_en, later than osc_start's 2 us and the count's gate at 2.5 us. A slightly smaller source (below the detector's rest current) stopped it for good.

A transistor loop therefore needs a detector with gain ahead of the rectifier (the rest current must sit well clear of the source under mismatch), a steal that cannot exceed what the weakest case tolerates, and a start that does not wind up on the slew of v2.

## Result

The row stays open. Amplitude control removes the compression that makes today's counts 26 to 47% low at code 20, but the small-signal count still rises with the code and spreads with the corner. A held amplitude therefore misses +-2% (fast code 52 at +6.6%, and the spread of the nine cases at 50 mVpp is 7.8%), and an amplitude small enough to keep the stages linear is too small for the squarer. A reference growing as I^1.7 fits tt and fast up to code 36, but not slow or fast code 52. We think the next step is to remove the code slope itself, which is half in the reference's 1 kOhm lag and half in the pair's phase.
