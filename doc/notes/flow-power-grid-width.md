# Flow: power grid did not fit the first floorplan

## What failed

The first run of the sequencer through the kit's OpenROAD flow stopped at the power grid with
"[ERROR PDN-0185] Insufficient width (44.64 um) to add straps on layer TopMetal1". The die was
80 um square and the core 45 um square inside the 17.5 um margin that holds the ring.

## Cause

The platform's grid places TopMetal1 and TopMetal2 stripes at a 13.6 um offset inside the ring, and
pdngen counts the ring and stripe widths against the core's width. The sequencer needs only about
575 um2 of cells, so a core sized from the cell area alone is too narrow for the stock grid.

## Fix

The die is 100 um square and the core 65 um square (DIE_AREA and CORE_AREA in flow/sequencer.mk), which
leaves the cells at 15 % utilisation. The grid is the platform's own, unchanged.
