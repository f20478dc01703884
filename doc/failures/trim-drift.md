# f0 after the two-code trim misses at slow and fast

The trim counts at codes 16 and 48 at 27 C and 1.8 V at each process corner, keeps the code, and f0 is then read at the corner's own temperature and supply. In `signoff run signoff/biquad.toml` on commit d436c5c (2026-12-25) f0_trimmed read 20.49 MHz at tt (code 37), 19.19 MHz at slow (code 52, -40 C, 1.71 V) and 22.09 MHz at fast (code 22, 85 C, 1.89 V), against 19.2 to 20.8 MHz. The plan's budget for f0 after trim holds the count error and one code step only. Four errors add up. Each was measured on the same commit with the ac deck's circuit at a fixed code under the trim run's corner header, with only `.temp` and `vdd` edited, one ngspice run a point (not part of CI):

| Error | tt | slow | fast |
|---|---|---|---|
| count at code 16 against the -90 degree f0, 27 C, 1.8 V | -5.3% (14.14 against 14.93 MHz) | -4.6% (11.25 against 11.79) | -6.4% (18.13 against 19.37) |
| count at code 48 against the -90 degree f0, 27 C, 1.8 V | +0.4% | +0.1% | 0.0% |
| f0 at the chosen code against the fit's prediction, 27 C, 1.8 V | +3.1% (20.49 against 19.88) | -1.6% (19.79 against 20.12) | +6.7% (21.23 against 19.89) |
| temperature, 27 C to the corner's, 1.8 V | none | -0.65% | +2.2% |
| supply, 1.8 V to the corner's, 27 C | none | -3.3% | +1.5% |

The code-16 count is low because the oscillation at low codes is large against the stages' linear range (see the note "Same-density test pair does not limit the amplitude"). With the -90 degree f0 in place of the counts, the same fit picks codes 37, 52 and 19, so even an exact count leaves fast about 6% high from the fit law and the drift; the fit law itself is 2% off at tt, since the DAC's measured steps run from 2.24 to 2.53% against the 2.5% of its table.

Where the supply drift at slow comes from (27 C, code 52): feeding the core alone from a fixed 1.8 V at a 1.71 V chip leaves -0.5% (bias and DAC); feeding only stage a, or only stage b, from 1.8 V takes away 1.3% each; the test pair and the input gates' drive take away 0.0 and 0.1%. Inside a stage, at a fixed bias current, the pcas and ncas generators move the mirror outputs' VSD by 14 to 31 mV for the 90 mV of supply, against diodes whose VSD does not move. With the L = 0.35 um PMOS mirrors (VA about 1.6 V) this takes the mirrored currents down by 0.7% on the up side and 1.7% on the down side, and the up cascode is left with 64 mV over its VDSAT at 1.71 V. That accounts for about half of each stage's share; the rest was not found.

## Attempts

1. Bias with cascodes (Mc1, Mc2) so that the reference current moves less with the supply: its sensitivity fell from 21.7 to 5.9 %/V, and the bias and DAC now make -0.5% of the -3.3% at slow. Kept.
2. Test-pair tail laws, densities and degeneration, to keep the oscillation small at low codes and when cold (listed in the note on the test pair's density): none kept the count within 2% at both 16 and 48 at every corner. Rtail L 1.25 with the tail at W 44.7 um was kept; it gave f0_trimmed 20.2, 18.94 and 21.50 MHz (tt, slow, fast).
3. Tail 7% stronger (W 47.8 um) so that every mismatch sample at tt oscillates: the larger oscillation lowers the code-16 count further and f0_trimmed reads 20.49, 19.19 and 22.09 MHz. Kept, since a part that does not start cannot be trimmed.
4. Probes on the stage, not kept: the PMOS mirrors at L 0.7 um (W doubled) take the supply step at slow from -3.26% to -2.74% but move f0 at the nominal code (tt) by +10%; a wider top device in the pcas generator (Mbp, W 0.42 to 0.84 um), meant to give the up cascode more room, takes f0 at the nominal code (tt) down by 17%; the operating point of that run was not probed.

Still open, in signoff/pending: f0_trimmed at slow and fast. Closing it needs a stage whose mirror outputs keep their VSD against the supply (or a current-mode output that does not need 0.9 V of headroom below the diodes), and an oscillation amplitude that follows the stage's linear range over code.
