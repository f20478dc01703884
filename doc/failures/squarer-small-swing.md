# Squarer duty cycle at the held swing

Once the amplitude loop holds v2 near 40 mVpp, the squarer sees about 32 mVpp at its input at worst. The second cut's squarer (one self-biased inverter, then inverters skewed for 50% at large swing) counted 44 of 48 edges at 12 MHz with a 58.8% duty cycle at 32 mVpp, and 106 of 120 edges at 30 MHz with 61.8% (squarer block bench at tt, with the ADC's 1 pF on its input). Its skewed second inverter becomes an offset at small swing, and the stages shared one header of about 1.2 kOhm, so a switching stage moved the first stage's output by several times its signal.

Three versions were run on the block bench at 32 and 57 mVpp, 12 and 30 MHz, tt, slow and fast, and on fixed-seed mismatch samples at tt:

1. One self-biased stage ahead of a chain of identical inverters, one header for each stage. The corners gave 49.7 to 50.2%, but three mismatch samples gave 53.3, 64.7 and 28.5%: the second stage's trip-point offset is divided only by the first stage's gain of about 11, against about 11 mV at its input. A bias pole of 1.2 us also delayed clean edges to 1.0 to 1.2 us after en, so the pole was moved to 0.35 us.
2. Two AC-coupled self-biased stages at minimum size. The corners gave 49.2 to 50.2%, twelve mismatch samples 45.4 to 52.1% (sigma 2.2%), and one sample at 30 MHz 44.8%. The spread hardly shrank at 57 mVpp, because the second stage clips and its own trip point then sets the duty cycle.
3. The second and third stages at L 0.3 um. The spread narrowed (sigma 0.4%), but the mean moved to 45.7%. Rejected.

Fix: two AC-coupled self-biased stages (the second twice as wide as the first, fed through 85 fF), a third stage of the second's size coupled directly so that its trip point tracks, and the output inverter, each gain stage with its own header. The block bench gives 49.2 and 49.2% at tt, 49.8 and 49.7% at slow and 49.9 and 49.9% at fast at 32 mVpp (12 and 30 MHz), 48.9 to 49.9% at 57 mVpp, and every edge at both bridge thresholds. Twelve tt mismatch samples at 12 MHz give 47.0 to 50.1% and six at 30 MHz 47.9 to 50.1%. Edges settle 0.48 to 0.61 us after en. The squarer now draws 27 to 33 uA at tt and up to 95 uA at fast in test mode, and nothing outside it. The osc bench's duty_pct judges it in the whole circuit.
