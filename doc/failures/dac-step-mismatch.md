# DAC steps under mismatch

The model bench's first run with ten mismatch samples at tt (`signoff sim signoff/biquad.toml model --corner tt --samples 10`, commit 7148667) gave a largest f0 step between adjacent codes of 2.68%, with six of the ten samples over the specification's 2%. The nominal run's largest step is 1.87%, between codes 1 and 2, where the stage's gm follows the current most steeply. In the samples the largest step moved to the bit changes (codes 7 to 8, 15 to 16 and 31 to 32), where the DAC stepped by up to 3.85% against its table's 2.5%.

The cause is the match of each bit's extra units against its main units. The units were 0.5 by 4 um (NMOS) and 1 by 4 um (PMOS), and at about 0.15 uA each they sit in moderate inversion, so a unit's current varies by several percent. A bit change swaps the extra units of several bits at once, and their errors add.

## Attempts

Each attempt scaled both sides of every unit by the same factor, so W/L, the mirrors' VGS and the cascode bias stay as they were. The runs are the same model bench at tt with ten samples, on commit 58face4 with only the units changed.

| Units (NMOS, PMOS) | Area (um2) | Largest step, worst sample | Samples over 2% |
|---|---|---|---|
| 0.5 by 4, 1 by 4 | 2, 4 | 2.68% | 6 |
| 1 by 8, 2 by 8 | 8, 16 | 2.21% | 4 |
| 2 by 16, 4 by 16 | 32, 64 | 1.98% | 0 |

The last is kept. f0 at the nominal code, the passband gain, peaking and the bias start-up did not move (ac and startup at tt, slow and fast), since the ratios are whole units as before. The worst sample is within 0.03% of the limit, so a larger sample set may still find a part over 2%.

The nominal run at the slow corner steps by 2.006% between codes 1 and 2, which is not a matching error. At slow and -40 C the stage runs near weak inversion at the lowest codes, where gm grows as about I^0.8, so the DAC's 2.5% step gives 2% of f0 there. That row was then closed with a smaller DAC step, see the note on the f0 step at slow and the lowest codes.
