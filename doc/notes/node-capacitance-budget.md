# Node capacitance budget

Each side of X and Y is the integrating MIM, the devices on the node, the wiring, and the averaging MIM of its CMFB. Y also carries the follower's input through the coupling capacitor. The table is per side at tt, the larger side, all from commit 7cce892. The extracted core's parts come from benches/core_split.py (`signoff sim signoff/lpf_core.toml core_split --corner tt --samples 0`) on the netlist with each ring drain counted once. The schematic's core comes from benches/core_cap.sp (`signoff sim signoff/lpf_core.toml core_cap --corner tt --samples 0 --schematic`), and its devices are the whole node less the MIM. The MIM figures are the kit model's at the drawn sizes (core_split for the core, and a scratch ngspice operating point of cap_cmim at tt for the CMFB's). The parts outside the core are the schematics' own.

| Part, per side at tt | X, schematic | X, extracted | Y, schematic | Y, extracted |
|---|---|---|---|---|
| Integrating MIM (12.15 um and 10.65 um squares) | 223.4 fF | 223.4 fF | 171.8 fF | 171.8 fF |
| Core devices: gates and channel | | 16.9 fF | | 8.5 fF |
| Core devices: overlap | | 35.5 fF | | 13.8 fF |
| Core devices: drain junctions | | 11.6 fF | | 3.6 fF |
| Core devices in all | 67.9 fF | 64.0 fF | 27.7 fF | 25.9 fF |
| Core wiring | 0 | 36.6 fF | 0 | 20.3 fF |
| Core in all | 291.3 fF | 324.0 fF | 199.5 fF | 218.1 fF |
| CMFB averaging MIM (12.9 um square) | 251.7 fF | 251.7 fF | 251.7 fF | 251.7 fF |
| Follower input through the coupling capacitor (the buffer schematic's estimate) | | | about 96 fF | about 96 fF |
| Wire load between the core and the other blocks (lpf_top) | 6 fF | 6 fF | 10 fF | 10 fF |

Extraction adds 32.7 fF at X and 18.6 fF at Y to the schematic's core. The wiring accounts for all of it and more, because the extracted core's devices carry 4.0 fF less than the schematic's at X and 1.8 fF less at Y. The schematic's share was not split, since core_split reads only a flat netlist. The extracted core's 208.6 fF of wiring (all nets, the sign-off figure lpf_core.wiring_fF from `signoff run signoff/lpf_core.toml --only pex`) includes the nets that are not nodes.

The loss canceller on Y is now two gate fingers of L 0.3 um a side, which puts 27.7 fF of devices on each side of Y in the schematic, against 36.7 fF with the earlier pair of L 2 um (commit 54cdc83).

## What went wrong

The first drawn core added 44.6 fF at X and 22.4 fF at Y at tt above the schematic of its day (MIMs of 14.45 um and 12.1 um). The MIMs were cut to 13.4 um and 11.5 um to take that out, but the trim on the extracted core then left only 3 % of range above 250 MHz at ss, 85 C (code 31) against 21 % below it at ff, -40 C (code 0), in a full sign-off run of the work tree before commit 395a76d. The 11.9 um and 10.4 um MIMs centred the range on Magic's netlist of the core: 10.7 % at the slow end and 11.8 % at the fast end in the full sign-off run of commit 14c6a68.

That netlist was itself wrong. Magic gives each of a ring's four gates half of the shared drain, so every ring drain was counted twice (see the note Magic counted each ring drain twice). On the present core Magic's netlist carries 336.0 fF at X and 221.7 fF at Y at tt, against 324.0 fF and 218.1 fF with each drain counted once, 12.0 fF and 3.6 fF too much (core_cap with `-D extracted=` against the default, commit 7cce892). MIMs sized on it left the drawn filter fast of the signed-off one.

## Fix

`layout/ring_drains.py` now gives each ring gate a quarter of the drain measured in the GDS, and lpf_core is signed off on that netlist. The MIMs were then re-centred on it at 12.15 um and 10.65 um (commit fcd156d), which balanced the trim range at the two ends of the ibias tolerance. The node rows of signoff/lpf_core.toml hold the result at 3 % above the ss_cold figures (344.5 fF at X and 234.1 fF at Y, limits 355 fF and 242 fF), so a change in layout that adds capacitance shows as a failed row before it moves the trim range.
