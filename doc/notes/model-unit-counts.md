# Unit counts of the model bench printed with the wrong sign

The model bench holds X and Y at their bias and reads the current in each holding source, so it can count the units that couple the two nodes. On commit 54cdc83 it wrote 'gm2 units seen from Y' -2.975 and 'gm3 units seen from X' -2.998 to model.log at tt, for a core that is wired as the model says. A holding source takes the current that the units drive into its node, so the units' current is the source's with its sign turned. The first count turned it once too often and the second not at all. Because gm2 enters the model's X line with a minus sign, the first figure looked right and hid the mistake. Neither count was judged.

Both counts are now the model's own n_gm2 and n_gm3, positive for a core wired as the model says, and they are figures of the model bench (gm2_units, gm3_units) with project rows of 2.91 to 3.09. The model's cutoff goes as the square root of n_gm2 n_gm3, so two counts each 3 % off the same way would use the whole of the model's 3 % limit on their own. A missing or extra unit moves a count by a third and a swapped pair makes it negative, which the rows catch with a wide margin. In `signoff sim signoff/filter.toml model` at each corner (run on a work tree whose files equal commit fe15f09, schematic blocks beside the extracted core) they were 2.975 and 2.998 at tt, 2.958 and 2.998 at ss_cold, and 2.984 and 2.999 at ff_hot. The unit test writes admittances for four gm2 units and for gm3 wired the other way and reads back 4 and -3.
