# Core layout

lpf_core is drawn by `layout/lpf_core.tcl` in Magic from the ring devices of `layout/ring.tcl` (see the note Ring device), four cap_cmim and the cross-coupled pair from Magic's sg13_lv_nmos generator. `make layout` writes build/layout/lpf_core.gds. With `LPF_DEVICE=fingered` the same script writes build/layout/lpf_core_fingered.gds, in which every ring is replaced by the kit's sg13_lv_nmos or sg13_lv_pmos from Magic's generator (W 1.52 um as two fingers of 0.76 um, L 0.3 um). The unit counts (gm1 4, gm2 3, gq 3, gm3 3 and two feedforward rings a side), the four loads of a unit side and the capacitor sizes (12.15 um at X and 10.65 um at Y, square) are variables at the top of the script.

Every figure in this document was measured on commit 7cce892 unless another commit is named. The layout figures come from the GDS that `make layout` writes on that commit.

![lpf_core](lpf_core.png)

The core is 89.65 um by 47.9 um (4294.2 um² in the sign-off figure lpf_core.area_um2), and the fingered core has the same outline. It holds 30 ring NMOS, 104 ring PMOS, 36 dummy rings, the four devices of the cross-coupled pair and the four capacitors. The picture is made by `python3 layout/plot.py build/layout/lpf_core.gds doc/lpf_core.png 1200`.

| Part | Count | Size |
|---|---|---|
| Ring NMOS (gm1, gm2, gq, gm3, feedforward) | 30 | W 1.52 um (four gates of 0.38 um), L 0.3 um |
| Ring PMOS loads | 104 | W 1.52 um, L 0.3 um |
| Dummy rings | 36 (4 NMOS, 32 PMOS) | as the rings |
| Cross-coupled pair (xnegp, xnegp2, xnegn, xnegn2) | 4 | W 0.38 um, L 0.3 um, two in series a side |
| Integrating MIM at X (xcxp, xcxn) | 2 | 12.15 um square, 223.4 fF at tt |
| Integrating MIM at Y (xcyp, xcyn) | 2 | 10.65 um square, 171.8 fF at tt |

The placements were counted in the GDS with the klayout module. The MIM values are the kit model's at tt as core_split reports them (see Where the capacitance is).

## Floorplan

- Devices stand in columns at a 2.4 um pitch, with the p half (xp, yp, inn) on the left and the n half mirrored on the right. Each half has 15 unit columns from 6.3 um to 39.9 um off the centre line, and a dummy column at each end, at 3.9 um beside the cross-coupled pair and at 42.3 um.
- Each unit column is one unit side. It has four PMOS load rows (2.6 um pitch, in one NWell) and the NMOS row 3.6 um above the top load row. The five drains of a column are one net, so a Metal4 line up the column joins them and no node runs along the PMOS rows.
- Gates go up on Metal2 to Metal3 tracks. The PMOS rows carry vcpx and vcpy. Above the NMOS row lie the input track, own X, own Y and other X at 0.6, 1.5, 2.7 and 3.9 um. The input and Y tracks end at their innermost via, while both X tracks run on to the centre, where they change places.
- The X capacitors sit 5.5 um above the NMOS row and the Y capacitors 4 um above the X capacitors' outline. Each node reaches its capacitor's TopMetal1 top plate through a Metal4 trunk and a stack through Metal5 and TopVia1. The X trunk goes straight up 9.9 um from the centre line, and the Y trunk passes outside the X capacitor at 19.5 um. The Metal5 bottom plates go to vss through a tab and a Metal4 line at 21.9 um down to the NMOS rail.
- A p+ tie strip runs under every NMOS rail and an n+ tie strip under every PMOS rail. The farthest N+ Activ outside the NWell is 2.05 um from a contacted tie (see Own layout rules).
- The Metal1 rails are 0.7 um wide. Wide lines are spaced by the kit's wide-line rules, which our own check measures (see Own layout rules).

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | right and left ends of the input track |
| xp, xn, yp, yn | Metal4 | node trunks, 3.4 um above the NMOS row |
| vcpx, vcpy | Metal4 | bars joining the PMOS rows' tracks at the left |
| vdd | Metal1 | PMOS rails and their bar at the left |
| vss | Metal1 | NMOS rail |

## Feedforward rings and cross-coupled pair

The feedforward devices xffp and xffn are two ring NMOS a side, drawn as two more columns in each half of the NMOS row. Their gates take own X from the same track as gq. The Metal4 line of a feedforward column runs down instead of up, to the vcpy track of the top load row, so their drains never come near a node track. The load rows under these columns hold dummy PMOS with every terminal on the rail, which keeps the array regular.

The cross-coupled pair cancels part of Y's loss (see the note Loss canceller on Y that did not track the loads). Each side is two of the ring's gate fingers (W 0.38 um, L 0.3 um) in series on one diffusion, placed twice from one single-finger sg13_lv_nmos cell at a gate pitch of 0.68 um, so the two devices share the contact between them. The pair sits in the NMOS row on the centre line, between the inner dummy columns, with the n side the mirror image of the p side. The inner device's source (1.02 um off the axis) goes down to the vss rail on Metal1. The outer device's drain (2.38 um off the axis) rises on Metal2 straight into its own Y track where that track ends. Both gates of a side are joined on Metal1 and cross to the other side's drain on Metal3 below the X tracks, with yn's crossing 0.45 um above yp's. The inner dummy column keeps the innermost gm3 NMOS facing a dummy ring rather than the pair.

## Matching

- Along each half the units are interleaved in a fixed order, written as a list in the script with the columns of each kind beside it. From the centre outwards it is gm3 gm1 gq gm2 ff gm1 gm2 gq gm3 gm1 ff gm2 gq gm3 gm1. Every kind's centroid lies within a third of a column of the middle column (column 7). gm1 is at +0.25, gm2 at -0.33, and gq, gm3 and the feedforward rings at 0 columns. No two units of one kind stand side by side.
- The feedforward rings stand in columns 4 and 10, so the feedforward pair shares gm3's centroid and row.
- The n half is the mirror image of the p half, so the two sides of each transconductor are placed symmetrically about the axis, and xp, yp and their tracks are the mirror images of xn, yn.
- The sides are not common-centroid. Each side's centroid lies 23.1 um off the axis (6.3 um plus seven columns of 2.4 um), so the two sides of every transconductor are 46.2 um apart. A linear gradient across the core shifts one side against the other. Gradients are not simulated, because the mismatch samples of the sign-off draw each device on its own.
- At the centre own X and other X change places, xp on a Metal4 bridge over xn's Metal3 jog, and the pair's gates cross below them. Apart from the vcpx, vcpy and vdd bars at the left end, these two crossings are the only places where the halves differ. The extracted sides differ by 0.11 fF at X and 0.42 fF at Y at tt (core_cap, see Integrating-node capacitance).
- Every row ends in a dummy at each end of each half, with its gate, drain and source on the rail. These are 20 of the 36 dummies, and the other 16 are the loads under the feedforward columns. LVS drops them as shorted devices.
- The capacitors of each pair stand side by side, 4 um apart, and mirror each other.

## Extracted netlist

Magic gives every device that shares a diffusion region half of the region. The middle drain of a two-finger device comes out right, but a ring's drain is shared by four gates, so Magic's netlist holds each ring drain twice: AD 0.1254 um² and PD 1.04 um for each gate, 0.5016 um² and 4.16 um a ring, against the drawn 0.2508 um² and 2.08 um (see the note Magic counted each ring drain twice).

Sign-off therefore simulates our own netlist, in which each ring drain is counted once. `make layout` draws the core and then, for each core:

1. `signoff extract signoff/lpf_core.toml lpf_core -D extracted=` writes Magic's flat netlist to build/magic/ring (or build/magic/fingered). It refuses a layout that fails LVS.
2. `layout/ring_drains.py` measures the ring cells ring_nmos and ring_pmos in the GDS: the diffusion between the gates that is shared by more than two gates, its area and perimeter, the width and length of each gate, and the source arms. Every device of that model, width and length is a ring gate. The terminal that matches a source arm is left alone, and the other is given a quarter of the drain (0.0627 um² and 0.52 um). Magic names either terminal first, so both orders are handled. Devices with gate, drain and source all on their body's rail are the dummies and stay as they are. The count of ring gates must equal four times the placements of the cell in the GDS, or the script fails. Before that, the script flattens the top cell and finds every piece of diffusion that more than two gates touch. Each must be the drain of a placement of a listed ring cell, at any depth of the hierarchy, and each such drain must be exactly its cell's drain. A ring cell left off the command line therefore fails, and so does the ring core with no ring named. The fingered core has no such piece (the shared drain of a two-finger device touches two gates), so it passes with none.
3. The result is written to build/layout/lpf_core.spice (and lpf_core_fingered.spice, which has no ring and is Magic's netlist with a note added).

On the ring core the script reports ring_nmos placed 34 times and ring_pmos 136 times. It sets 120 of the 136 NMOS gates and 416 of the 544 PMOS gates to a quarter drain, and the other 16 and 128 are the gates of the 4 and 32 dummies. `make layout` took 5.2 s of wall time, of which drawing the test devices and both cores (`make draw`) took 1.8 s.

signoff/lpf_core.toml signs off on this netlist through its `extracted` key, which holds it to the schematic and to at least half of Magic's capacitance, and signoff/filter.toml includes the same file through the lpf_core cell's `netlist` key. The filter's configuration does not hold it to the schematic again, because the planted fault unit_ring_width changes the unit's schematic alone. A netlist held to that schematic gives every row no value, and model_fc could then not catch the fault.

tests/test_ring_drains.py draws the isolated ring NMOS and PMOS with `layout/ring_devices.tcl` and the kit's two-finger NMOS with tests/cases/fingered_device.tcl, extracts them with Magic and measures the shared drain in each GDS with KLayout. On the rings Magic's netlist holds twice the measured drain and the corrected one exactly the drain (0.2508 um², 2.08 um), with the source arms unchanged. On the two-finger device Magic's netlist already holds the measured drain (0.2888 um², 2.28 um) and is left alone. A missing or unreadable input (an absent, empty, text or truncated GDS), a ring cell that is not in the GDS, a ring device with no source arm, a missing device and an empty netlist all fail. Values are read as SPICE reads them, with every scale factor (1.254e-13, 125.4F and 125400a all pass), and unit letters after the scale factor or any other garble fail. A value with no scale factor is in metres, so ad=0.1254 matches no ring gate and fails on the count. A device with drain and source on the rail but its gate elsewhere is corrected as a ring gate, and only one with every terminal on its body's net is a dummy.

The same file checks the hierarchy and the core:

- The isolated ring is placed twice in a sub-cell, which is placed twice (mirrored and turned), with one more ring beside it. Magic extracts it flat (tests/cases/extract_gds.tcl), and every one of the five drains is counted once. The same GDS with one ring flattened into the top cell, or with one drain widened by Activ in the top cell, fails.
- The test runs `make layout` itself. On the ring core, the run with the PMOS ring left out, with the NMOS ring left out and with no ring all fail. The fingered core passes with no ring and keeps Magic's netlist.
- On each side of X of both cores, KLayout joins the diffusion, contacts and metals of the flattened GDS into nets, and the diffusion on the net under the xp or xn label must equal the AD and AS on that net in our netlist. Magic's netlist must hold the pieces that more than two gates touch once more (50 ring drains a side on the ring core, none on the fingered core).

The eight core tests (`pytest tests/test_ring_drains.py -k core`) passed on commit 7cce892.

## Integrating-node capacitance

The bench benches/core_cap.sp holds the core at a fixed bias. The inputs and all four nodes sit at vcm = 0.54 V, vcpx at 0.64 V and vcpy at 0.63 V, each node held by its own source, so no loop acts and each node's admittance is its own. These values are the filter's operating point at tt and code 7 in a transient of lpf_top in its fixture (vcm 0.539 V, X 0.544 V, Y 0.543 V, vcpx 0.638 V, vcpy 0.629 V), run on commit d3712c7. The bench has kept them since, and they were not measured again for the present filter. The bench drives one node at a time and prints C = Im(I) / 2 pi f at 250 MHz for that side, with the other three nodes at AC ground.

Each figure below is the larger of the two sides, from `signoff sim signoff/lpf_core.toml core_cap --corner CORNER --samples 0` on commit 7cce892. The fingered core is run with `-D style=_fingered`, the schematic with `--schematic`, and Magic's own netlist, with each ring drain counted twice, with `-D extracted=`. The MIMs alone are 223.4 fF at X and 171.8 fF at Y at tt.

| Node, corner | Schematic | Ring core | Fingered core | Ring core, Magic's netlist |
|---|---|---|---|---|
| X, tt | 291.3 fF | 324.0 fF | 329.9 fF | 336.0 fF |
| X, ss_cold | 311.4 fF | 344.5 fF | 350.7 fF | 357.5 fF |
| X, ff_hot | 271.4 fF | 303.6 fF | 309.2 fF | 314.6 fF |
| Y, tt | 199.5 fF | 218.1 fF | 219.9 fF | 221.7 fF |
| Y, ss_cold | 215.3 fF | 234.1 fF | 236.1 fF | 238.0 fF |
| Y, ff_hot | 183.7 fF | 202.1 fF | 203.8 fF | 205.4 fF |

At tt the extracted ring core carries 32.7 fF more than the schematic at X and 18.6 fF more at Y. Counting each ring drain once takes 12.0 fF off X and 3.6 fF off Y. The fingered core has no ring, so its netlist is Magic's as it is. The MIMs were re-centred on the netlist with each drain counted once in commit fcd156d (12.15 um and 10.65 um, from 11.9 um and 10.4 um), which balanced the trim range at the two ends of the ibias tolerance.

### Where the capacitance is

The bench benches/core_split.py takes the same bias and netlist as core_cap. It reads each device's junction and overlap capacitance from the PSP model's operating point and the MIMs' capacitance, sums the wiring capacitors on the node from the netlist, and measures the whole node by AC at 250 MHz as core_cap does. Gates are the rest of the devices' share: the gate and channel charge of the devices whose gate is on the node, and the small channel term of the drains. PSP reports junctions and overlaps by its own drain and source, which it swaps when Vds is negative, and the bench swaps them back. tests/test_core_split.py checks it on a stand-in core with known wiring, one MIM, one device named both ways round, and one and two gates.

Per side at tt, from `signoff sim signoff/lpf_core.toml core_split --corner tt --samples 0` (with `-D style=_fingered` for the fingered core) on commit 7cce892, the larger side (xn and yn):

| Part | X, ring core | X, fingered core | Y, ring core | Y, fingered core |
|---|---|---|---|---|
| Integrating MIM | 223.4 fF | 223.4 fF | 171.8 fF | 171.8 fF |
| Gates | 16.9 fF | 16.6 fF | 8.5 fF | 8.4 fF |
| Overlap | 35.5 fF | 35.7 fF | 13.8 fF | 13.9 fF |
| Drain junctions | 11.6 fF | 13.2 fF | 3.6 fF | 4.1 fF |
| Wiring | 36.6 fF | 41.0 fF | 20.3 fF | 21.8 fF |
| Whole node | 324.0 fF | 329.9 fF | 218.1 fF | 219.9 fF |

The two sides differ only in wiring. Each side of X carries 50 drains (76 um of W, from ten NMOS and forty PMOS load rings) and 8 ring gates (12.2 um, from three gq, three gm3 and the two feedforward rings). Each side of Y carries 15 ring drains and the outer drain of its own side of the pair (23.2 um), and the gates of gm2 and of the other side's pair (5.3 um). On X a ring's junction is about 0.23 fF, its gate and channel about 2.1 fF, and the overlap about 0.37 fF for each um of W on each gate edge that faces the node.

The table below gives the wiring on xp at tt by the net on the other side, summed from the capacitors in build/layout/lpf_core.spice and lpf_core_fingered.spice as `make layout` writes them on commit 7cce892. Magic's netlist holds the same wiring as ours.

| Wiring on xp at tt | Ring core | Fingered core |
|---|---|---|
| to vss | 11.5 fF | 11.9 fF |
| to vdd (mostly the vias and pads on the load drains) | 8.9 fF | 10.4 fF |
| to yp | 4.7 fF | 4.8 fF |
| to vcpx | 3.4 fF | 5.2 fF |
| to inn | 2.6 fF | 2.8 fF |
| to vcpy | 2.4 fF | 2.5 fF |
| to yn, xn and inp | 3.1 fF | 3.2 fF |
| total | 36.5 fF | 40.9 fF |

### What the ring saves

With each drain counted once, the ring core is 5.9 fF lighter than the fingered core at X and 1.8 fF at Y (tt), 2.6 % and 1.1 % of the MIM. Of the 5.9 fF at X, 1.5 fF (0.7 % of the MIM) is the devices, almost all of it drain junction (1.6 fF), and 4.4 fF is wiring, mostly to vcpx (1.8 fF) and vdd (1.5 fF), which the drain metal of the two-finger device faces. The saving in wiring comes from the drain metal of the fingered cell, not from the ring as a device.

What the concentric device can and cannot do in this kit:

- The kit forbids bent gates (Gat.f), so the ring is a cross of four straight gates around one drain. Its drain is 0.165 um² per um of W, close to the 0.19 um² per um of a two-finger device's shared drain, and its STI edge is 0.56 um against 0.76 um. An annular gate would have given more W for the same drain, but cannot be drawn.
- The node is loaded by gates and channel (16.9 fF at X), overlap (35.5 fF) and wiring (36.6 fF), not by junctions (11.6 fF, about 0.23 fF a ring). Overlap and gate charge follow W and L, which are the same in both cores, so no drain shape can take more than the junction share, 3.6 % of X.
- The ring does keep the drain to one contact and one via stack, which is where its wiring saving comes from. Both cores have the same outline and both match the schematic with 140 devices in LVS, so the ring costs nothing in area or in the LVS match.

## Sign-off

We ran the checks of signoff/lpf_core.toml in groups on commit 7cce892, one core at a time, and made no whole run. The drawn checks come from `signoff run signoff/lpf_core.toml --only drc,lvs,pex -j 1`, the fault from `--only faults -j 1`, and the node rows from the core_cap runs above.

| Check | Result |
|---|---|
| drc | no violation in the kit's deck (density and antenna rules not run) |
| lvs | 140 devices and the 10 ports match |
| pex | 208.6 fF of wiring (lpf_core.wiring_fF), capacitance only |
| spec | node_cap_x 344.5 fF (at most 355) and node_cap_y 234.1 fF (at most 242), both at ss_cold |
| faults | feedforward_drain_via caught by LVS |
| lock | not run (the configuration includes no locked limits file, so its limits are its own) |

The three drawn checks took 15 s of wall time on one core. With `-D style=_fingered` the fingered core also passes drc, lvs (140 devices) and pex (222.5 fF of wiring).

### Node rows

The node rows guard the capacitance that the filter's trim range is centred on. Each max is 3 % above the row's figure at ss_cold on the corrected netlist, the larger side, rounded up to 1 fF. 1.03 x 344.5 fF gives 355 fF at X, and 1.03 x 234.1 fF gives 242 fF at Y. 3 % more on both nodes lowers the cutoff by 3 % at the slow end of the range. When the capacitors change, the limits are set again in the same way from `signoff sim signoff/lpf_core.toml core_cap --corner ss_cold`.

### Own layout rules

The core's LU.b and wide-line rows stand in signoff/filter.toml, as the command bench rules with no cell and no corners (see the note Own checks of LU.b and the wide-line space). signoff takes no figure from a command bench of an analog configuration that reads no netlist, but it does in a configuration of kind models. `signoff sim signoff/filter.toml rules` on commit 7cce892 gave lub_max_um = 2.05, wide_space_violations = 0 and every wide-line margin at its cap (0.4 um, and 5 um on TopMetal2). `make layout-rules` runs the same script with `--check` outside CI.

### Planted fault

tests/faults/feedforward_drain_via.patch leaves out the via from each feedforward column's Metal4 line down to the vcpy track. signoff redraws the layout with `make draw`, since `make layout` would stop in `signoff extract` on a layout that fails LVS. LVS catches it with 16 NMOS in the layout against 14 in the schematic (parallel devices counted as one) and vcpy missing two NMOS drains.
