# Reference current matching and supply rejection

The beta multiplier is now cascoded on both sides with low-voltage cascodes. M1 (gate a) is a diode through Mc1, and the PMOS pair Mp1 and Mp2 (L 9 um) sit under Mp1c and Mp2c, whose gate pcas is a fixed drop from vdd (Mpb, fed by one M1 column). The NMOS cascode gate ncas is a fixed rise from vss (Mnb, fed from Mp2). MREF and Mfol are cascoded like Mp2, so every copy works at the VSD of its diode. M1 is four columns and M2 sixteen columns, each column eight L 0.5 devices of W 8 um in series.

| Figure | First cut (cf67f59) | Now |
|---|---|---|
| iref over 1.71 to 1.89 V, bias bench, each corner at -40, 27 and 85 C | 5.86 to 5.93 uA at tt (1.2%) | within -0.035% and +0.033% |
| DAC output at codes 0, 36 and 63 over 1.71 to 1.89 V, DAC bench, same runs | not measured | within -0.054% and +0.051% |
| iref over 1.71 to 1.89 V in the whole circuit, `ac --corner X --samples 0 --at vdd=1.71,1.8,1.89` | 1.2% at tt | 5.6818 to 5.6847 uA at tt (±0.026%) |
| sigma(iref), ten samples, `signoff sim signoff/biquad.toml ac --corner tt` | 7.3% | 1.13% (5.567 to 5.800 uA) |

Figures are from commit 1c92e84, whose netlists equal 739320e. The PMOS mirror devices carry most of the mismatch, because pfet_01v8_lvt has twice the threshold mismatch coefficient of nfet_01v8_lvt in the kit (10.89 against 5.456 mV·um), and MREF against Mp2 enters iref directly. They are therefore large (W 24 L 9 um) and in strong inversion.

The same ten samples spread f0 from 18.99 to 21.20 MHz (sigma 3.8%), which the iref spread no longer explains. The DAC alone spreads its code-36 output by about 3% (sigma) (six fixed seeds, DAC bench with the kit's mismatch switched on), and the rest is in the stages.

## Attempts

1. First cascoded multiplier, M1 and M2 as L 4 devices with lvt PMOS at W 30 L 3 um (bias bench at tt, uncommitted): iref moved ±0.25% over the supply range, because ncas left M1 and M2 only 20 to 30 mV above VDSAT. A weaker Mnb (W 0.42 L 12 um) and a weaker Mpb took it to ±0.03%.
2. M1 as eight columns of four L 0.5 devices of W 2 um (area 32 um²) with lvt PMOS at W 30 L 3 um (`ac --corner tt`, uncommitted): sigma(iref) 3.6% (6.07 to 6.93 uA). The PMOS pair ran at a high gm/ID, where its mismatch dominated.
3. Columns of eight W 8 um devices and the PMOS at W 24 L 9 um in strong inversion: 1.41% (commit 4a249c5), 1.13% after the VGS/R share was added. Kept.
