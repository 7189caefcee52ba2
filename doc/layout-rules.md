# Own checks of LU.b and the wide-line space

`layout/rules.py` measures two of the kit's rules on the drawn core as figures, beside the kit's DRC deck, which only flags them. It reads a GDS as Magic writes it, takes the named top cell or the only one, flattens it and prints `name = number` lines for signoff. The layer numbers are the kit's own, from its KLayout layer table and DRC deck.

| Layer | GDS | Used for |
|---|---|---|
| Activ | 1/0 | N+ areas and ties |
| Cont | 6/0 | a tie must hold one |
| nSD:block | 7/21 | taken out of N+ |
| pSD | 14/0 | p+ (Activ without pSD is N+) |
| IND | 27/0 | TopMetal2 here is never a wide line |
| NWell | 31/0 | N+ and p+ inside are ignored |
| PWell:block | 46/21 | treated as NWell |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 | wide-line space |
| TopMetal2 | 134/0 | wide-line space |

GatPoly (5/0) is not needed, because the channel counts as part of the N+ area, as in the kit's deck. TopMetal1 (126/0) has no wide-line rule.

## LU.b

An N+ area is Activ outside NWell and PWell:block that has neither pSD nor nSD:block over it. A substrate tie is Activ under pSD outside NWell and PWell:block that overlaps a contact. Whether the tie is wired to vss is left to LVS.

The figure `lub_max_um` is the largest distance from any point of an N+ area to the nearest tie, and the specification's limit is 20 um. We find it as the smallest radius at which the ties, grown by a circle of that radius, cover every N+ area. The circle is a 256-sided polygon (Minkowski sum) and the radius is found by bisection to 1 nm. The figure is rounded up to 1 nm, and the polygon can add up to 2 nm more at 20 um in a diagonal direction.

Note that this is stricter than the kit's deck. The deck grows the ties by 20 um and flags an N+ area only when no part of it is reached, so a long area passes there as long as its near end is within 20 um.

## Wide-line space

| Layer | Line wider than | Parallel run above | Required space | Kit's rule |
|---|---|---|---|---|
| Metal1 | 0.3 um | 1 um | 0.22 um | M1.e |
| Metal1 | 10 um | 10 um | 0.6 um | M1.f |
| Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um | Mn.e |
| Metal2 to Metal5 | 10 um | 10 um | 0.6 um | Mn.f |
| TopMetal2 | 5 um | 50 um | 5 um | TM2.bR |

For each case, the wide lines are what survives shrinking the layer by half the width and growing it back, so a line exactly at the threshold is not wide. TopMetal2 inside IND is left out of the wide lines, as the kit does. The whole layer is then checked against its wide lines by a separation check with the projection metric, and only edge pairs whose projection exceeds the run by at least 1 nm count. Each edge pair's distance is its space.

Shielding is turned off in that check. With shielding on, which is KLayout's default, two wide lines facing each other hide each other, because each is also part of the layer it is checked against. A space measured through a third line can then be reported as well. It is always larger than the space to the nearer line, so it never sets the margin, though it can add to the violation count.

- `space_margin_<layer>_um` is the smallest space found less its required space, over every case of that layer. It is negative when the rule is broken.
- `wide_space_violations` counts the places below the required space, with the markers of each case merged, summed over every case and layer.

### Layers without a wide line

The search reaches 0.4 um beyond each required space on Metal1 to Metal5 and 5 um beyond it on TopMetal2, so the margin printed never exceeds this cap. A layer with no wide line, or none with a neighbour within reach, prints the cap itself, `wide_lines_<layer>` prints 0 or the number found, and a note on stderr says which case it was.

We chose the cap because signoff judges the margin against a minimum of 0. A layer with no wide line meets the rule, so its figure must pass. A missing figure would fail the row, and a printed 0 would read as a line exactly at the limit. The cap is the largest value that the margin can take, so it only ever means that nothing was within reach, and the count tells whether any wide line was there at all.

## Figures and errors

| Figure | Meaning |
|---|---|
| lub_max_um | largest distance from any part of an N+ area to a tie, um |
| wide_lines_<layer> | wide lines found for the layer's narrowest case |
| space_margin_<layer>_um | smallest space beside a wide line less the required space, capped, um |
| wide_space_violations | places below the required space, every case and layer |

The script exits with 1, a message on stderr and nothing on stdout, when the GDS is missing or cannot be read, when the top cell is not found or not named among several, when there is no N+ area outside NWell, or when there is no contacted tie. A cell that holds PMOS only therefore fails, since the script is meant for the whole core.

## Sign-off entries

The rows stand in `signoff/filter.toml`, in a section of their own, as a command bench with no cell and no corners. signoff takes no figure from a command bench of an analog configuration that never reads $SIGNOFF_NETLIST, but a configuration of kind models takes one, as it does from the rtl and flow benches. `make layout-rules` runs the same script with `--check` on the same GDS outside CI, and fails when a figure breaks its rule.

```toml
[[bench]]
name = "rules"
command = "python3 layout/rules.py build/layout/lpf_core.gds --top lpf_core"
no_corners = "LU.b and the wide-line space are geometry of the drawn core, which no corner changes"

[[spec]]
name = "rule_lub"
about = "Largest distance from any part of N+ Activ outside NWell to a contacted substrate tie in lpf_core (LU.b), own script"
figure = "rules.lub_max_um"
max = 20
unit = "um"
```

The rows rule_wide_space_metal1 to rule_wide_space_metal5 and rule_wide_space_topmetal2 take `rules.space_margin_<layer>_um` with min = 0, and rule_wide_space_violations takes `rules.wide_space_violations` with max = 0. On commit c653345 `signoff sim signoff/filter.toml rules` gave lub_max_um = 2.05 um, every margin at its cap and no violation.

## Tests

`tests/test_layout_rules.py` draws its layouts at test time with `tests/cases/rule_layouts.py` and runs the script on them. The cases are:

- ties whose distance from the far side of an N+ area is 10, 19, 21 and 40 um, with the N+ area in a placed child cell, and a 25 um strip whose near end is 1 um from its tie;
- two N+ areas with their own ties at 12 and 19 um, in both orders, and a tie off a corner at 20.616 um;
- an N+ area in NWell, an uncontacted tie and a tie in NWell, which must all be ignored;
- a gap 10 nm below and 10 nm above each required space on every layer, the 0.6 um case on Metal1 and Metal3, and TopMetal2;
- Metal1 gaps of 0.11 and 0.44 um, two facing wide lines, two gaps in both orders, lines exactly at and 10 nm above the width threshold, runs exactly at and 10 nm above 1 and 10 um, and TopMetal2 under IND;
- a missing, empty, garbled and truncated GDS, two top cells, a top cell that is not there, no N+ area and no contacted tie, which must all fail.

## Comparison with the kit's deck

Two layouts were drawn in Magic, each with an sg13_lv_nmos from the kit's generator (w 2 um, l 0.13 um, nf 2), a painted psubdiff tie and two pairs of wide lines. The script (`python3 layout/rules.py GDS`) and the kit's `run_drc.py` with the latchup, metal1 and metaln tables were run on both, on commit 6fb468d with `layout/rules.py` not yet committed. The Magic script was scratch work and is not kept.

| Layout | Distance or space from the drawn shapes | Script | Kit's deck |
|---|---|---|---|
| Tie 16 um from the far side of the N+ area | 16.004 um | lub_max_um = 16.005 | no LU.b |
| Tie 21 um from the far side, 19.7 um from the near side | 21.003 um | lub_max_um = 21.004 | no LU.b |
| Metal2, 2 um line beside a 0.27 um line | 0.23 um | margin -0.010, 1 violation | M2.e |
| Metal2, 2 um line beside a 1.77 um line | 0.23 um | margin -0.010, 1 violation | nothing |

The last row shows the shielding described above. The kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR checks all use the same separation with shielding on, so none of them flags a space between two wide lines. The kit runs TM2.bR only among its recommended rules.
