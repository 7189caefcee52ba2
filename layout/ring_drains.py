import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)

AREA_TOLERANCE = 1e-4   # um2
LENGTH_TOLERANCE = 1e-3  # um
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?")


class DrainError(Exception):
    pass


@dataclass
class Ring:
    cell: str
    model: str
    gates: int
    width: float          # um, each gate
    length: float         # um
    drain_area: float     # um2, the whole shared drain
    drain_perimeter: float  # um, gate edges included, as Magic and the model count it
    arm_area: float
    arm_perimeter: float
    drain: db.Region      # in the cell's own frame
    placements: list      # db.ICplxTrans of each placement into the top cell


# GDS

def number(text):
    """A SPICE value with an optional scale factor."""
    # SPICE ignores unit letters after the scale factor (0.1254pF), but Magic never writes them, so a letter
    # there is taken as a garbled value and refused.
    match = VALUE.fullmatch(text.strip().lower())
    if not match:
        raise DrainError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def measure_ring(layout, top, cell_name, model):
    """The ring cell's shared drain, its gates and its source arms, and where the cell is placed."""
    if not layout.has_cell(cell_name):
        raise DrainError(f"the GDS has no cell {cell_name}")
    cell = layout.cell(cell_name)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    activ = region(ACTIV)
    gates = activ & region(GATPOLY)
    diffusion = activ - gates
    if gates.is_empty():
        raise DrainError(f"{cell_name} has no gate")

    # Pieces of diffusion by the number of gates that they touch
    pieces = []
    for polygon in diffusion.each():
        piece = db.Region(polygon)
        pieces.append((gates.interacting(piece).count(), piece))
    shared = [piece for count, piece in pieces if count > 2]
    arms = [piece for count, piece in pieces if count == 1]
    if len(shared) != 1:
        raise DrainError(f"{cell_name} holds {len(shared)} pieces of diffusion shared by more than two gates, not one")
    drain = shared[0]
    ring_gates = gates.interacting(drain)
    count = ring_gates.count()
    if not arms or any(not ring_gates.interacting(arm).count() for arm in arms):
        raise DrainError(f"{cell_name} has a source arm that is not on a gate of its ring")
    if len(arms) != count:
        raise DrainError(f"{cell_name} has {len(arms)} source arms for {count} gates")

    # Gate width from the edges that each gate shares with the drain
    widths = []
    for polygon in ring_gates.each():
        gate = db.Region(polygon)
        widths.append((gate.edges() & drain.edges()).length() * dbu)
    if max(widths) - min(widths) > LENGTH_TOLERANCE or min(widths) <= 0:
        raise DrainError(f"{cell_name} has gates of unequal width: {widths}")
    width = widths[0]
    lengths = [db.Region(polygon).area() * dbu * dbu / width for polygon in ring_gates.each()]
    if max(lengths) - min(lengths) > LENGTH_TOLERANCE:
        raise DrainError(f"{cell_name} has gates of unequal length: {lengths}")

    arm_areas = [arm.area() * dbu * dbu for arm in arms]
    arm_perimeters = [arm.perimeter() * dbu for arm in arms]
    if max(arm_areas) - min(arm_areas) > AREA_TOLERANCE or max(arm_perimeters) - min(arm_perimeters) > LENGTH_TOLERANCE:
        raise DrainError(f"{cell_name} has unequal source arms")

    return Ring(cell_name, model, count, width, lengths[0], drain.area() * dbu * dbu, drain.perimeter() * dbu,
                arm_areas[0], arm_perimeters[0], drain, placements(top, cell))


def placements(top, cell):
    """The transformation of every placement of the cell, at any depth, into the top cell."""
    if cell.cell_index() == top.cell_index():
        return [db.ICplxTrans()]
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    found = []
    while not iterator.at_end():
        found.append(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return found


def check_shared(layout, top, rings):
    """Fail unless every diffusion piece touched by more than two gates is the drain of a listed ring placement."""
    def flat(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    activ = flat(ACTIV)
    gates = activ & flat(GATPOLY)
    shared = (activ - gates).interacting(gates, 3)
    drains = db.Region()
    for ring in rings:
        for trans in ring.placements:
            drains += ring.drain.transformed(trans)
    drains.merge()

    def where(region):
        centre = next(region.each()).bbox().center()
        return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"

    outside = shared.not_interacting(drains)
    if not outside.is_empty():
        listed = ", ".join(ring.cell for ring in rings) or "none"
        raise DrainError(f"{outside.count()} diffusion pieces shared by more than two gates lie in no placement of "
                         f"the listed ring cells ({listed}), one near {where(outside)}")
    differ = shared ^ drains
    if not differ.is_empty():
        raise DrainError(f"a placed ring's drain is not its cell's drain in the flat layout, near {where(differ)}")


def load_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DrainError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DrainError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def correct(text, rings):
    """Magic's netlist with every ring drain given its gate's share of the drawn drain."""
    by_model = {}
    for ring in rings:
        if ring.model in by_model:
            raise DrainError(f"two ring cells use the model {ring.model}")
        by_model[ring.model] = ring
    found = {ring.model: 0 for ring in rings}
    corrected = {ring.model: 0 for ring in rings}
    out = []
    devices = 0

    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "xX":
            out.append(line)
            continue
        devices += 1
        if not any(word in by_model for word in words[1:]):
            out.append(line)
            continue

        # NAME DRAIN GATE SOURCE BODY MODEL KEY=VALUE ...
        if (len(words) < 6 or words[5] not in by_model or any("=" in word for word in words[1:6])
                or any("=" not in word for word in words[6:])):
            raise DrainError(f"cannot read the device line {line!r}")
        name, drain_net, gate_net, source_net, body_net, model = words[:6]
        ring = by_model[model]
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = number(value)
        if "w" not in values or "l" not in values:
            raise DrainError(f"{name} has no w or l")
        width, length = values["w"] * 1e6, values["l"] * 1e6
        if abs(width - ring.width) > LENGTH_TOLERANCE or abs(length - ring.length) > LENGTH_TOLERANCE:
            out.append(line)
            continue

        # A dummy has every terminal on its body's rail, and Magic lumps its diffusion into that rail, so it
        # holds no half drain. Drain and source on one net with the gate elsewhere is no dummy.
        if drain_net == gate_net == source_net == body_net:
            found[model] += 1
            out.append(line)
            continue
        try:
            terminals = {side: (values[f"a{side}"] * 1e12, values[f"p{side}"] * 1e6) for side in ("d", "s")}
        except KeyError:
            raise DrainError(f"{name} lacks ad, pd, as or ps")

        # A ring gate has one source arm and, as Magic splits it, half the shared drain. A plain device of the
        # same W and L (the loss canceller's fingers) has neither and is left alone; the count below still
        # fails if a ring gate was garbled into one.
        arm = [side for side, (area, perimeter) in terminals.items()
               if abs(area - ring.arm_area) <= AREA_TOLERANCE and abs(perimeter - ring.arm_perimeter) <= LENGTH_TOLERANCE]
        half = [side for side, (area, perimeter) in terminals.items()
                if abs(area - ring.drain_area / 2) <= AREA_TOLERANCE
                and abs(perimeter - ring.drain_perimeter / 2) <= LENGTH_TOLERANCE]
        if len(arm) != 1 or len(half) != 1 or arm == half:
            out.append(line)
            continue

        found[model] += 1

        # Magic names either terminal first, so the drain is whichever is not the arm
        side = half[0]
        share = {f"a{side}": f"{ring.drain_area / ring.gates:.6g}p",
                 f"p{side}": f"{ring.drain_perimeter / ring.gates:.6g}u"}
        for index, word in enumerate(words[6:], 6):
            key = word.partition("=")[0].lower()
            if key in share:
                words[index] = f"{key}={share[key]}"
        out.append(" ".join(words))
        corrected[model] += 1

    if not devices:
        raise DrainError("the netlist holds no device")
    for ring in rings:
        expected = ring.gates * len(ring.placements)
        if found[ring.model] != expected:
            raise DrainError(f"{found[ring.model]} {ring.model} devices of W {ring.width:g} um, "
                             f"against {expected} gates in {len(ring.placements)} placements of {ring.cell}")
        if corrected[ring.model] % ring.gates:
            raise DrainError(f"{corrected[ring.model]} corrected drains of {ring.cell}, "
                             f"not a multiple of its {ring.gates} gates")
    return out, found, corrected


def main():
    parser = argparse.ArgumentParser(description="Count each shared ring drain once in Magic's flat netlist")
    parser.add_argument("netlist", help="Magic's flat netlist")
    parser.add_argument("gds", help="the layout that it was extracted from")
    parser.add_argument("out")
    parser.add_argument("--ring", action="append", default=[], metavar="CELL=MODEL",
                        help="a ring cell of the layout and the model of its devices")
    arguments = parser.parse_args()

    try:
        try:
            text = Path(arguments.netlist).read_text()
        except OSError as error:
            raise DrainError(f"cannot read {arguments.netlist}: {error.strerror}")
        layout, top = load_gds(arguments.gds)
        rings = []
        for entry in arguments.ring:
            cell, _, model = entry.partition("=")
            if not cell or not model:
                raise DrainError(f"--ring {entry!r} is not CELL=MODEL")
            rings.append(measure_ring(layout, top, cell, model))
        check_shared(layout, top, rings)
        lines, found, corrected = correct(text, rings)
    except DrainError as error:
        print(f"ring_drains: {error}", file=sys.stderr)
        return 1

    note = "* Each ring drain counted once: layout/ring_drains.py on Magic's netlist, " \
           f"rings {', '.join(arguments.ring) or 'none'}"
    lines.insert(1 if lines and lines[0].startswith("*") else 0, note)
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    for ring in rings:
        print(f"{ring.cell}: drain {ring.drain_area:.4f} um2 and {ring.drain_perimeter:.3f} um on {ring.gates} gates "
              f"of {ring.width:g} by {ring.length:g} um, placed {len(ring.placements)} times; "
              f"{found[ring.model]} devices, {corrected[ring.model]} drains set to "
              f"{ring.drain_area / ring.gates:.4f} um2 and {ring.drain_perimeter / ring.gates:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
