# Snake resistors: open ends and a short length

Rdelay (res_high_po, W 0.35 um, L 200 um) and Rrep (W 0.35 um, L 100 um) are drawn by the kit's generator as snakes of 25 um segments. The first LVS run found both ends of Rdelay unconnected, and once that was mended it found the resistor 1.6% short (L 196.75 um against 200 um), outside the 1% that LVS allows.

The generator puts no mcon on the end contacts of a 0.35 um resistor, since the contact is only 0.19 um wide inside its poly, so an end is reached on li only and the script's m1 strap touched nothing. For the length, Magic's extraction does not give back the drawn segment lengths. Snakes of 25 um segments extracted as follows:

| Segments | Drawn (um) | Extracted (um) | Short by (um) |
|---|---|---|---|
| 2 | 50 | 45.97 | 4.03 |
| 4 | 100 | 96.23 | 3.77 |
| 8 | 200 | 196.75 | 3.25 |

The shortfall is 4.16 um less 0.13 um for each bend, and the same with 200 um segments. A first correction taken from the 8-segment case alone (0.46 um for each bend) fixed Rdelay but left Rrep 2.4% short.

Fix: the script adds one mcon on each narrow end under its m1 strap, and lengthens the segments by 4.16 um less 0.13 um a bend in all. It stops on a snake of another width, for which these figures were not measured. Both resistors now extract within 0.02 um of their block lists.
