# Device cells missing from the written core

The first GDS that the layout script wrote held only the top cell's own wiring: 3,084 shapes and no instance. Each device cell is drawn by a kit generator, saved under build/layout so that the script can read back the generator's shapes, and then placed with `getcell`. Magic printed "Cell ... couldn't be read" for every placement and went on, and `gds write` raised no error.

Once a cell has been saved to a folder outside Magic's search path, `getcell` looks for it on disk by name and does not fall back on the copy in memory. The copy saved for the read-back was also the generator's bare output, without the pin bars that the script draws afterwards.

Fix: the script puts build/layout on the search path (`addpath`) and saves each device cell again once its bars are drawn, so the cell that `getcell` reads is the finished one. A run is now checked by the instance count of the GDS and by LVS, which fails on any missing device.
