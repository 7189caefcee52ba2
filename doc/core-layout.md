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

- Along each half the units are interleaved, and pairs are swapped while that brings each kind's centroid nearer the middle of the half without putting two units of one kind side by side. From the centre outwards the order is gm3 gm1 gq gm2 ff gm1 gm2 gq gm3 gm1 ff gm2 gq gm3 gm1. The centroids lie within a third of a column of the middle: gm1 at +0.25, gm2 at -0.33, and gq, gm3 and the feedforward rings at 0 columns.
- Each feedforward ring sits between two gm3 units in the same row, so the feedforward pair shares gm3's centroid and row.
- The n half is the mirror image of the p half, so each transconductor's two sides share one centroid on the axis, and xp, yp and their tracks are the mirror images of xn, yn.
- At the centre own X and other X change places, xp on a Metal4 bridge over xn's Metal3 jog, and the pair's gates cross below them. Apart from the vcpx, vcpy and vdd bars at the left end, these two crossings are the only places where the halves differ. The extracted sides differ by 0.15 fF at X and 0.36 fF at Y (tt).
- Every row ends in a dummy at each side with its gate, drain and source on the rail. LVS drops them as shorted devices.
- The capacitors of each pair stand side by side, 4 um apart, and mirror each other.

## Integrating-node capacitance

The bench benches/core_cap.sp biases the core as in the filter at tt and code 7. The inputs and all four nodes sit at vcm = 0.54 V, vcpx at 0.64 V and vcpy at 0.63 V. These values come from a transient of lpf_top in its fixture at code 7, run by hand on commit d3712c7 (vcm 0.539 V, X 0.544 V, Y 0.543 V, vcpx 0.638 V, vcpy 0.629 V). The bench holds every node with its own source, drives one node at a time at 250 MHz and prints C = Im(I) / 2 pi f for that side, with the other three nodes at AC ground.

The schematic column comes from `signoff sim signoff/lpf_core.toml core_cap --corner CORNER --schematic`, the ring column from the same command without `--schematic` and the fingered column with `-D style=_fingered` added, all on commit 395a76d (the core is unchanged since). Each figure is the larger of the two sides. The MIMs alone are 214.3 fF at X and 163.9 fF at Y at tt, by the kit model's area and perimeter terms.

| Node, corner | Schematic | Ring core, extracted | Fingered core, extracted |
|---|---|---|---|
| X, tt | 282.3 fF | 326.3 fF | 320.2 fF |
| X, ss_cold | 301.5 fF | 346.9 fF | 340.2 fF |
| X, ff_hot | 263.3 fF | 305.8 fF | 300.4 fF |
| Y, tt | 200.6 fF | 222.6 fF | 220.8 fF |
| Y, ss_cold | 215.3 fF | 237.8 fF | 235.9 fF |
| Y, ff_hot | 186.0 fF | 207.4 fF | 205.9 fF |

At tt everything beyond the MIM is 112.0 fF (52 % of the MIM) at X and 58.7 fF (36 %) at Y in the ring core, against 105.9 fF (49 %) and 56.9 fF (35 %) in the fingered core and 68.0 fF (32 %) and 36.7 fF (22 %) in the schematic. The extracted ring core is 44.0 fF above the schematic at X and 22.0 fF at Y. The wiring breakdowns below were taken on the first core of this floorplan (commit d3712c7 with its work uncommitted, capacitors of 14.45 and 12.1 um), which has the same devices and routing. There the excess was 44.6 fF at X, of which 36.5 fF was wiring, and the rest the devices as Magic extracts them (the same netlist with its wiring capacitors removed gave 391.5 fF against 428.1 fF in a run by hand).

The wiring on xp at tt, read from Magic's extraction of the ring core, by the net on the other side:

| Wiring on xp at tt, extracted | fF |
|---|---|
| to vss | 11.6 |
| to vdd (mostly the vias and pads on the load-ring drains) | 8.9 |
| to yp | 4.6 |
| to vcpx | 3.4 |
| to inn | 2.6 |
| to vcpy | 2.4 |
| to yn, xn and inp | 3.0 |
| total | 36.5 |

We split the same total by part of the layout, by extracting copies of the script with one part left out at a time (scratch runs by hand, not kept):

| Part of xp's wiring | fF |
|---|---|
| vias and pads on the 40 load-ring drains | 10.0 |
| Metal4 column lines across the load rows | 6.4 |
| other-X track in the n half, to the gm3 gates | 5.4 |
| capacitor plate fringe, trunk and stack | 3.7 |
| own-X track, NMOS drains and gate stubs | 10.9 |

Each load-ring drain carries about 0.25 fF of its own vias and pads, and a column line about 0.06 fF per um of length.

### What the ring saves

As extracted, the ring saves nothing. The ring core is 6.1 fF heavier at X and 1.8 fF at Y than the fingered one at tt, 2.8 % and 1.1 % of the MIM. Two things lie behind this, both measured on the first core of this floorplan:

- Magic counts the ring's shared drain twice (see the note Ring device). In a run by hand of the same deck on the extracted netlist with each ring drain's area and perimeter halved, and nothing else changed, the bench gave 416.1 fF at X and 279.7 fF at Y at tt. The ring's real saving there was 5.9 fF at X and 1.8 fF at Y, and the devices and routing have not changed since.
- Most of that saving is metal, not junction. The fingered core puts 40.8 fF of wiring on xp against 36.5 fF in the ring core, 3.3 fF of the difference to vcpx and vdd, which the drain metal of the two-finger device faces. The devices themselves differ by only about 1.5 fF at X, since the drawn ring's drain (0.2508 um², 0.56 um of STI edge) is only a little smaller than the shared drain of a two-finger device (0.2888 um², 0.76 um).

## Sign-off

`signoff run signoff/lpf_core.toml`, run by `make signoff` on commit 14c6a68, ended SIGNOFF OPEN in about 9 s of wall time, with only the rule rows open:

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's deck (density and antenna rules not run) | 5 s |
| lvs | every device and the 10 ports match | 1 s |
| pex | 204.1 fF of wiring, capacitance only | 1 s |
| spec | node_cap_x 346.9 fF (at most 357) and node_cap_y 237.8 fF (at most 245) at ss_cold; the eight rule rows without a value | 2 s |
| faults | feedforward_drain_via caught by LVS | 2 s |
| lock | the configuration includes no locked limits file, so its limits are its own | |

`make layout` draws the ring test devices and both cores in about 1 s. The fingered core passes DRC and LVS in the same way with `-D style=_fingered`.

### Node rows

The capacitors are sized so that the extracted nodes carry what the filter's trim range was centred on, and each row allows 3 % more at ss_cold, 3 of the 10.7 % of range left above 250 MHz at the slow end.

### Own layout rules

The rule rows give no value. signoff accepts a command bench's figures only when the command reads $SIGNOFF_NETLIST, and `layout/rules.py` measures the GDS. The rows stand in signoff/pending with a reason that begins 'tool:', and `make layout-rules`, part of `make test`, runs the same script on the same GDS with `--check`, which fails on a broken rule. On the core it printed lub_max_um = 2.050, wide_space_violations = 0 and every wide-space margin at its cap (0.4 um, and 5 um on TopMetal2).

### Planted fault

tests/faults/feedforward_drain_via.patch leaves out the via from each feedforward column's Metal4 line down to the vcpy track. signoff rebuilds the layout with `make layout`, and LVS catches it (14 NMOS in the layout against 12 in the schematic, with vcpy missing two drains).
