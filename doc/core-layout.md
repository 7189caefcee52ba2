# Core layout

lpf_core is drawn by `layout/lpf_core.tcl` in Magic with the ring devices of `layout/ring.tcl` (see the note Ring device), four cap_cmim and the cross-coupled pair from Magic's generators. `make layout` writes build/layout/lpf_core.gds, and with `LPF_DEVICE=fingered` the same script writes build/layout/lpf_core_fingered.gds, where every ring is replaced by the kit's sg13_lv_nmos or sg13_lv_pmos from Magic's generator (W 1.52 um as two fingers of 0.76 um, L 0.3 um). The unit counts (gm1 4, gm2 3, gq 3, gm3 3 and two feedforward rings), the four loads of a unit side and the capacitor sizes (11.9 and 10.4 um) are variables at the top of the script.

![lpf_core](lpf_core.png)

The core is 84.85 um by 47.4 um (4021.9 um² in the sign-off figure lpf_core.area_um2). It holds 30 ring NMOS, 104 ring PMOS, 34 dummy rings, the cross-coupled pair and the four capacitors. The picture is made by `python3 layout/plot.py build/layout/lpf_core.gds doc/lpf_core.png 1200`.

## Floorplan

- Devices stand in columns at a 2.4 um pitch, 15 to each half, with the p half (xp, yp, inn) on the left and the n half mirrored on the right. The innermost columns are 3.9 um from the centre line, which leaves room for the cross-coupled pair.
- Each column is one unit side: four PMOS load rows (2.6 um pitch, in one NWell) and the NMOS row 3.6 um above the top load row. The five drains of a column are one net, so a Metal4 line up the column joins them and no node runs along the PMOS rows.
- Gates go up on Metal2 to Metal3 tracks. The PMOS rows carry vcpx and vcpy. Above the NMOS row lie the input track, own X, own Y and other X at 0.6, 1.5, 2.7 and 3.9 um. The input and Y tracks end at their innermost via, while both X tracks run on to the centre, where they change places.
- The X capacitors sit 5.5 um above the NMOS row and the Y capacitors 4 um above them. Each node reaches its capacitor's TopMetal1 top plate through a Metal4 trunk and a stack through Metal5 and TopVia1. The X trunk goes straight up 9.9 um from the centre line, and the Y trunk passes outside the X capacitor at 19.5 um. The Metal5 bottom plates go to vss through a tab and a Metal4 line at 21.9 um down to the NMOS rail.
- A p+ tie strip runs under every NMOS rail and an n+ tie strip under every PMOS rail, so no N+ area is more than about 2 um from a tie.
- Every wide line is spaced by the kit's wide-line rules. The 0.7 um Metal1 rails keep 0.22 um or more from other Metal1, and the Metal5 tabs and plates lie 1.1 um or more from the node stacks.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | right and left ends of the input track |
| xp, xn, yp, yn | Metal4 | node trunks, 3.4 um above the NMOS row |
| vcpx, vcpy | Metal4 | bars joining the PMOS rows' tracks at the left |
| vdd | Metal1 | PMOS rails and their bar at the left |
| vss | Metal1 | NMOS rail |

## Feedforward rings and cross-coupled pair

The feedforward devices xffp and xffn are two ring NMOS a side, drawn as two more columns in each half of the NMOS row. Their gates take own X from the same track as gq. The Metal4 line of a feedforward column runs down instead of up, to the vcpy track of the top load row, so their drains never come near a node track. The load rows under these columns hold dummy PMOS with every terminal on the rail, which keeps the array regular.

The cross-coupled pair xnegp and xnegn (W 0.65 um, L 2 um, one finger each) comes from Magic's sg13_lv_nmos generator and sits in the NMOS row on the centre line, xnegn the mirror image of xnegp. The two share one source diffusion, which goes down to the vss rail on Metal1. Each drain rises on Metal2 straight into its own Y track, and each gate crosses to the other side's drain on Metal3 under the X tracks, with yn's crossing 0.45 um above yp's. The load rows end in a dummy on each side of the pair, so that every load ring has a neighbour on both sides.

## Matching

- Along each half the units are interleaved in a fixed order, written as a list in the script with the columns of each kind beside it. From the centre outwards it is gm3 gm1 gq gm2 ff gm1 gm2 gq gm3 gm1 ff gm2 gq gm3 gm1. Every kind's centroid lies within a third of a column of the middle column (column 7): gm1 at +0.25, gm2 at -0.33, and gq, gm3 and the feedforward rings at 0 columns. No two units of one kind stand side by side. The list replaced a search in the script that found the same order, and both cores' GDS geometry came out unchanged (KLayout's LayoutDiff against the GDS of commit 54cdc83).
- The feedforward rings stand in columns 4 and 10, so the feedforward pair shares gm3's centroid and row.
- The n half is the mirror image of the p half, so the two sides of each transconductor are placed symmetrically about the axis, and xp, yp and their tracks are the mirror images of xn, yn.
- The sides are not common-centroid. Each side's centroid lies 20.7 um off the axis (3.9 um plus seven columns of 2.4 um), so the two sides of every transconductor are 41.4 um apart. A linear gradient across the core shifts one side against the other. Gradients are not simulated: the mismatch samples of the sign-off draw each device on its own.
- At the centre own X and other X change places, xp on a Metal4 bridge over xn's Metal3 jog, and the pair's gates cross below them. Apart from the vcpx, vcpy and vdd bars at the left end, these two crossings are the only places where the halves differ. The extracted sides differ by 0.16 fF at X and 0.36 fF at Y (tt).
- Every row ends in a dummy at each side with its gate, drain and source on the rail. LVS drops them as shorted devices.
- The capacitors of each pair stand side by side, 4 um apart, and mirror each other.

## Extracted netlist

Magic gives every device that shares a diffusion region half of the region. The middle drain of a two-finger device comes out right, but a ring's drain is shared by four gates, so Magic's netlist holds each ring drain twice: AD 0.1254 um² and PD 1.04 um for each gate, 0.5016 um² and 4.16 um a ring, against the drawn 0.2508 um² and 2.08 um (see the note Magic counted each ring drain twice). A ring drawn with three or two of its gates in a scratch Magic run gave each gate half the shared region too, so no drawing of a ring extracts right in Magic.

Sign-off therefore simulates our own netlist. `make layout` draws the core and then, for each core:

1. `signoff extract signoff/lpf_core.toml lpf_core -D extracted=` writes Magic's flat netlist to build/magic/ring (or build/magic/fingered). It refuses a layout that fails LVS.
2. `layout/ring_drains.py` measures the ring cells ring_nmos and ring_pmos in the GDS: the diffusion between the gates that is shared by more than two gates, its area and perimeter, the width and length of each gate, and the source arms. Every device of that model, width and length is a ring gate. The terminal that matches a source arm is left alone, and the other is given a quarter of the drain (0.0627 um² and 0.52 um). Magic names either terminal first, so both orders are handled. Devices with gate, drain and source all on their body's rail are the dummies and stay as they are. The count of ring gates must equal four times the placements of the cell in the GDS, or the script fails. Before that, the script flattens the top cell and finds every piece of diffusion that more than two gates touch. Each must be the drain of a placement of a listed ring cell, at any depth of the hierarchy, and each such drain must be exactly its cell's drain. A ring cell left off the command line therefore fails, and so does the ring core with no ring named. The fingered core has no such piece (the shared drain of a two-finger device touches two gates), so it passes with none.
3. The result is written to build/layout/lpf_core.spice (and lpf_core_fingered.spice, which has no ring and is Magic's netlist with a note added).

signoff/lpf_core.toml signs off on this netlist through its `extracted` key, which holds it to the schematic and to at least half of Magic's capacitance, and signoff/filter.toml includes the same file through the lpf_core cell's `netlist` key. The filter's configuration does not hold it to the schematic again, because the planted fault unit_ring_width changes the unit's schematic alone. A netlist held to that schematic gives every row no value, and model_fc could then not catch the fault.

tests/test_ring_drains.py draws the isolated ring NMOS and PMOS with `layout/ring_devices.tcl` and the kit's two-finger NMOS with tests/cases/fingered_device.tcl, extracts them with Magic and measures the shared drain in each GDS with KLayout. On the rings Magic's netlist holds twice the measured drain and the corrected one exactly the drain (0.2508 um², 2.08 um), with the source arms unchanged. On the two-finger device Magic's netlist already holds the measured drain (0.2888 um², 2.28 um) and is left alone. A missing or unreadable input (an absent, empty, text or truncated GDS), a ring cell that is not in the GDS, a ring device with no source arm, a missing device and an empty netlist all fail. Values are read as SPICE reads them, with every scale factor (1.254e-13, 125.4F and 125400a all pass), and unit letters after the scale factor or any other garble fail. A value with no scale factor is in metres, so ad=0.1254 matches no ring gate and fails on the count. A device with drain and source on the rail but its gate elsewhere is corrected as a ring gate, and only one with every terminal on its body's net is a dummy.

The same file checks the hierarchy and the core:

- The isolated ring is placed twice in a sub-cell, which is placed twice (mirrored and turned), with one more ring beside it. Magic extracts it flat (tests/cases/extract_gds.tcl), and every one of the five drains is counted once. The same GDS with one ring flattened into the top cell, or with one drain widened by Activ in the top cell, fails.
- The test runs `make layout` itself. On the ring core, the run with the PMOS ring left out, with the NMOS ring left out and with no ring all fail. The fingered core passes with no ring and keeps Magic's netlist.
- On each side of X of both cores, KLayout joins the diffusion, contacts and metals of the flattened GDS into nets, and the diffusion on the net under the xp or xn label must equal the AD and AS on that net in our netlist. Magic's netlist must hold the pieces that more than two gates touch once more (50 ring drains a side on the ring core, none on the fingered core).

## Integrating-node capacitance

The bench benches/core_cap.sp biases the core as in the filter at tt and code 7. The inputs and all four nodes sit at vcm = 0.54 V, vcpx at 0.64 V and vcpy at 0.63 V. These values come from a transient of lpf_top in its fixture at code 7, run by hand on commit d3712c7 (vcm 0.539 V, X 0.544 V, Y 0.543 V, vcpx 0.638 V, vcpy 0.629 V). The bench holds every node with its own source, drives one node at a time at 250 MHz and prints C = Im(I) / 2 pi f for that side, with the other three nodes at AC ground.

Each figure below is the larger of the two sides, from `signoff sim signoff/lpf_core.toml core_cap --corner CORNER`, with `-D style=_fingered` for the fingered core and `--schematic` for the schematic. The ring and fingered columns come from commit c653345, the schematic and Magic's own netlist from commit 54cdc83 (before the correction, when the same command simulated Magic's netlist). The MIMs alone are 214.3 fF at X and 163.9 fF at Y at tt.

| Node, corner | Schematic | Ring core | Fingered core | Ring core, Magic's netlist |
|---|---|---|---|---|
| X, tt | 282.3 fF | 314.3 fF | 320.2 fF | 326.3 fF |
| X, ss_cold | 301.5 fF | 333.9 fF | 340.2 fF | 346.9 fF |
| X, ff_hot | 263.3 fF | 294.8 fF | 300.4 fF | 305.8 fF |
| Y, tt | 200.6 fF | 219.0 fF | 220.8 fF | 222.6 fF |
| Y, ss_cold | 215.3 fF | 233.9 fF | 235.9 fF | 237.8 fF |
| Y, ff_hot | 186.0 fF | 204.2 fF | 205.9 fF | 207.4 fF |

Counting each ring drain once takes 12.0 fF off X and 3.6 fF off Y at tt. The fingered core has no ring, so its figures are the same in both netlists. The capacitors were sized on Magic's netlist, so the drawn filter runs fast of the signed-off one. The trim bench at tt (`signoff sim signoff/filter.toml trim --corner tt --samples 0`) gave 248.7 MHz at code 7 on commit c653345 against 246.7 MHz on Magic's netlist (the configuration of commit 54cdc83 on the same GDS), 0.8 % higher, with code 0 at 206.9 MHz against 205.2 MHz and code 31 at 348.4 MHz against 345.8 MHz. The ac bench at tt gave 248.6 MHz at -40 C and 246.2 MHz at 85 C, against 246.6 MHz and 249.0 MHz, where the trim moved from code 9 to code 8 at 85 C.

### Where the capacitance is

The bench benches/core_split.py takes the same bias and netlist as core_cap. It reads each device's junction and overlap capacitance from the PSP model's operating point and the MIMs' capacitance, sums the wiring capacitors on the node from the netlist, and measures the whole node by AC at 250 MHz as core_cap does. Gates are the rest of the devices' share: the gate and channel charge of the devices whose gate is on the node, and the small channel term of the drains. PSP reports junctions and overlaps by its own drain and source, which it swaps when Vds is negative, and the bench swaps them back. tests/test_core_split.py checks it on a stand-in core with known wiring, one MIM, one device named both ways round, and one and two gates.

Per side at tt, from `signoff sim signoff/lpf_core.toml core_split --corner tt` (with `-D style=_fingered`) on commit c653345, the larger side:

| Part | X, ring core | X, fingered core | Y, ring core | Y, fingered core |
|---|---|---|---|---|
| Integrating MIM | 214.3 fF | 214.3 fF | 163.9 fF | 163.9 fF |
| Gates | 16.9 fF | 16.6 fF | 17.4 fF | 17.3 fF |
| Overlap | 35.5 fF | 35.7 fF | 13.8 fF | 13.9 fF |
| Drain junctions | 11.6 fF | 13.2 fF | 3.7 fF | 4.2 fF |
| Wiring | 36.0 fF | 40.4 fF | 20.1 fF | 21.5 fF |
| Whole node | 314.3 fF | 320.2 fF | 219.0 fF | 220.8 fF |

Each side of X carries 50 drains (76 um of W: ten NMOS and forty PMOS load rings) and 8 ring gates (12.2 um: three of gq, three of gm3 and the two feedforward rings). Each side of Y carries 15 ring drains and the cross-coupled drain (23.5 um) and the gm2 and cross-coupled gates (5.2 um). A ring's junction is about 0.23 fF on X, its gate and channel about 2.1 fF, and the overlap about 0.37 fF for each um of W on each gate edge that faces the node.

The wiring on xp at tt, read from the same netlist (the wiring is the same in Magic's netlist and ours), by the net on the other side:

| Wiring on xp at tt | Ring core | Fingered core |
|---|---|---|
| to vss | 11.1 fF | 11.5 fF |
| to vdd (mostly the vias and pads on the load drains) | 8.9 fF | 10.4 fF |
| to yp | 4.5 fF | 4.7 fF |
| to vcpx | 3.4 fF | 5.2 fF |
| to inn | 2.6 fF | 2.8 fF |
| to vcpy | 2.4 fF | 2.5 fF |
| to yn, xn and inp | 2.9 fF | 3.1 fF |
| total | 35.9 fF | 40.2 fF |

On the first core of this floorplan (commit d3712c7 with its work uncommitted, larger capacitors, the same devices and routing) we split xp's wiring by part of the layout, by extracting copies of the script with one part left out at a time (scratch runs by hand, not kept): about 10 fF from the vias and pads on the 40 load-ring drains, 6.4 fF from the Metal4 column lines across the load rows, 5.4 fF from the other-X track in the n half, 3.7 fF from the capacitor's plate fringe, trunk and stack, and 10.9 fF from the own-X track, NMOS drains and gate stubs.

### What the ring saves

With each drain counted once, the ring core is 5.9 fF lighter than the fingered core at X and 1.8 fF at Y (tt), 2.8 % and 1.1 % of the MIM. Of the 5.9 fF at X, 1.5 fF (0.7 % of the MIM) is the devices, almost all of it drain junction, and 4.4 fF is wiring, mostly to vcpx and vdd, which the drain metal of the two-finger device faces. The saving in wiring comes from the drain metal of the fingered cell, not from the ring as a device.

What the concentric device can and cannot do in this kit:

- The kit forbids bent gates (Gat.f), so the ring is a cross of four straight gates around one drain. Its drain is 0.165 um² per um of W, close to the 0.19 um² per um of a two-finger device's shared drain, and its STI edge is 0.56 um against 0.76 um. An annular gate would have given more W for the same drain, but cannot be drawn.
- The node is loaded by gates and channel (16.9 fF at X), overlap (35.5 fF) and wiring (36.0 fF), not by junctions (11.6 fF, about 0.23 fF a ring). Overlap and gate charge follow W and L, which are the same in both cores, so no drain shape can take more than the junction share, 3.7 % of X.
- The ring does keep the drain to one contact and one via stack, which is where its wiring saving comes from, and it costs nothing in area or in the LVS match.

## Sign-off

`signoff run signoff/lpf_core.toml` on commit c653345 ended SIGNOFF PASS in about 11 s of wall time (27 s of CPU):

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's deck (density and antenna rules not run) | 6 s |
| lvs | 138 devices and the 10 ports match | 1 s |
| pex | 204.1 fF of wiring, capacitance only | 1 s |
| spec | node_cap_x 333.9 fF (at most 344) and node_cap_y 233.9 fF (at most 241) at ss_cold | 3 s |
| faults | feedforward_drain_via caught by LVS | 3 s |
| lock | the configuration includes no locked limits file, so its limits are its own | |

`make layout` draws the ring test devices and both cores in about 2 s and makes both netlists in about 6 s of CPU more. With `-D style=_fingered` the fingered core also ends SIGNOFF PASS (commit c653345).

### Node rows

The node rows guard the capacitance that the filter's trim range is centred on. Each max is 3 % above the row's figure at ss_cold on the corrected netlist, the larger side, rounded up to 1 fF: 1.03 x 333.9 fF gives 344 fF at X and 1.03 x 233.9 fF gives 241 fF at Y. 3 % more on both nodes lowers the cutoff by 3 % at the slow end of the range. When the capacitors change, the limits are set again in the same way from `signoff sim signoff/lpf_core.toml core_cap --corner ss_cold`.

### Own layout rules

The core's LU.b and wide-line rows stand in signoff/filter.toml, as the command bench rules with no cell and no corners (see the note Own checks of LU.b and the wide-line space). signoff takes no figure from a command bench of an analog configuration that reads no netlist, but it does in a configuration of kind models. `signoff sim signoff/filter.toml rules` on commit c653345 gave lub_max_um = 2.05, wide_space_violations = 0 and every wide-line margin at its cap (0.4 um, and 5 um on TopMetal2). `make layout-rules` runs the same script with `--check` outside CI.

### Planted fault

tests/faults/feedforward_drain_via.patch leaves out the via from each feedforward column's Metal4 line down to the vcpy track. signoff redraws the layout with `make draw`, since `make layout` would stop in `signoff extract` on a layout that fails LVS, and LVS catches it (14 NMOS in the layout against 12 in the schematic, with vcpy missing two drains).
