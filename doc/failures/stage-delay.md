# Stage output delay still below 1.5 GHz

The effective pole of a stage's output current (fp_effective in the ota_stage block bench, the phase of the output current at 20 MHz) has to reach 1.5 GHz at every corner. The folded cascode has fewer nodes in the signal path than the first cut's two mirrors in series, but its fold nodes (x, y) carry the loads' drains, the input cascodes' drains and the fold cascodes' sources, and the fold cascodes are PMOS devices with little fT. Figures at 12.16 uA of bias current from the ota_stage block bench (stage as in commit 4411548, the bench's diode at the core's 23.3 um) (the process corner by the .lib line, the temperature by .temp, one run each):

| Corner | fp_effective |
|---|---|
| tt, 27 C | 0.57 GHz |
| tt, -40 C | 0.76 GHz |
| tt, 85 C | 0.47 GHz |
| ss, 27 C | 0.60 GHz |
| ff, 27 C | 0.54 GHz |

The first cut gave 0.55 GHz at tt. The target stays missed.

## Attempts

1. Fold cascodes of pfet_01v8 at L 0.15 um (before 022f596): fp_effective 1.6 GHz at tt, but the standard-VT device needs about 1 V of VSG, which left pcas at 0.13 V at 1.71 V and tt, and nothing at slow.
2. Fold cascodes of pfet_01v8_lvt at L 0.35 um, the shortest that the kit allows for that device: 0.8 GHz at tt, and DIBL in the cascodes moved the loads' VSD with the supply, so the stage's Gm moved 0.9% over 1.71 to 1.89 V.
3. L 0.5 um with W 32 um (kept): 0.57 GHz at tt, and the supply term of the stage fell to 0.2 to 0.4%. The supply target came first.

The test pair's signal now passes through a copy of stage b's y-side cascode (Msourcec), so its delay follows the stage's. The count is set against the -90 degree point by Cpad (see the note on the test-to-normal gap).
