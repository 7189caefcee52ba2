# Traps met in the layout tools

- Magic leaves poly when ndiff is erased from an nfet area, and painting diffusion over an nfet keeps the nfet. Erase the nfet first.
- Magic's fet generator takes `w` as the finger width, so `w 1.52 nf 2` draws two 1.52 um fingers.
- Via1 in Magic must be a 0.2 um square. 0.19 um gives "no room for contacts".
- A 0.2 um Metal2 stub must be at least 0.72 um long (M2.d) and reach 0.05 um past the via at both ends (M2.c1).
- `ext2spice -o` writes nothing, silently, unless `-p` is given after `extract path`.
- Generated cell names are random. `random seed 1` makes the GDS repeatable.
- Magic gives each of a ring's four gates half of the shared drain, so the extracted netlist holds the drain's area and perimeter twice (about 0.25 fF a ring).
- signoff takes no figure from a command bench that never reads $SIGNOFF_NETLIST, so our own rule script, which reads the GDS, runs as `make layout-rules` instead (see signoff/pending).
- The kit's DRC deck checks the wide-line spaces with shielding on, so two wide lines facing each other are not flagged, and its LU.b passes an N+ area of which any part is within 20 um of a tie. Our own script measures both as the rules are written (doc/layout-rules.md).
