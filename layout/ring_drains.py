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
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")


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
    placed: int


# GDS

def number(text):
    """A SPICE value with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise DrainError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def measure_ring(layout, top, cell_name, model):
    """The ring cell's shared drain, its gates and its source arms, and how often the cell is placed."""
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
                arm_areas[0], arm_perimeters[0], placements(layout, top, cell))


def placements(layout, top, cell):
    if cell.cell_index() == top.cell_index():
        return 1
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    found = 0
    while not iterator.at_end():
        found += 1
        iterator.next()
    return found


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
        match = DEVICE.match(line)
        if not match:
            out.append(line)
            continue
        devices += 1
        name, drain_net, _, source_net, _, model, rest = match.groups()
        ring = by_model.get(model)
        if ring is None:
            out.append(line)
            continue
        values = dict(PARAMETER.findall(rest))
        try:
            width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
        except KeyError:
            raise DrainError(f"{name} has no w or l")
        if abs(width - ring.width) > LENGTH_TOLERANCE or abs(length - ring.length) > LENGTH_TOLERANCE:
            out.append(line)
            continue

        if drain_net == source_net:
            found[model] += 1
            out.append(line)  # dummy: both sides on one rail, no junction across it, its diffusion lumped by Magic
            continue
        try:
            terminals = {side: (number(values[f"a{side}"]) * 1e12, number(values[f"p{side}"]) * 1e6)
                         for side in ("d", "s")}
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
        share_area = f"{ring.drain_area / ring.gates:.6g}p"
        share_perimeter = f"{ring.drain_perimeter / ring.gates:.6g}u"
        rest = re.sub(rf"\ba{side}=\S+", f"a{side}={share_area}", rest)
        rest = re.sub(rf"\bp{side}=\S+", f"p{side}={share_perimeter}", rest)
        out.append(line[:match.start(7)] + rest)
        corrected[model] += 1

    if not devices:
        raise DrainError("the netlist holds no device")
    for ring in rings:
        expected = ring.gates * sum(other.placed for other in rings if other.model == ring.model)
        if found[ring.model] != expected:
            raise DrainError(f"{found[ring.model]} {ring.model} devices of W {ring.width:g} um, "
                             f"against {expected} gates in {ring.placed} placements of {ring.cell}")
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
              f"of {ring.width:g} by {ring.length:g} um, placed {ring.placed} times; {found[ring.model]} devices, "
              f"{corrected[ring.model]} drains set to {ring.drain_area / ring.gates:.4f} um2 and "
              f"{ring.drain_perimeter / ring.gates:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
