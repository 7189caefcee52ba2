# Node capacitance budget

Each side of X and Y is the integrating MIM, the devices on the node, the wiring, and the averaging MIM of its CMFB. Y also carries the follower's input through the coupling capacitor. The table is per side at tt. The core's figures come from benches/core_cap.sp (`signoff sim signoff/lpf_core.toml core_cap --corner tt`, with `--schematic` for the schematic column) on commit 395a76d. The MIM figures are the kit model's area and perimeter terms at the drawn sizes, and the parts outside the core are the schematic's own.

| Part, per side at tt | X, schematic | X, extracted | Y, schematic | Y, extracted |
|---|---|---|---|---|
| Integrating MIM (11.9 um and 10.4 um squares) | 214.3 fF | 214.3 fF | 163.9 fF | 163.9 fF |
| Core devices (drains, gates, loss pair, feedforward gates) | 68.0 fF | 68.0 fF | 36.7 fF | 36.7 fF |
| Core wiring and Magic's device terms | 0 | 43.8 fF | 0 | 21.8 fF |
| Core in all | 282.3 fF | 326.1 fF | 200.6 fF | 222.4 fF |
| CMFB averaging MIM (12.9 um square) | 251.7 fF | 251.7 fF | 251.7 fF | 251.7 fF |
| Follower input through the coupling capacitor | | | about 96 fF | about 96 fF |
| Wire load between the core and the other blocks (lpf_top) | 6 fF | 6 fF | 10 fF | 10 fF |

Magic counts each ring's shared drain twice, which is about 0.25 fF of the extracted terms for each ring drain on a node (see the note Ring device). The extracted core's 204 fF of wiring (all nets, the sign-off figure lpf_core.wiring_fF) includes the nets that are not nodes.

The first drawn core added 44.6 fF at X and 22.4 fF at Y at tt above the schematic of its day (MIMs of 14.45 um and 12.1 um). The MIMs were cut to 13.4 um and 11.5 um to take that out, but the trim on the extracted core then left only 3 % of range above 250 MHz at ss, 85 C (code 31) against 21 % below it at ff, -40 C (code 0), in a full sign-off run of the work tree before commit 395a76d. The 11.9 um and 10.4 um MIMs centre the range on the extracted core: 10.7 % at the slow end and 11.8 % at the fast end in the full sign-off run of commit 14c6a68.
