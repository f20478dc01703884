# Test-mode gap

Made by `make gap` on commit 320e958 (2026-12-25): `signoff sim signoff/corners.toml gap --corner tt,slow,fast --at code=20,36,52 --samples 0 --out build/gap`, the whole circuit with the extracted core and the other blocks as schematics, outside CI. Each run raises test_en at 0.5 us with vin at 0 V behind 1 kOhm, as the tester does, and runs 6 us without the counter. The small-swing frequency is the mean period of the first cycles of the growing oscillation (swings of 1 to 20 mVpp, before 3 us), the settled frequency and swing are taken from 3 to 6 us, where the counter's gate would be open, and both are compared with the -90 degree point of v2 against the vin pin at the same code (f0 against the 1 kOhm source beside it).

| Corner | Code | f0 at the pin (MHz) | f0 at the source (MHz) | Small-swing (MHz) | Small-swing against f0 (%) | Settled (MHz) | Settled against f0 (%) | Settled against small-swing (%) | Swing at v2 (mVpp) |
|---|---|---|---|---|---|---|---|---|---|
| fast | 20 | 19.62 | 19.1 | none | none | 12.32 | -37.21 | none | 437.4 |
| fast | 36 | 24.54 | 23.75 | none | none | 20.49 | -16.49 | none | 344.2 |
| fast | 52 | 29.67 | 28.53 | none | none | 28.12 | -5.203 | none | 314.1 |
| slow | 20 | 12.2 | 12 | none | none | 10.84 | -11.14 | none | 160 |
| slow | 36 | 16.02 | 15.68 | none | none | 15.33 | -4.3 | none | 115.7 |
| slow | 52 | 20.48 | 19.93 | none | none | 20.08 | -1.953 | none | 93.57 |
| tt | 20 | 15.62 | 15.27 | none | none | 12.29 | -21.27 | none | 264.4 |
| tt | 36 | 19.96 | 19.41 | none | none | 18.13 | -9.201 | none | 213.8 |
| tt | 52 | 24.78 | 23.95 | none | none | 24 | -3.157 | none | 194.7 |

A small-swing figure reads none where the oscillation passed no cycle of 1 to 20 mVpp on its way up, because the kick starts it above that.
