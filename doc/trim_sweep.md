# Trim on the model

The production tester trims f0 with two counts, at the nominal code 36 and at 20 or 52 on the side of the target that the first count shows, then fits f0² = A + B·I(code) through them in the DAC's current table I(code) = 1.025^code and takes the code whose predicted f0 is nearest the target. This page runs that procedure on the model bench's 64-code sweep for targets from 16 to 24 MHz, so the fit law and the code step can be seen apart from the count's own errors.

The model has no test mode that counts, so a count is stood in for by the model's f0 (the -90 degree point of v2) at that code, as the number of clk_out edges that a 6.4 us gate would hold: two a period, rounded down. The count's own gap to the -90 degree point and its edge uncertainty are not in these figures. The error is the model's f0 at the chosen code against the target.

Made by `make trim-sweep` on commit 58cca60 (2026-12-25), which ran `signoff sim signoff/biquad.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/trim_sweep` and read each corner's model_sweep.csv. Each corner is the sign-off's own (tt 1.8 V and 27 C, slow 1.71 V and -40 C, fast 1.89 V and 85 C), not the tester's 27 C and 1.8 V, and the model's parameters come from the extracted core with the other blocks as schematics.

## tt

The model's f0 runs from 10.98 MHz at code 0 to 28.07 MHz at code 63, with 19.97 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 255, 199 at 20 | 22 | 16.060 | 16.095 | +0.59 | 22 (16.095) |
| 16.5 | 255, 199 at 20 | 24 | 16.582 | 16.629 | +0.78 | 24 (16.629) |
| 17.0 | 255, 199 at 20 | 26 | 17.113 | 17.147 | +0.86 | 25 (16.885) |
| 17.5 | 255, 199 at 20 | 27 | 17.382 | 17.410 | -0.51 | 27 (17.410) |
| 18.0 | 255, 199 at 20 | 29 | 17.928 | 17.951 | -0.27 | 29 (17.951) |
| 18.5 | 255, 199 at 20 | 31 | 18.484 | 18.509 | +0.05 | 31 (18.509) |
| 19.0 | 255, 199 at 20 | 33 | 19.051 | 19.073 | +0.39 | 33 (19.073) |
| 19.5 | 255, 199 at 20 | 35 | 19.629 | 19.666 | +0.85 | 34 (19.369) |
| 20.0 | 255, 315 at 52 | 36 | 19.922 | 19.969 | -0.15 | 36 (19.969) |
| 20.5 | 255, 315 at 52 | 38 | 20.462 | 20.528 | +0.14 | 38 (20.528) |
| 21.0 | 255, 315 at 52 | 40 | 21.014 | 21.097 | +0.46 | 40 (21.097) |
| 21.5 | 255, 315 at 52 | 42 | 21.580 | 21.686 | +0.87 | 41 (21.388) |
| 22.0 | 255, 315 at 52 | 43 | 21.867 | 21.985 | -0.07 | 43 (21.985) |
| 22.5 | 255, 315 at 52 | 45 | 22.452 | 22.598 | +0.44 | 45 (22.598) |
| 23.0 | 255, 315 at 52 | 47 | 23.051 | 23.229 | +0.99 | 46 (22.913) |
| 23.5 | 255, 315 at 52 | 48 | 23.355 | 23.543 | +0.18 | 48 (23.543) |
| 24.0 | 255, 315 at 52 | 50 | 23.975 | 24.104 | +0.43 | 50 (24.104) |

The largest error at tt is +0.99%. The specification's limit after trim is 4%, for 20 MHz only.

## slow

The model's f0 runs from 8.35 MHz at code 0 to 23.92 MHz at code 63, with 16.06 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 205, 156 at 20 | 36 | 16.016 | 16.064 | +0.40 | 36 (16.064) |
| 16.5 | 205, 262 at 52 | 38 | 16.537 | 16.579 | +0.48 | 38 (16.579) |
| 17.0 | 205, 262 at 52 | 40 | 17.068 | 17.105 | +0.62 | 40 (17.105) |
| 17.5 | 205, 262 at 52 | 42 | 17.608 | 17.652 | +0.87 | 41 (17.375) |
| 18.0 | 205, 262 at 52 | 43 | 17.882 | 17.931 | -0.38 | 43 (17.931) |
| 18.5 | 205, 262 at 52 | 45 | 18.438 | 18.503 | +0.01 | 45 (18.503) |
| 19.0 | 205, 262 at 52 | 47 | 19.004 | 19.093 | +0.49 | 47 (19.093) |
| 19.5 | 205, 262 at 52 | 49 | 19.581 | 19.662 | +0.83 | 48 (19.388) |
| 20.0 | 205, 262 at 52 | 50 | 19.874 | 19.942 | -0.29 | 50 (19.942) |
| 20.5 | 205, 262 at 52 | 52 | 20.469 | 20.509 | +0.05 | 52 (20.509) |
| 21.0 | 205, 262 at 52 | 54 | 21.075 | 21.094 | +0.45 | 54 (21.094) |
| 21.5 | 205, 262 at 52 | 55 | 21.383 | 21.391 | -0.51 | 55 (21.391) |
| 22.0 | 205, 262 at 52 | 57 | 22.009 | 21.995 | -0.02 | 57 (21.995) |
| 22.5 | 205, 262 at 52 | 59 | 22.647 | 22.620 | +0.53 | 59 (22.620) |
| 23.0 | 205, 262 at 52 | 60 | 22.972 | 22.939 | -0.26 | 60 (22.939) |
| 23.5 | 205, 262 at 52 | 62 | 23.630 | 23.591 | +0.39 | 62 (23.591) |
| 24.0 | 205, 262 at 52 | 63 | 23.965 | 23.922 | -0.32 | 63 (23.922) |

The largest error at slow is +0.87%. The specification's limit after trim is 4%, for 20 MHz only.

## fast

The model's f0 runs from 14.15 MHz at code 0 to 32.46 MHz at code 63, with 24.56 MHz at code 36.

| Target (MHz) | Counts | Code | Predicted (MHz) | Model f0 (MHz) | Error (%) | Best code (MHz) |
|---|---|---|---|---|---|---|
| 16.0 | 314, 250 at 20 | 7 | 16.019 | 15.946 | -0.34 | 7 (15.946) |
| 16.5 | 314, 250 at 20 | 9 | 16.532 | 16.478 | -0.13 | 9 (16.478) |
| 17.0 | 314, 250 at 20 | 11 | 17.055 | 17.018 | +0.11 | 11 (17.018) |
| 17.5 | 314, 250 at 20 | 13 | 17.587 | 17.581 | +0.46 | 13 (17.581) |
| 18.0 | 314, 250 at 20 | 15 | 18.129 | 18.157 | +0.87 | 14 (17.867) |
| 18.5 | 314, 250 at 20 | 16 | 18.404 | 18.454 | -0.25 | 16 (18.454) |
| 19.0 | 314, 250 at 20 | 18 | 18.962 | 19.019 | +0.10 | 18 (19.019) |
| 19.5 | 314, 250 at 20 | 20 | 19.531 | 19.606 | +0.54 | 20 (19.606) |
| 20.0 | 314, 250 at 20 | 22 | 20.112 | 20.206 | +1.03 | 21 (19.904) |
| 20.5 | 314, 250 at 20 | 23 | 20.407 | 20.512 | +0.06 | 23 (20.512) |
| 21.0 | 314, 250 at 20 | 25 | 21.005 | 21.110 | +0.53 | 25 (21.110) |
| 21.5 | 314, 250 at 20 | 27 | 21.616 | 21.698 | +0.92 | 26 (21.403) |
| 22.0 | 314, 250 at 20 | 28 | 21.927 | 22.004 | +0.02 | 28 (22.004) |
| 22.5 | 314, 250 at 20 | 30 | 22.557 | 22.616 | +0.52 | 30 (22.616) |
| 23.0 | 314, 250 at 20 | 31 | 22.878 | 22.929 | -0.31 | 31 (22.929) |
| 23.5 | 314, 250 at 20 | 33 | 23.528 | 23.562 | +0.26 | 33 (23.562) |
| 24.0 | 314, 250 at 20 | 34 | 23.859 | 23.887 | -0.47 | 34 (23.887) |

The largest error at fast is +1.03%. The specification's limit after trim is 4%, for 20 MHz only.

## Run

signoff sim exited with an error; its output:

```
model tt: iref_ua=5.7849, f0_error_pct=-0.076956..-0.043422, span_low_pct=45.013, span_high_pct=40.575, max_step_pct=1.8739
model slow: iref_ua=3.8755, f0_error_pct=-0.036225..-0.032094, span_low_pct=48.037, span_high_pct=48.912, max_step_pct=2.0076
model fast: iref_ua=8.2901, f0_error_pct=-0.096721..-0.068871, span_low_pct=42.392, span_high_pct=32.198, max_step_pct=1.7625
row model_agreement, met on the schematic: -0.09672079 % (at least -2, at most 2) at fast; 9 values from -0.096721 to -0.032094
row dac_span_low, met on the schematic: 42.39158 % (at least 30) at fast; 3 values from 42.392 to 48.037
row dac_span_high, met on the schematic: 32.19785 % (at least 30) at fast; 3 values from 32.198 to 48.912
row dac_step, missed on the schematic: 2.007581 % (at most 2) at slow; 3 values from 1.7625 to 2.0076, 1 outside
Not a sign-off. Schematic of bias, dac, follower, squarer; runs in build/trim_sweep/spec
child process exited abnormally
```
