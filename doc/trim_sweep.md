# Trim on the model

The production tester trims f0 with two counts, at the nominal code 36 and at 20 or 52 on the side of the target that the first count shows, then fits f0² = A + B·I(code) through them in the DAC's current table I(code) = (42/41)^code and takes the code whose predicted f0 is nearest the target. This page runs that procedure on the model bench's 64-code sweep for targets from 16 to 24 MHz, so the fit law and the code step can be seen apart from the count's own errors.

The model has no test mode that counts, so a count is stood in for by the model's f0 (the -90 degree point of v2) at that code, as the number of clk_out edges that a 6.4 us gate would hold: two a period, rounded down. The count's own gap to the -90 degree point and its edge uncertainty are not in these figures. The error is the model's f0 at the chosen code against the target.

Made by `make trim-sweep` on commit d36bc11 (2026-12-25), which ran `signoff sim signoff/biquad.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/trim_sweep` and read each corner's model_sweep.csv. Each corner is the sign-off's own (tt 1.8 V and 27 C, slow 1.71 V and -40 C, fast 1.89 V and 85 C), not the tester's 27 C and 1.8 V, and the model's parameters come from the extracted core with the other blocks as schematics.

## tt

The model's f0 runs from 10.87 MHz at code 0 to 27.08 MHz at code 63, with 19.39 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 248, 195 at 20 | 23 | 15.966 | 15.979 | -0.13 | 23 (15.979) |
| 16.5 | 248, 195 at 20 | 25 | 16.465 | 16.479 | -0.13 | 25 (16.479) |
| 17.0 | 248, 195 at 20 | 27 | 16.972 | 16.971 | -0.17 | 27 (16.971) |
| 17.5 | 248, 195 at 20 | 29 | 17.489 | 17.483 | -0.10 | 29 (17.483) |
| 18.0 | 248, 195 at 20 | 31 | 18.015 | 18.005 | +0.03 | 31 (18.005) |
| 18.5 | 248, 195 at 20 | 33 | 18.551 | 18.545 | +0.25 | 33 (18.545) |
| 19.0 | 248, 195 at 20 | 35 | 19.098 | 19.099 | +0.52 | 35 (19.099) |
| 19.5 | 248, 305 at 52 | 36 | 19.375 | 19.386 | -0.59 | 36 (19.386) |
| 20.0 | 248, 305 at 52 | 38 | 19.889 | 19.909 | -0.45 | 38 (19.909) |
| 20.5 | 248, 305 at 52 | 40 | 20.415 | 20.452 | -0.23 | 40 (20.452) |
| 21.0 | 248, 305 at 52 | 42 | 20.953 | 21.004 | +0.02 | 42 (21.004) |
| 21.5 | 248, 305 at 52 | 44 | 21.502 | 21.575 | +0.35 | 44 (21.575) |
| 22.0 | 248, 305 at 52 | 46 | 22.064 | 22.157 | +0.71 | 45 (21.865) |
| 22.5 | 248, 305 at 52 | 48 | 22.639 | 22.758 | +1.15 | 47 (22.455) |
| 23.0 | 248, 305 at 52 | 49 | 22.931 | 23.024 | +0.10 | 49 (23.024) |
| 23.5 | 248, 305 at 52 | 51 | 23.526 | 23.563 | +0.27 | 51 (23.563) |
| 24.0 | 248, 305 at 52 | 53 | 24.134 | 24.120 | +0.50 | 53 (24.120) |

The largest error at tt is +1.15%. The specification's limit after trim is 4%, for 20 MHz only.

## slow

The model's f0 runs from 8.30 MHz at code 0 to 23.08 MHz at code 63, with 15.66 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 200, 254 at 52 | 38 | 16.120 | 16.147 | +0.92 | 37 (15.904) |
| 16.5 | 200, 254 at 52 | 40 | 16.623 | 16.651 | +0.91 | 39 (16.395) |
| 17.0 | 200, 254 at 52 | 41 | 16.878 | 16.906 | -0.55 | 41 (16.906) |
| 17.5 | 200, 254 at 52 | 43 | 17.395 | 17.428 | -0.41 | 43 (17.428) |
| 18.0 | 200, 254 at 52 | 45 | 17.921 | 17.970 | -0.17 | 45 (17.970) |
| 18.5 | 200, 254 at 52 | 47 | 18.458 | 18.523 | +0.13 | 47 (18.523) |
| 19.0 | 200, 254 at 52 | 49 | 19.004 | 19.069 | +0.36 | 49 (19.069) |
| 19.5 | 200, 254 at 52 | 51 | 19.561 | 19.595 | +0.49 | 51 (19.595) |
| 20.0 | 200, 254 at 52 | 53 | 20.129 | 20.141 | +0.70 | 52 (19.868) |
| 20.5 | 200, 254 at 52 | 54 | 20.417 | 20.415 | -0.41 | 54 (20.415) |
| 21.0 | 200, 254 at 52 | 56 | 21.002 | 20.983 | -0.08 | 56 (20.983) |
| 21.5 | 200, 254 at 52 | 58 | 21.599 | 21.560 | +0.28 | 58 (21.560) |
| 22.0 | 200, 254 at 52 | 59 | 21.902 | 21.856 | -0.66 | 59 (21.856) |
| 22.5 | 200, 254 at 52 | 61 | 22.518 | 22.462 | -0.17 | 61 (22.462) |
| 23.0 | 200, 254 at 52 | 63 | 23.146 | 23.079 | +0.34 | 63 (23.079) |
| 23.5 | 200, 254 at 52 | 63 | 23.146 | 23.079 | -1.79 | 63 (23.079) |
| 24.0 | 200, 254 at 52 | 63 | 23.146 | 23.079 | -3.84 | 63 (23.079) |

The largest error at slow is -3.84%. The specification's limit after trim is 4%, for 20 MHz only.

## fast

The model's f0 runs from 13.90 MHz at code 0 to 31.49 MHz at code 63, with 23.69 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 303, 243 at 20 | 8 | 15.927 | 15.856 | -0.90 | 9 (16.105) |
| 16.5 | 303, 243 at 20 | 10 | 16.413 | 16.354 | -0.89 | 11 (16.610) |
| 17.0 | 303, 243 at 20 | 12 | 16.908 | 16.875 | -0.73 | 12 (16.875) |
| 17.5 | 303, 243 at 20 | 14 | 17.412 | 17.404 | -0.55 | 14 (17.404) |
| 18.0 | 303, 243 at 20 | 16 | 17.926 | 17.960 | -0.22 | 16 (17.960) |
| 18.5 | 303, 243 at 20 | 18 | 18.450 | 18.488 | -0.06 | 18 (18.488) |
| 19.0 | 303, 243 at 20 | 20 | 18.984 | 19.041 | +0.22 | 20 (19.041) |
| 19.5 | 303, 243 at 20 | 22 | 19.529 | 19.601 | +0.52 | 22 (19.601) |
| 20.0 | 303, 243 at 20 | 24 | 20.085 | 20.185 | +0.92 | 23 (19.890) |
| 20.5 | 303, 243 at 20 | 25 | 20.367 | 20.457 | -0.21 | 25 (20.457) |
| 21.0 | 303, 243 at 20 | 27 | 20.940 | 21.007 | +0.03 | 27 (21.007) |
| 21.5 | 303, 243 at 20 | 29 | 21.525 | 21.581 | +0.38 | 29 (21.581) |
| 22.0 | 303, 243 at 20 | 31 | 22.123 | 22.161 | +0.73 | 30 (21.867) |
| 22.5 | 303, 243 at 20 | 32 | 22.426 | 22.460 | -0.18 | 32 (22.460) |
| 23.0 | 303, 243 at 20 | 34 | 23.042 | 23.064 | +0.28 | 34 (23.064) |
| 23.5 | 303, 243 at 20 | 35 | 23.355 | 23.374 | -0.54 | 35 (23.374) |
| 24.0 | 303, 362 at 52 | 37 | 23.933 | 23.975 | -0.11 | 37 (23.975) |

The largest error at fast is +0.92%. The specification's limit after trim is 4%, for 20 MHz only.
