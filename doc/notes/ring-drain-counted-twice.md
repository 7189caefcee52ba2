# Magic counted each ring drain twice

Magic gives every device that shares a diffusion region half of that region's area and perimeter. That is right for the middle drain of a two-finger device, but a ring's drain is shared by its four gates, so Magic gave each gate AD 0.1254 um² and PD 1.04 um, and a ring 0.5016 um² and 4.16 um against the drawn 0.2508 um² and 2.08 um. A scratch run of Magic on the ring with three and with two of its gates kept gave half the region to each gate again, so no drawing of one drain among four gates extracts right. The source arms are separate regions and came out right.

The filter was signed off on Magic's netlist, in which each side of X carried about 12 fF and each side of Y 3.6 fF more than the drawn core. The capacitors were sized on that netlist, so the drawn filter runs fast of the signed-off one: the trim bench at tt gave 248.7 MHz at code 7 on the corrected netlist against 246.7 MHz on Magic's, 0.8 % higher.

Sign-off now simulates the core's netlist with each ring drain counted once. `make layout` takes Magic's flat netlist from `signoff extract` and runs `layout/ring_drains.py`, which measures the ring cell's drain in the GDS and gives each of its gates a quarter of the drain. signoff/lpf_core.toml checks through its `extracted` key that this netlist matches the schematic, and signoff/filter.toml includes it. At ss_cold the nodes fell from 346.9 to 333.9 fF at X and from 237.8 to 233.9 fF at Y (the note Core layout has every corner).
