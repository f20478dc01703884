# f0 over temperature at a fixed code misses at slow and fast

The bias now adds a VGS/R share to the constant-gm current. Mv, fed from a quarter copy of Mp2, sets its VGS across Rctat through the follower Mw, and Mw draws that current out of the Mp2 diode, so every copy of Mp2 (MREF, Mfol and the cascode bias) carries the constant-gm current plus a share that rises when cold. The share and Rset are tuned together (Rset W 1.41 L 59 um, Rctat five segments of W 0.35 L 118 um). With it f0 at the nominal code stays within 1.1% from -40 to 85 C at tt, but not at slow and fast.

| f0 at code 36, 1.8 V, against 27 C | -40 C | 85 C |
|---|---|---|
| tt | -1.07% | -1.04% |
| slow | -2.68% | +0.09% |
| fast | +1.05% | -3.09% |

Run: `signoff sim signoff/biquad.toml ac --corner X --samples 0 --at vdd=1.8 --at temp=-40,27,85` on commit 1c92e84 (netlists equal to 739320e).

## Where the terms come from

Block runs separate the current from the stage's Gm. The bias and DAC benches were run under the sign-off's corner headers (process, res and cap corners), at 1.8 V, on commit 1c92e84. The stage's Gm comes from benches/blocks/ota_stage.sp with ibias fixed at 12.16 uA, on the first-cut stage (unchanged in this branch).

| Corner | iref -40 / 27 / 85 C (uA) | iref vs 27 C | DAC gain at code 36, vs 27 C | Stage Gm at fixed current, vs 27 C |
|---|---|---|---|---|
| tt | 5.177 / 5.683 / 6.125 | -8.9%, +7.8% | -0.06%, +0.05% | +3.8%, -3.5% |
| slow | 4.583 / 5.017 / 5.395 | -8.6%, +7.5% | -0.06%, +0.05% | +3.3%, -3.3% |
| fast | 6.065 / 6.682 / 7.222 | -9.2%, +8.1% | -0.06%, +0.04% | +4.5%, -4.2% |

The bias and DAC current moves nearly the same at every corner, so the corner spread of f0's slope (from +1.3% at slow to -5.2% at fast over -40 to 85 C, with the share tuned at tt) comes from the stages. It is larger than the block Gm at a fixed 12.16 uA shows, so part of it depends on the stage's real current at each corner (16 to 17 uA at fast). With the share tuned on the final stage, the bias current's own TC above is the figure to retune against: at constant gm alone (no share, commit 4a249c5) iref moved -15.2% and +13.2% at tt, and each extra 100 um of Rctat (in all five segments) deepens the cold fall of iref by about 1%.

## Contact heads

The kit's model gives the res_high_po body tc1 +514 ppm/K and tc2 +1.22 ppm/K², but its head resistor (rhead_model) has no TC in the model files, so in ngspice a larger head share only dilutes the body's TC. A smaller resistor TC makes the constant-gm current rise faster with temperature, and the circuit already needs a slower rise, so heads move f0 the wrong way here and were not used. A head-rich Rctat would make the share more CTAT, but only by up to the body's 514 ppm/K, and costs matching.

## Attempts

1. Inversion level of the beta multiplier alone. M1 as columns of L 0.5 devices at widths that gave gm/ID 6.6, 14.0, 18.2 and 20.9 (bias bench at tt, uncommitted variants of this branch): iref at -40 C fell by 23.3%, 14.2%, 13.3% and 13.4%. A single L 4 device at gm/ID 12.2 gave -16.7%. About -6.5% is needed. With the stacked multiplier kept (commit 4a249c5) f0 read -5.66% at -40 C and +1.21% at 85 C (`ac --corner tt --samples 0 --at temp=-40,27,85`). This agrees with the design review's finding R2-3.
2. VGS/R share on an lvt Mv, tuned at tt: the table at the top. tt passes, slow misses at -40 C and fast at 85 C.
3. Standard-VT Mv, meant to make the share grow at ss and shrink at ff more than the lvt one (Rctat five segments of 110 um, Rset 66 um, uncommitted variant of commit 31f3816): tt -0.18% and -1.49%, slow -1.73% and -0.45%, fast +1.87% and -3.34% (same runs as above at 1.8 V). The corner spread did not change, and the lvt Mv was kept for its headroom.

Still missed: f0 over temperature at slow (-2.68% at -40 C) and fast (-3.09% at 85 C). Closing it needs a stage whose Gm at a fixed current has the same TC at every process corner, after which the share can be retuned from the iref figures above.

## Retune on the folded stage

The second cut's folded stage moved f0 at a fixed code far more with temperature than the stage that the share above was tuned on. With the share of commit 1c92e84 and the folded stage, f0 at code 36 read +9.1% at -40 C and -5.6% at 85 C at tt (`ac --corner tt --samples 0 --at temp=-40,27,85 --at vdd=1.8`, extracted core). The core alone at a fixed 13.97 uA moved +15.5% and -9.7% (`signoff sim signoff/core.toml core --at temp=-40,27,85`), so this stage's Gm at a fixed current falls with temperature and the constant-gm current has to fall further when cold, not less.

Runs of the same ac bench on uncommitted variants of the bias, tt / slow / fast, change of f0 from 27 C at -40 and 85 C:

| Variant | tt | slow | fast |
|---|---|---|---|
| no share, Rset 59 um | +3.2%, -2.4% | +2.5%, -2.1% | +3.9%, -2.8% |
| no share, M1 and M2 columns 32 um wide | +1.6%, -1.9% | +1.0%, -1.5% | +2.4%, -2.2% (iref only 3.5 uA) |
| no share, columns 64 um, Rset 36 um | +3.2%, -2.4% | +2.4%, -2.0% | +4.1%, -2.9% |
| share subtracted, Rctat 5 x 200 um, Rset 38 um | +0.8%, -1.2% | -0.5%, -0.5% | +2.1%, -2.1% |

The wider columns helped only through the lower stage current, so the inversion level of the multiplier is no lever here either. The share was turned around: Mw now draws VGS(Mv)/Rctat through a diode (Mq) whose copy (Mqo) returns it into the Mp2 diode, so the copies carry the constant-gm current less a share that rises when cold. With Rctat at five segments of 180 um and Rset at 38 um, f0 at code 36 moves +0.05% and -0.83% at tt, -1.26% and -0.09% at slow, and +1.48% and -1.78% at fast (-40 and 85 C against 27 C, 1.8 V, same bench on the committed netlists). tt is within the +-1.2% target, while slow at -40 C and fast at both ends are not.

The subtracted share raises the spread of iref: sigma(iref) over the ten tt samples is 2.1% (5.61 to 6.06 uA, `signoff sim signoff/biquad.toml ac --corner tt`) against 1.1% with the added share. A larger Mv (W 16 L 8 um) with wider Rctat segments, or Mq and Mqo at the size of Mp2, left it at 2.1%, so neither was kept.
