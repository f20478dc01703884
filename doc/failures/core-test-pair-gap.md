# Test-to-normal gap over codes

In test mode the test pair's vcm-side drain folds into v2 through Msourcec, a copy of stage b's output cascode, and Msink takes the DC that Msource adds. Cpad (150 fF, switched off in test mode) pulls the normal-mode -90 degree point down to the count. The amplitude is set by the test pair's compression, with Rtail bending its tail current over the code.

The count has to stay within +-0.6% of the -90 degree point at codes 20, 36 and 52 at every process corner, 27 C and 1.8 V. Core gap runs on commit d6a08df (benches/blocks/core_gap.inc with the corner's .lib at 27 C and 1.8 V, vin at 0 V during the count, ibias 8.20, 12.16 and 18.03 uA) gave:

| Corner | Code 20 | Code 36 | Code 52 |
|---|---|---|---|
| tt | -2.24% (85 mVpp) | +0.41% (48 mVpp) | +1.96% (34 mVpp) |
| ss | -1.26% (81 mVpp) | +0.43% (63 mVpp) | +1.70% (67 mVpp) |
| ff | -4.96% (107 mVpp) | -0.02% (45 mVpp) | +2.00% (15 mVpp) |

Only code 36 meets the target. The gap rises by about 4% from code 20 to code 52 at every corner. About 1.5% of that is amplitude (the count falls by about 2.5% per (100 mVpp)^2 at tt, code 36), the rest is small-signal and follows the code. The quarter-density pair's gn grows about linearly with the current while the stage's Gm grows as about I^0.6, so the pair is too strong at code 20 and barely starts at code 52 (ff, 15 mVpp).

## Attempts

1. Tail, reference and sink scaled together (0.8, 0.85, 0.87 and 0.9 of the sizes in commit 24a1720, tt, code 36, vin at 0.9 V): 0.8 gave 1 mVpp that had not settled in 3 us, 0.85 gave 48 mVpp at -2.95%, 0.87 gave 86 mVpp at -4.18% and 0.9 gave 132 mVpp at -6.85% (before Cpad was resized). 0.85 was kept and Cpad sized from its gap at tt, code 36 (2 x gap x C2, 150 fF with the 32 fF that was there).
2. Twice the degeneration (Rtail, Rref and Rsink twice as long, tail at 1.0 and 1.1 of those sizes, tt): code 20 at 54 mVpp and -3.6% with code 52 not starting, or code 52 at -1.05% with code 20 relaxing at 208 mVpp and -18%.
3. Less degeneration (0.5, 0.7 and 0.8 of the lengths, tail at 0.7 to 0.84): code 20 no longer starts in any of them, while code 52 runs at 97 to 146 mVpp and -2.7 to -5.0%.

The balance between code 20 and code 52 is a narrow ridge in these two knobs, and no point on it met +-0.6% at both ends. A test pair whose gn follows I^0.6 (a pair in moderate inversion like the stage's, with its own limiter for the amplitude) is the next thing to try.

## Whole-circuit counts at the nominal code

The osc bench (`signoff sim signoff/biquad.toml osc --corner X --samples 0`) counts at code 36 at each corner's own temperature and supply. With the tail at 0.85 (commit d6a08df, Cpad 150 fF) the count read +0.53% at tt and -2.91% at fast, and slow (-40 C, 1.71 V) did not start, so done never came. The same knob then traded slow against tt and fast:

| Tail | Rtail | slow | tt | fast |
|---|---|---|---|---|
| 0.85 | 1.25 um | no oscillation | +0.53% | -2.91% |
| 0.87 | 1.25 um | no oscillation | not run | not run |
| 0.90 | 1.25 um | not settled by 8 us | not run | not run |
| 0.93 | 1.25 um | +0.81% (33 mVpp) | -3.55% (150 mVpp) | -11.0% (270 mVpp) |
| 0.95 | 1.25 um | -0.09% (70 mVpp) | -5.47% (171 mVpp) | -13.9% (294 mVpp) |
| 1.00 | 1.875 um | no oscillation | not run | not run |

Hot and fast, the reference current is 31% above tt and the weak-inversion pair gains more than the stage, so the amplitude and the error grow. A part that does not start cannot be trimmed, so the tail stays at 0.93, which starts at every corner, and Cpad went to 220 fF to bring tt inside the row (commit 4411548: -1.36% at tt). At that commit the osc bench read +2.51% at slow (29 mVpp) and -8.72% at fast (265 mVpp), with starts of 0.57, 0.36 and 0.27 us at slow, tt and fast. Five mismatch samples at tt (`--samples 5`) all started, within 0.35 to 0.37 us, at 76 to 252 mVpp, and their counts lay from -18.1% to +3.2% of their own -90 degree points.
