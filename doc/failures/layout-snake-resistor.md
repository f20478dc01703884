# Rdelay as a snake: open ends and a short length

Rdelay (res_high_po, W 0.35 um, L 200 um) is drawn by the kit's generator as a snake of eight segments. The first LVS run found both of its ends unconnected, and after that was mended it found the resistor 1.6% short (L 196.75 um against 200 um), outside the 1% that LVS allows.

The generator puts no mcon on the end contacts of a 0.35 um resistor, since the contact is only 0.19 um wide inside its poly, so the end is reached on li only and the script's m1 strap touched nothing. For the length, the generator draws each segment with the length it is given, and Magic's extraction counts each of the seven bends about 0.46 um (1.33 W) short of the drawn centre line.

Fix: the script adds one mcon on each narrow end under its m1 strap, and draws each segment 1.33 W per bend longer, so the extracted length is 200.0 um. The same correction holds for any segment count, because it is taken per bend.
