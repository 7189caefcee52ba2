# Node capacitance budget

Each side of X and Y is the integrating MIM, the devices on the node, the wiring, and the averaging MIM of its CMFB. Y also carries the follower's input through the coupling capacitor. The table is per side at tt, the larger side. The core's figures come from benches/core_split.py (`signoff sim signoff/lpf_core.toml core_split --corner tt`) on commit c653345, on the extracted core with each ring drain counted once, and the schematic column from benches/core_cap.sp (`signoff sim signoff/lpf_core.toml core_cap --corner tt --schematic`) on commit 54cdc83. The MIM figures are the kit model's at the drawn sizes, and the parts outside the core are the schematic's own.

| Part, per side at tt | X, schematic | X, extracted | Y, schematic | Y, extracted |
|---|---|---|---|---|
| Integrating MIM (11.9 um and 10.4 um squares) | 214.3 fF | 214.3 fF | 163.9 fF | 163.9 fF |
| Core devices: gates and channel | | 16.9 fF | | 17.4 fF |
| Core devices: overlap | | 35.5 fF | | 13.8 fF |
| Core devices: drain junctions | | 11.6 fF | | 3.7 fF |
| Core devices in all | 68.0 fF | 64.0 fF | 36.7 fF | 35.0 fF |
| Core wiring | 0 | 36.0 fF | 0 | 20.1 fF |
| Core in all | 282.3 fF | 314.3 fF | 200.6 fF | 219.0 fF |
| CMFB averaging MIM (12.9 um square) | 251.7 fF | 251.7 fF | 251.7 fF | 251.7 fF |
| Follower input through the coupling capacitor | | | about 96 fF | about 96 fF |
| Wire load between the core and the other blocks (lpf_top) | 6 fF | 6 fF | 10 fF | 10 fF |

The extracted core's devices carry 4.0 fF less than the schematic's at X and 1.7 fF less at Y. The schematic's share was not split. Magic's own netlist held each ring drain twice, 12.0 fF more at X and 3.6 fF at Y (326.3 and 222.6 fF in all, commit 54cdc83), and the capacitors were sized on it (see the note Magic counted each ring drain twice). The extracted core's 204 fF of wiring (all nets, the sign-off figure lpf_core.wiring_fF) includes the nets that are not nodes.

The first drawn core added 44.6 fF at X and 22.4 fF at Y at tt above the schematic of its day (MIMs of 14.45 um and 12.1 um). The MIMs were cut to 13.4 um and 11.5 um to take that out, but the trim on the extracted core then left only 3 % of range above 250 MHz at ss, 85 C (code 31) against 21 % below it at ff, -40 C (code 0), in a full sign-off run of the work tree before commit 395a76d. The 11.9 um and 10.4 um MIMs centred the range on Magic's netlist of the core: 10.7 % at the slow end and 11.8 % at the fast end in the full sign-off run of commit 14c6a68.
