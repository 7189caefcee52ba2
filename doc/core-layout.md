# Core layout

lpf_core is drawn by `layout/lpf_core.tcl` in Magic with the ring devices of `layout/ring.tcl` (see the ring device note) and four cap_cmim from Magic's generator. `make layout` writes build/layout/lpf_core.gds, and with `LPF_DEVICE=fingered` the same script writes build/layout/lpf_core_fingered.gds, where every ring is replaced by the kit's sg13_lv_nmos or sg13_lv_pmos from Magic's generator (W 1.52 um as two fingers of 0.76 um, L 0.3 um). The unit counts (4, 3, 3 and 3) and the capacitor sizes (24.2 and 22.9 um) are variables at the top of the script.

![lpf_core](lpf_core.png)

The core is 69.9 um by 69.6 um (4862 um² in the sign-off figure lpf_core.area_um2). It holds 26 ring NMOS, 78 ring PMOS, 8 dummies and the four capacitors. The picture is made by `$PYTHON_EXE layout/plot.py build/layout/lpf_core.gds doc/lpf_core.png 1000`.

## Floorplan

- Devices stand in columns at a 2.4 um pitch, 13 to each half, with the p half (xp, yp, inn) on the left and the n half mirrored on the right.
- Each column is one gm_cell side: three PMOS load rows (2.6 um pitch, in one NWell) and the NMOS row above them. The four drains of a column are one net, so a Metal4 line up the column joins them and no node runs along the PMOS rows.
- Gates go up on Metal2 to Metal3 tracks. The PMOS rows carry vcpx and vcpy. Above the NMOS row lie the input track, own X, own Y and other X at 0.6, 1.5, 2.7 and 3.9 um, so the node tracks are 1.2 um from their neighbours and xp and xn are 2.4 um apart.
- The X capacitors sit 5.5 um above the NMOS row and the Y capacitors above them. Each node reaches its capacitor's TopMetal1 top plate through a Metal4 trunk and a stack through Metal5 and TopVia1. The Metal5 bottom plates go to vss through a tab and a Metal4 line down to the NMOS rail, as in the schematic.
- A p+ tie strip runs under every NMOS rail and an n+ tie strip under every PMOS rail, so no N+ area is more than about 2 um from a tie.
- Every wide line is spaced by the kit's wide-line rules: the 0.7 um Metal1 rails keep 0.22 um or more from other Metal1, and the Metal5 tabs and plates lie 1.1 um or more from the node stacks.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | right and left ends of the input track |
| xp, xn, yp, yn | Metal4 | node trunks, 3.4 um above the NMOS row |
| vcpx, vcpy | Metal4 | bars joining the PMOS rows' tracks at the left |
| vdd | Metal1 | PMOS rails and their bar at the left |
| vss | Metal1 | NMOS rail |

## Matching

- Along each half the units are interleaved, and pairs are swapped while that brings each transconductor's centroid nearer the middle of the half without putting two units of one kind side by side. From the centre outwards the order is gm3 gm1 gq gm2 gm1 gm2 gq gm3 gm1 gm2 gq gm3 gm1. The centroids lie within a third of a column (0.8 um) of the middle: gm1 at +0.25, gm2 at -0.33, gq and gm3 at 0 columns.
- The n half is the mirror image of the p half, so each transconductor's two sides share one centroid on the axis, and xp, yp and their tracks are the mirror images of xn, yn.
- At the centre own X and other X change places. xp crosses on a Metal4 bridge over xn's Metal3 jog, so the crossing is the one place where the two sides differ. Their extracted capacitances differ by 0.26 fF at X and 0.15 fF at Y.
- Every row ends in a dummy at each side with its gate, drain and source on the rail. LVS drops them as shorted devices.
- The capacitors of each pair stand side by side, 4 um apart, and mirror each other.

## Integrating-node capacitance

The bench benches/core_cap.sp biases the core as in the filter at tt and code 11 (inputs and all four nodes at vcm = 0.59 V, vcpx and vcpy at 0.53 V, from a transient of lpf_top in its fixture) and holds every node with its own source. It drives one node at a time at 250 MHz and prints C = Im(I) / 2 pi f for that side, with the other three nodes at AC ground. The MIM figures are the kit model's area and perimeter terms for the drawn sizes. The schematic column comes from `signoff sim signoff/lpf_core.toml core_cap --corner CORNER --schematic`, the ring column from `signoff run signoff/lpf_core.toml` and the fingered column from the same run with `-D style=_fingered`, all on commit 6fb468d with this work uncommitted.

| Node, corner | MIM | Schematic | Ring core, extracted | Fingered core, extracted |
|---|---|---|---|---|
| X, tt | 882.3 fF | 935.7 fF | 973.8 fF | 968.8 fF |
| X, ss_cold | 970.2 fF | 1022.0 fF | 1061.3 fF | 1055.7 fF |
| X, ff_hot | 794.5 fF | 850.0 fF | 886.9 fF | 882.5 fF |
| Y, tt | 790.3 fF | 813.6 fF | 834.7 fF | 833.3 fF |
| Y, ss_cold | 868.9 fF | 891.2 fF | 912.7 fF | 911.2 fF |
| Y, ff_hot | 711.6 fF | 736.2 fF | 756.9 fF | 755.6 fF |

At tt everything beyond the MIM is 91.5 fF (10.4 % of the MIM) at X and 44.4 fF (5.6 %) at Y in the ring core, against 86.5 fF (9.8 %) and 43.0 fF (5.4 %) in the fingered core. The extracted ring core is 38 fF above the schematic at X and 21 fF at Y, of which the wiring is 31.8 fF and 19.5 fF:

| Wiring on xp at tt, extracted | fF |
|---|---|
| to vss (5.8 fF of it the MIM's own plate fringe) | 11.9 |
| to vdd (mostly drain to source inside the PMOS rings) | 6.1 |
| to yp | 4.4 |
| to vcpx | 2.6 |
| to inn | 2.5 |
| to vcpy, yn, xn and inp | 4.4 |
| total | 31.8 |

### What the ring saves

As extracted, the ring saves nothing: the ring core is 5.0 fF heavier at X and 1.4 fF at Y than the fingered one, 0.5 % and 0.2 % of the MIM. Two things lie behind this:

- Magic counts the ring's shared drain twice (see the ring device note). In a run by hand of the same deck on the extracted netlist with each ring drain's area and perimeter halved, and nothing else changed, the bench gave 964.1 fF at X and 831.8 fF at Y at tt. The ring's real saving is therefore 4.7 fF at X and 1.5 fF at Y, about 0.1 fF a device.
- The saving is small because the kit forbids an annular gate. The drawn ring is a cross whose drain (0.2508 um², 0.56 um of STI edge) is only a little smaller than the shared drain of a two-finger device (0.2888 um², 0.76 um).

The fingered core's extraction also puts 3.4 fF more wiring on xp (35.2 fF). The core keeps the ring, which is the smaller node once its drain is counted once, but in this kit the concentric layout gives half a percent and not the large junction saving of an annular ring.

## Sign-off

`signoff run signoff/lpf_core.toml` on commit 6fb468d with this work uncommitted gave SIGNOFF PASS in 6.4 s of wall time:

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's deck (density and antenna rules not run) | 6 s |
| lvs | 108 devices and 10 ports match | 1 s |
| pex | 161.6 fF of wiring, capacitance only | 1 s |
| spec | node_cap_x 1061.3 fF (at most 1080) and node_cap_y 912.7 fF (at most 946), both at ss_cold | 3 s |
| lock | the configuration includes no locked limits file, so its limits are its own | |

The fingered core gives the same DRC and LVS results with `signoff run signoff/lpf_core.toml -D style=_fingered`. The node rows allow 5 % above the schematic with its wire load at ss_cold, the trim range that the filter's sign-off run showed above 250 MHz at the slow corner. They follow the capacitor sizes and must be set again when those change.

The layout rules script on build/layout/lpf_core.gds (`$PYTHON_EXE layout/rules.py build/layout/lpf_core.gds`) printed lub_max_um = 2.050 and wide_space_violations = 0.
