# Count against the -90 degree point on the extracted core

The test pair and Cpad were set on the schematic, where the osc bench read -1.36% at tt, +2.51% at slow and -8.72% at fast at code 36 (stage branch, see the note on the test-to-normal gap). On the extracted core, at the trim's codes, the counted frequency sits further below the -90 degree point at low codes and at the fast corner (`signoff sim signoff/biquad.toml osc --corner tt,slow,fast --samples 0 --at code=20,36,52` on commit b96ab5e, 0.1 ns steps):

| Corner | Code 20 | Code 36 | Code 52 |
|---|---|---|---|
| tt | -26.4% (301 mVpp) | -7.7% (223 mVpp) | +0.3% (196 mVpp) |
| slow | no steady oscillation in the 1 us window | -1.9% (121 mVpp) | +1.4% (96 mVpp) |
| fast | not finished | -17.1% (370 mVpp) | not finished |

The amplitude is the cause. The quarter-density test pair's negative conductance grows about as its current while the stage's Gm grows as about I^0.6, so the pair is too strong at low codes and at the fast corner, and the oscillation grows until the stages compress. The count falls by about 2.5% for every (100 mVpp)^2. A weaker tail (0.85 of the kept size) brought tt and fast inside the row on the schematic, but then slow did not start at code 36, and a part that does not start cannot be trimmed. These were the three recorded attempts on the gap, so the row stays open with these figures.

At slow, code 20 oscillates near 11 MHz, which gave only 9 cycles in the 1 us window in which the bench takes the settled amplitude. That window is now 8 to 10.5 us, which holds 20 cycles down to 8 MHz.

The extracted core has one device for every finger (753 transistor and capacitor instances against about 100 in the schematic), so one count took about 17 minutes of CPU at 0.1 ns steps. The count runs now take 0.25 ns steps, which gave the same count (236 at tt, code 36) in 9 minutes of CPU against more than 20 at 0.1 ns (both on a loaded machine, so the ratio is rough), and the counts of one bench run side by side.
