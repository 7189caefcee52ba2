# Ring device

Every device on an integrating node is a ring device: one drain contact in the middle, the gate around it and the source outside, so that the node sees a single small drain. The cells ring_nmos and ring_pmos are drawn by `layout/ring.tcl` and placed by the core's script. The isolated devices ring_nmos_test and ring_pmos_test, each with a substrate or well tie, are written and extracted by `layout/ring_devices.tcl` (`make layout`).

## Geometry

The kit's DRC deck forbids a gate that is not a rectangle (rule Gat.f, "45-degree and 90-degree angles for GatPoly on Activ area are not allowed"). A square annular gate is one polygon with eight corners, so it can never pass, and we checked that it does not: the first annular ring failed Gat.f in `signoff run` on a scratch analog configuration. The drawn device therefore keeps the poly ring but lets it cross diffusion only on four arms:

- The diffusion is a cross with arms 0.38 um wide. The drain is the middle, a 0.38 um square with one 0.16 um contact and 0.11 um from the contact to each gate.
- The poly ring has L = 0.3 um and crosses each arm once, which makes four rectangular gates of 0.38 um. Its corners lie on field oxide, and the gate contact sits in one of them, so no poly crosses source diffusion.
- The poly hole is 0.07 um larger than the drain square on every side. Without this the poly and the diffusion meet corner to corner at the drain and break Gat.d (0.07 um poly to diffusion), so the drain has four 0.07 um stubs.
- Each arm ends in a source of 0.34 um with one contact, and a Metal1 ring, open at the gate contact's corner, joins the four sources.
- The drain and the gate go up to Metal2 through Via1 stacked on their contacts, so the drain leaves over the gate and no diffusion is added to it.

The cell is 1.8 um square in diffusion. The PMOS is the same drawing in NWell.

## Extracted against the schematic

Magic extracts each ring as four devices of W = 0.38 um in parallel, and netgen adds their widths, so LVS checks W = 1.52 um and L = 0.3 um. The schematic now carries that width as one line with ng=4, which gives exactly the DC current of four separate 0.38 um devices (58.8 uA each way at Vgs = 0.62 V, Vds = 0.6 V, tt), whereas one 1.52 um finger gives 7 % more through the narrow-width terms.

| Parameter | Schematic before | Schematic now | ring_nmos_test, Magic (sum of four) | ring_pmos_test, Magic (sum of four) |
|---|---|---|---|---|
| W | 2.37 um | 1.52 um | 4 x 0.38 = 1.52 um | 4 x 0.38 = 1.52 um |
| L | 0.3 um | 0.3 um | 0.3 um | 0.3 um |
| ng | 1 | 4 | 4 devices | 4 devices |
| AD | 0.1444 um² | 0.2508 um² | 4 x 0.1254 = 0.5016 um² | 4 x 0.1254 = 0.5016 um² |
| PD | 2.37 um | 2.08 um | 4 x 1.04 = 4.16 um | 4 x 1.04 = 4.16 um |
| AS | 1.795 um² | 0.5168 um² | 4 x 0.1292 = 0.5168 um² | 4 x 0.1292 = 0.5168 um² |
| PS | 9.01 um | 5.76 um | 4 x 1.44 = 5.76 um | 4 x 1.44 = 5.76 um |

The ring lines of spice/gm_cell.spice (the input rings and the load rings) changed from `w=2.37u l=0.3u ad=0.1444p pd=2.37u as=1.795p ps=9.01u` to `w=1.52u l=0.3u ng=4 ad=0.2508p pd=2.08u as=0.5168p ps=5.76u`. The other ring devices of the filter (the cmfb sense, reference, pull-down and diode devices and the tune_dac replicas) take the same numbers, scaled by their own counts. The width of a ring falls by 36 %, so the gm of a unit at a given current, the replica's gate voltage and the loads' headroom all move. We ran the trim bench (`signoff sim signoff/filter.toml trim --corner tt --samples 0`) on a copy of the tree in which cmfb and tune_dac also carried the new values: the cutoff at code 12 fell from 250.2 MHz to 201.3 MHz, the trim settled on code 29 (248.0 MHz) at 27 C, and at 85 C no code reached 250 MHz (233.3 MHz at code 31). The filter was then re-centred for the drawn ring, with four loads a side and smaller capacitors.

## Which width is right

For the drawn ring W is not in doubt, because its four channels are plain rectangles between a drain edge and a source edge of the same 0.38 um. The question only arose for the annular gate that was planned (0.38 um drain, gate to 0.98 um), and we answered it before Gat.f ruled that gate out.

| Annular gate, 0.38 um drain, L 0.3 um | W |
|---|---|
| Magic, gate not strapped | 2.72 um |
| Magic, poly strap across the source ring | 2.81 um |
| Mean of the drain and source edges (KLayout's extractor) | 2.72 um |
| Corner formula, 4 (y2 + sqrt(2) (y1 - y2) / 4) | 2.37 um |
| Field solution of the channel sheet | 2.19 um |

The EE 508 Lecture 35 slides (High Frequency Filters, section "Concentric Layouts") give both formulas as approximations and note that exact expressions exist. The mean of the two edges counts each L by L corner square as a full square of channel, but current from the drain reaches a corner only by spreading round the drain's corner, so a corner conducts less than a square. We solved Laplace's equation for a uniform channel sheet between the two squares (`python3 layout/annulus_width.py 0.38 0.98`), which gives 2.19 um. The corner formula is 8 % high and the mean 24 % high, so the corner formula was the better schematic value, while both extractors report the mean. The field solution treats the channel as a uniform sheet, as in the linear region. A poly strap across the source ring adds its own source-to-source channel, 0.09 um here, to the ring's width.

## Junctions

The kit's PSP card has swjuncap = 3, so it takes PD - W as the drain's STI edge and W as its gate edge. The drain of the old annular ring had no STI edge, which is why PD equalled W. The drawn drain has 8 x 0.07 = 0.56 um of STI edge on its stubs, so PD = W + 0.56 um. The sources' STI edge is 4.24 um, so PS = 4.24 + 1.52 um.

Magic divides the shared drain between the four devices and gives each half of it, so its netlist holds the drain's area and perimeter twice. It gives each gate half whenever two or more share one region (a scratch run with three and two of the ring's gates), which is right only for two, so no drawing of the ring extracts right. For the annular ring Magic gave PD = 1.52 um against W = 2.72 um, and the model clamps the negative STI edge to zero (the drain capacitance was the same with PD = W), so that case was harmless.

Small-signal drain capacitance of one ring at tt, from ngspice AC at 1 MHz (NMOS at Vgs = 0.62 V, PMOS at Vsg = 0.62 V, both at 0.6 V across drain and source):

| Description | NMOS | PMOS |
|---|---|---|
| Schematic before, annular ring W 2.37 um | 1.68 fF | 1.32 fF |
| Schematic now, W 1.52 um ng=4 | 1.03 fF | 0.84 fF |
| Four 0.38 um devices with the true drain area and perimeter | 1.25 fF | |
| As Magic extracts it, drain counted twice | 1.50 fF | 1.20 fF |

Magic's netlist therefore put about 0.47 fF (NMOS) and 0.36 fF (PMOS) more on the node for each ring than the schematic. About half is Magic's double drain (0.25 fF) and the rest is the model's own terms for four one-finger devices against one four-finger device. Sign-off no longer simulates Magic's netlist as it is. `make layout` gives each ring gate a quarter of the drawn drain (AD 0.0627 um², PD 0.52 um) with `layout/ring_drains.py`, which takes the drain from the ring cell in the GDS (see the note Core layout). In the core, with 50 ring drains on each side of X, that takes 12.0 fF off X and 3.6 fF off Y at tt.

## Runs

- `make layout` (Magic 8.3.629, commit 6fb468d with this work uncommitted) wrote build/layout/ring_nmos_test.spice, ring_pmos_test.spice, annular_nmos.spice and annular_bridge_nmos.spice, from which the Magic columns above are read.
- DRC and LVS of ring_nmos_test and ring_pmos_test, and the Gat.f failure of the annular ring, came from `signoff run --only drc,lvs,pex` on a scratch analog configuration that listed these cells (not part of the project): no DRC violation, and LVS matched one device of W = 1.52 um against the four drawn.
- The capacitances above came from short ngspice decks run by hand with the kit's tt models.
