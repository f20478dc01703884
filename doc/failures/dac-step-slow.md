# f0 step at slow and the lowest codes

With the DAC at 1.025 a code, the model bench at slow gave a largest f0 step of 2.008% between codes 1 and 2, against the specification's 2% (`signoff run signoff/biquad.toml` on commit 255ff53). The transistors agree: the ac bench at slow at codes 0 to 4 (`signoff sim signoff/biquad.toml ac --corner slow --at code=0,1,2,3,4 --samples 0`, commit 2ddee0a) read 8.3506, 8.5169, 8.6873, 8.8589 and 9.0341 MHz, steps of 1.991, 2.001, 1.975 and 1.978%.

The cause is the stage's inversion level, not a matching error. At slow, 1.71 V and -40 C the constant-gm current is at its lowest (iref 3.9 uA), and at codes 0 to 4 the stage's input pairs sit near weak inversion, where gm grows as about I^0.79 (ln 1.01975 / ln 1.025 from the step at codes 2 to 3). Every step of the DAC's 2.5% then gives about 1.98% of f0, and the bit change at codes 1 to 2, where the DAC stepped by 2.52%, gave 2.0%. Raising the stage's inversion level at code 0 would take room from the tail at code 63, which is already short of its 0.1 V target (the open list's tail_headroom), so the step was taken from the DAC.

## Attempt

1. The DAC's step is 42/41 (1.02439) a code, with every bit a whole-unit ratio within 0.02% of (42/41)^(2^i): 41+1, 61+3, 79+8, 47+10, 34+16 and 37+43 units. The current from code 0 to 63 grows by 4.563 in place of 4.742, so the bias's copy to the DAC (MREF) is 2% wider than its diode to keep f0 at code 36. The tester's fit takes the same table. Kept.

| Run (uncommitted tree on commit 2ddee0a) | Figure |
|---|---|
| dac block bench, tt, 27 C, 1.8 V (benches/blocks/dac.sp) | current steps 2.418 to 2.468%, ratio 4.5631 from code 0 to 63 |
| `signoff sim signoff/biquad.toml model --corner slow --samples 0` | largest f0 step 1.940%, span 47.1% below and 47.6% above code 36 |
| `signoff sim signoff/biquad.toml model ac --corner tt,fast --samples 0` | largest step 1.80% (tt) and 1.74% (fast); span above code 36 39.6% (tt) and 31.5% (fast), against at least 30%; f0 at code 36 at tt 19.968 MHz |
| `signoff sim signoff/biquad.toml model --corner tt --samples 10` | largest step over the ten samples 1.961% (1.976% with the 1.025 table) |

The step's margin is now 0.06% at slow, and the span above code 36 at fast keeps 1.5% over its limit, so the step cannot shrink much further without the span.
