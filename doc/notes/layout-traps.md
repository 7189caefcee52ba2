# Traps met in the layout tools

- Magic leaves poly when ndiff is erased from an nfet area, and painting diffusion over an nfet keeps the nfet. Erase the nfet first.
- Magic's fet generator takes `w` as the finger width, so `w 1.52 nf 2` draws two 1.52 um fingers.
- Via1 in Magic must be a 0.2 um square. 0.19 um gives "no room for contacts".
- A 0.2 um Metal2 stub must be at least 0.72 um long (M2.d) and reach 0.05 um past the via at both ends (M2.c1).
- `ext2spice -o` writes nothing, silently, unless `-p` is given after `extract path`.
- Generated cell names are random. `random seed 1` makes the GDS repeatable.
- Magic gives each device on a shared diffusion region half of it, however many share it, so its netlist holds a ring's drain twice (about 0.25 fF a ring). `make layout` counts it once with `layout/ring_drains.py`.
- `ext2spice` on an unflattened hierarchy gave the ring devices of a cell placed two levels down lumped junction areas (one gate with AD 0.0977 um², the other three with 0), while a ring placed directly kept Magic's split. Flatten before extracting, as `signoff extract` does (tests/cases/extract_gds.tcl).
- `signoff extract` refuses to run while the configuration's `extracted` file is missing, so `make layout` asks for Magic's netlist with `-D extracted=`. It also writes nothing for a layout that fails LVS, so a planted layout fault is built with `make draw`.
- A netlist given by `extracted` is held to the schematic wherever it is simulated. Under a fault that changes the schematic alone, every row on it gives no value, which is no catch. signoff/filter.toml includes the core's netlist by `netlist` instead.
- In an analog configuration signoff takes no figure from a command bench that never reads $SIGNOFF_NETLIST, so our own rule script, which reads the GDS, is a bench of signoff/filter.toml (kind models).
- PSP reports cjd, cjs, cgdol and cgsol by its own drain and source, which it swaps when Vds is negative (sdint = -1). Read them by pin only after swapping back.
- The kit's DRC deck checks the wide-line spaces with shielding on, so two wide lines facing each other are not flagged, and its LU.b passes an N+ area of which any part is within 20 um of a tie. Our own script measures both as the rules are written (see Own checks of LU.b and the wide-line space).
