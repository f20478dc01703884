# Device cells missing from the written core

The first GDS that the layout script wrote held only the top cell's own wiring: 3,084 shapes and no instance. Each device cell is drawn by a kit generator, saved under build/layout so that the script can read back the generator's shapes, and then placed with `getcell`. Magic printed "Cell ... couldn't be read" for every placement and went on, and `gds write` raised no error.

Saving a cell under a path renames it in memory to that path, so the later `getcell` by bare name found no cell in memory and none on the search path. The copy on disk was also the generator's bare output, without the pin bars that the script draws afterwards.

Fix: Magic works in build/layout, where each device cell is saved under its bare name, and saved again once its bars are drawn, so the cell that `getcell` finds is the finished one. Magic refuses that second save of a cell whose timestamp it has already written ("writing out-of-date timestamp"), so the script clears the timestamp first. LVS fails on any missing device, which guards against a silent repeat.
