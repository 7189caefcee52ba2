# The annular ring breaks the kit's gate rule

The first ring, a square annular gate around a 0.38 um drain, failed rule Gat.f of the kit's DRC deck, which allows only rectangular gates over diffusion. The failure came from `signoff run` on a scratch analog configuration of the isolated ring. No annular gate can pass that rule.

The drawn ring is now a cross: the same 0.38 um drain with one contact, and four rectangular gates of 0.38 um by L 0.3 um on its sides, with the poly ring's corners on field oxide. Magic extracts it as W = 1.52 um, and the schematic carries that width with ng=4 (see the note Ring device).

The width fell by 36 % against the 2.37 um of the corner formula. At the same current the unit's gm fell, and in a trim run at tt on the schematic (commit a9476d7) the cutoff at code 12 went from 250.2 to 201.3 MHz, and no code reached 250 MHz at ss_cold. The filter was recentred for the new device (see the notes on the trim range and on the node capacitance budget).
