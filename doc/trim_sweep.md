# Trim on the model

The production tester trims f0 with two counts, at the nominal code 36 and at 20 or 52 on the side of the target that the first count shows, then fits f0² = A + B·I(code) through them in the DAC's current table I(code) = (42/41)^code and takes the code whose predicted f0 is nearest the target. This page runs that procedure on the model bench's 64-code sweep for targets from 16 to 24 MHz, so the fit law and the code step can be seen apart from the count's own errors.

The model has no test mode that counts, so a count is stood in for by the model's f0 (the -90 degree point of v2) at that code, as the number of clk_out edges that a 6.4 us gate would hold: two a period, rounded down. The count's own gap to the -90 degree point and its edge uncertainty are not in these figures. The error is the model's f0 at the chosen code against the target.

Made by `make trim-sweep` on commit 416b2b6 (2026-12-25), which ran `signoff sim signoff/biquad.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/trim_sweep` and read each corner's model_sweep.csv. Each corner is the sign-off's own (tt 1.8 V and 27 C, slow 1.71 V and -40 C, fast 1.89 V and 85 C), not the tester's 27 C and 1.8 V, and the model's parameters come from the extracted core with the other blocks as schematics.

## tt

The model's f0 runs from 11.15 MHz at code 0 to 27.86 MHz at code 63, with 19.96 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 255, 200 at 20 | 21 | 15.876 | 15.913 | -0.54 | 21 (15.913) |
| 16.5 | 255, 200 at 20 | 23 | 16.385 | 16.428 | -0.44 | 23 (16.428) |
| 17.0 | 255, 200 at 20 | 25 | 16.903 | 16.946 | -0.32 | 25 (16.946) |
| 17.5 | 255, 200 at 20 | 27 | 17.430 | 17.455 | -0.25 | 27 (17.455) |
| 18.0 | 255, 200 at 20 | 29 | 17.966 | 17.986 | -0.08 | 29 (17.986) |
| 18.5 | 255, 200 at 20 | 31 | 18.512 | 18.526 | +0.14 | 31 (18.526) |
| 19.0 | 255, 200 at 20 | 33 | 19.068 | 19.086 | +0.45 | 33 (19.086) |
| 19.5 | 255, 200 at 20 | 35 | 19.635 | 19.659 | +0.82 | 34 (19.369) |
| 20.0 | 255, 314 at 52 | 36 | 19.922 | 19.957 | -0.22 | 36 (19.957) |
| 20.5 | 255, 314 at 52 | 38 | 20.455 | 20.498 | -0.01 | 38 (20.498) |
| 21.0 | 255, 314 at 52 | 40 | 20.999 | 21.058 | +0.28 | 40 (21.058) |
| 21.5 | 255, 314 at 52 | 42 | 21.555 | 21.628 | +0.60 | 42 (21.628) |
| 22.0 | 255, 314 at 52 | 44 | 22.124 | 22.220 | +1.00 | 43 (21.920) |
| 22.5 | 255, 314 at 52 | 45 | 22.414 | 22.519 | +0.09 | 45 (22.519) |
| 23.0 | 255, 314 at 52 | 47 | 23.002 | 23.128 | +0.56 | 47 (23.128) |
| 23.5 | 255, 314 at 52 | 49 | 23.603 | 23.715 | +0.91 | 48 (23.443) |
| 24.0 | 255, 314 at 52 | 50 | 23.909 | 23.988 | -0.05 | 50 (23.988) |

The largest error at tt is +1.00%. The specification's limit after trim is 4%, for 20 MHz only.

## slow

The model's f0 runs from 8.49 MHz at code 0 to 23.70 MHz at code 63, with 16.05 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 205, 156 at 20 | 36 | 16.016 | 16.053 | +0.33 | 36 (16.053) |
| 16.5 | 205, 260 at 52 | 38 | 16.519 | 16.551 | +0.31 | 38 (16.551) |
| 17.0 | 205, 260 at 52 | 40 | 17.032 | 17.070 | +0.41 | 40 (17.070) |
| 17.5 | 205, 260 at 52 | 42 | 17.553 | 17.598 | +0.56 | 42 (17.598) |
| 18.0 | 205, 260 at 52 | 44 | 18.084 | 18.149 | +0.83 | 43 (17.870) |
| 18.5 | 205, 260 at 52 | 46 | 18.626 | 18.710 | +1.14 | 45 (18.428) |
| 19.0 | 205, 260 at 52 | 47 | 18.900 | 18.999 | -0.01 | 47 (18.999) |
| 19.5 | 205, 260 at 52 | 49 | 19.457 | 19.560 | +0.31 | 49 (19.560) |
| 20.0 | 205, 260 at 52 | 51 | 20.025 | 20.103 | +0.52 | 51 (20.103) |
| 20.5 | 205, 260 at 52 | 53 | 20.603 | 20.666 | +0.81 | 52 (20.384) |
| 21.0 | 205, 260 at 52 | 54 | 20.897 | 20.950 | -0.24 | 54 (20.950) |
| 21.5 | 205, 260 at 52 | 56 | 21.493 | 21.536 | +0.17 | 56 (21.536) |
| 22.0 | 205, 260 at 52 | 58 | 22.102 | 22.132 | +0.60 | 58 (22.132) |
| 22.5 | 205, 260 at 52 | 59 | 22.411 | 22.437 | -0.28 | 59 (22.437) |
| 23.0 | 205, 260 at 52 | 61 | 23.038 | 23.063 | +0.27 | 61 (23.063) |
| 23.5 | 205, 260 at 52 | 62 | 23.357 | 23.378 | -0.52 | 62 (23.378) |
| 24.0 | 205, 260 at 52 | 63 | 23.679 | 23.700 | -1.25 | 63 (23.700) |

The largest error at slow is -1.25%. The specification's limit after trim is 4%, for 20 MHz only.

## fast

The model's f0 runs from 14.37 MHz at code 0 to 32.31 MHz at code 63, with 24.56 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 314, 252 at 20 | 6 | 16.038 | 15.873 | -0.79 | 6 (15.873) |
| 16.5 | 314, 252 at 20 | 8 | 16.531 | 16.406 | -0.57 | 8 (16.406) |
| 17.0 | 314, 252 at 20 | 10 | 17.032 | 16.921 | -0.46 | 10 (16.921) |
| 17.5 | 314, 252 at 20 | 12 | 17.543 | 17.469 | -0.18 | 12 (17.469) |
| 18.0 | 314, 252 at 20 | 14 | 18.064 | 18.018 | +0.10 | 14 (18.018) |
| 18.5 | 314, 252 at 20 | 16 | 18.595 | 18.603 | +0.56 | 16 (18.603) |
| 19.0 | 314, 252 at 20 | 18 | 19.136 | 19.149 | +0.79 | 17 (18.876) |
| 19.5 | 314, 252 at 20 | 19 | 19.410 | 19.431 | -0.35 | 19 (19.431) |
| 20.0 | 314, 252 at 20 | 21 | 19.968 | 20.018 | +0.09 | 21 (20.018) |
| 20.5 | 314, 252 at 20 | 23 | 20.536 | 20.606 | +0.52 | 23 (20.606) |
| 21.0 | 314, 252 at 20 | 25 | 21.116 | 21.199 | +0.95 | 24 (20.919) |
| 21.5 | 314, 252 at 20 | 26 | 21.411 | 21.479 | -0.10 | 26 (21.479) |
| 22.0 | 314, 252 at 20 | 28 | 22.009 | 22.071 | +0.32 | 28 (22.071) |
| 22.5 | 314, 252 at 20 | 30 | 22.620 | 22.662 | +0.72 | 29 (22.367) |
| 23.0 | 314, 252 at 20 | 31 | 22.930 | 22.965 | -0.15 | 31 (22.965) |
| 23.5 | 314, 252 at 20 | 33 | 23.560 | 23.595 | +0.41 | 33 (23.595) |
| 24.0 | 314, 252 at 20 | 34 | 23.881 | 23.906 | -0.39 | 34 (23.906) |

The largest error at fast is +0.95%. The specification's limit after trim is 4%, for 20 MHz only.
