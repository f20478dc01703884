# Metal 3 spacing between stubs of one net

The first DRC run of the core found 52 Metal3 spacing errors (met3.2) in Magic's rules and 4 in the KLayout deck, all between vertical stubs of the same net. The column finder let two stubs of one net sit anywhere near each other, on the idea that they join anyway. Where they did not overlap in height but passed within 0.3 um, or overlapped with their centres a little apart, the spacing and notch rules fire, since DRC does not know that the shapes carry one net.

Fix: stubs of one net may share a column only when their centres are equal, and otherwise keep the same spacing as stubs of different nets. The core is clean in both decks since.
