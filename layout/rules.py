import argparse
import math
import sys

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# RULES
CIRCLE_VERTICES = 256  # under 2 nm short of a true circle at 20 um

# Wide-line cases as (line wider than, parallel run above, required space), and the cap on the
# printed margin, all in um. Margins are searched up to the cap above each required space, so a
# larger margin, or a layer with no wide line, prints the cap itself.
INTERMEDIATE = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]  # Mn.e, Mn.f
METALS = {
    "metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)], 0.4),  # M1.e, M1.f
    "metal2": ((10, 0), INTERMEDIATE, 0.4),
    "metal3": ((30, 0), INTERMEDIATE, 0.4),
    "metal4": ((50, 0), INTERMEDIATE, 0.4),
    "metal5": ((67, 0), INTERMEDIATE, 0.4),
    "topmetal2": ((134, 0), [(5.0, 50.0, 5.0)], 5.0),  # TM2.bR
}


class RuleError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} needs a top cell named with --top (top cells: {names})")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    step = 2 * math.pi / CIRCLE_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_VERTICES)])


# LU.B

def lub_max(nplus, ties):
    """Smallest radius, in database units, at which the ties' neighbourhood covers every N+ area."""
    # Every part of an area is held to the rule. The kit's deck passes a whole area once any part
    # of it lies within reach of a tie, so a long area can pass there and fail here.
    def covered(radius):
        return (nplus - ties.minkowski_sum(circle(radius))).is_empty()

    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# WIDE-LINE SPACE

def wide_space(metal, wide, run_above, required, cap, dbu):
    """Smallest space beside a wide line less the required space, capped, and the violation count."""
    if wide.is_empty():
        return cap, 0

    # Shielding is turned off because, with it on, two facing wide lines hide each other: each wide
    # line is also part of the metal that it is measured against.
    space = round(required / dbu)
    pairs = metal.separation_check(wide, space + round(cap / dbu), False, db.Metrics.Projection,
                                   None, round(run_above / dbu) + 1, None, False)
    if pairs.is_empty():
        return cap, 0

    smallest = min(pair.distance() for pair in pairs.each())
    markers = db.EdgePairs([pair for pair in pairs.each() if pair.distance() < space])
    return (smallest - space) * dbu, markers.polygons().merged().count()


def measure(layout, top):
    dbu = layout.dbu
    figures = {}
    notes = []

    # N+ and substrate ties
    wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    active = region(layout, top, ACTIV) - wells
    psd = region(layout, top, PSD)
    nplus = active - psd - region(layout, top, NSD_BLOCK)
    ties = (active & psd).overlapping(region(layout, top, CONT))
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell")
    if ties.is_empty():
        raise RuleError("N+ Activ outside NWell but no contacted substrate tie")
    figures["lub_max_um"] = lub_max(nplus, ties) * dbu

    # Wide lines by layer
    violations = 0
    inductor = region(layout, top, IND)
    for name, (layer, cases, cap) in METALS.items():
        metal = region(layout, top, layer)
        drawn = metal - inductor if name == "topmetal2" else metal
        margin = cap
        lines = None
        for wide_than, run_above, required in cases:
            half_width = round(wide_than / dbu / 2)
            wide = drawn.sized(-half_width).sized(half_width)
            if lines is None:
                lines = wide.count()
            case_margin, case_violations = wide_space(metal, wide, run_above, required, cap, dbu)
            margin = min(margin, case_margin)
            violations += case_violations

        figures[f"wide_lines_{name}"] = lines
        figures[f"space_margin_{name}_um"] = margin
        if lines == 0:
            notes.append(f"{name}: no wide line, so the margin is printed at its cap of {cap} um")
        elif margin == cap:
            notes.append(f"{name}: no space within {cap} um of the rule, so the margin is printed at its cap")

    figures["wide_space_violations"] = violations
    return figures, notes


LUB_MAX_UM = 20.0


def broken(figures):
    """The figures that break a rule, as readable lines."""
    found = []
    if figures["lub_max_um"] > LUB_MAX_UM:
        found.append(f"LU.b: {figures['lub_max_um']:.3f} um from a substrate tie, limit {LUB_MAX_UM:g} um")
    for name in METALS:
        if figures[f"space_margin_{name}_um"] < 0:
            found.append(f"{name}: a wide line is {-figures[f'space_margin_{name}_um']:.3f} um short of its space")
    if figures["wide_space_violations"] > 0:
        found.append(f"{figures['wide_space_violations']} wide-line spaces below the rule")
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line space figures of a flattened GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--check", action="store_true", help="exit 1 when a figure breaks its rule")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        figures, notes = measure(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"rules: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    if arguments.check:
        for line in broken(figures):
            print(f"rules: {line}", file=sys.stderr)
        if broken(figures):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
