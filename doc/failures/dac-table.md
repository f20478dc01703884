# DAC steps against the fit's table

The DAC is a cascade of six cascoded mirrors, alternately NMOS (nfet_01v8_lvt, units of W 0.5 L 4 um) and standard-VT PMOS (pfet_01v8, units of W 1 L 4 um). In bit i the diode and the main output are each n units, and k more units are switched onto the output, so the bit's ratio is (n + k)/n exactly:

| Bit | n | k | Ratio | Table 1.025^(2^i) |
|---|---|---|---|---|
| 0 | 40 | 1 | 1.02500 | 1.02500 |
| 1 | 59 | 3 | 1.05085 | 1.05063 |
| 2 | 48 | 5 | 1.10417 | 1.10381 |
| 3 | 32 | 7 | 1.21875 | 1.21840 |
| 4 | 33 | 16 | 1.48485 | 1.48451 |
| 5 | 49 | 59 | 2.20408 | 2.20376 |

Each unit group is one kit device with mult, so every unit has the same geometry, and the kit scales its mismatch with sqrt(W·L·mult). The extra units have their own cascode, so the main devices keep their VDS when the bit is on. Extra-unit gates are switched by an NMOS in both polarities.

Measured with the DAC bench (input 5.9 uA, the core's reference diode as load) under the sign-off's corner headers, commit 31f3816:

| Case | Steps | Ratio 63 to 0 | Gain at code 36 |
|---|---|---|---|
| tt, 27 C, 1.71 / 1.8 / 1.89 V | 2.427 to 2.521% | 4.742 to 4.743 | 2.4349 / 2.4359 / 2.4368 |
| tt, slow, fast at -40, 27 and 85 C, 1.8 V | 2.426 to 2.541% | 4.739 to 4.743 | 2.4338 to 2.4373 |

The largest step errors are at 31 to 32 (-0.07%) and at fast and 85 C (+0.04%). The supply moves the code-36 output by at most ±0.054% at any corner and temperature.

## Attempts

1. Whole-unit ratios with each group as one device of n fingers and one output cascode per bit (uncommitted, on commit 4a249c5): steps 2.45 to 2.81% and a ratio of 4.686 at tt, 27 C and 1.8 V. The PMOS mirrors sat in triode (VSD 0.23 V against VDSAT 0.34 V), and the shared output cascode lowered the main devices' VDS when a bit switched on.
2. Extra units on their own cascodes, bit 5 trimmed to 65 and 78 units (commit f783e05): 2.467 to 2.530% at tt, 27 C and 1.8 V, but 1.61 to 3.31% at -40 and 85 C and at slow and fast. The kit's corner threshold shift is scaled by the device's total width (a 0.017·7/W term), so a 40-finger device and a 1-finger device differ at ss and ff, and the lvt PMOS mirrors and their diode-side cascodes left saturation when hot.
3. Units as kit multiples, standard-VT PMOS mirrors with pcas from one PMOS unit, NMOS gate switches (commit 31f3816): the tables above. Kept.
