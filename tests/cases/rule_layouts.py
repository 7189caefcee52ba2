import klayout.db as db

# KIT LAYERS
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
DBU = 0.001


class Case:
    """Rectangles in um, drawn in a top cell or in a child cell placed by the top cell."""

    def __init__(self):
        self.top = []
        self.child = []
        self.child_origins = []

    def box(self, layer, x1, y1, x2, y2, in_child=False):
        (self.child if in_child else self.top).append((layer, x1, y1, x2, y2))
        return self

    def nplus(self, x, y, width=2.0, height=1.0, in_child=False):
        return self.box("Activ", x, y, x + width, y + height, in_child)

    def tie(self, x, y, size=1.0, contacted=True):
        self.box("Activ", x, y, x + size, y + size)
        self.box("pSD", x - 0.03, y - 0.03, x + size + 0.03, y + size + 0.03)
        if contacted:
            middle_x, middle_y = x + size / 2, y + size / 2
            self.box("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
        return self

    def nwell_nplus(self, x, y):
        self.box("NWell", x - 0.5, y - 0.5, x + 2.5, y + 1.5)
        return self.nplus(x, y)

    def line_pair(self, layer, width, gap, run, x=0.0, y=0.0, other_width=0.2, length=None):
        """A line and its neighbour, both run um long unless the first is given its own length."""
        self.box(layer, x, y, x + width, y + (length or run))
        return self.box(layer, x + width + gap, y, x + width + gap + other_width, y + run)

    def reference_tie(self):
        """An N+ area with a tie 5 um away, far below the metal, for cases about metal only."""
        return self.nplus(0.0, -200.0).tie(5.0, -200.0)

    def place_child(self, x, y):
        self.child_origins.append((x, y))
        return self

    def write(self, path, extra_top=None):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell("rules_case")
        self._draw(layout, top, self.top)
        if self.child:
            child = layout.create_cell("rules_child")
            self._draw(layout, child, self.child)
            for x, y in self.child_origins:
                top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(round(x / DBU), round(y / DBU)))))
        if extra_top:
            self._draw(layout, layout.create_cell(extra_top), [("Metal1", 0.0, 0.0, 1.0, 1.0)])
        layout.write(str(path))
        return path

    @staticmethod
    def _draw(layout, cell, boxes):
        for layer, x1, y1, x2, y2 in boxes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))


# LU.B CASES

def tie_at(distance):
    """An N+ area whose farthest part lies distance um from the only tie, drawn in a child cell."""
    return Case().nplus(0.0, 0.0, in_child=True).place_child(10.0, 20.0).tie(10.0 + distance, 20.0)


def two_areas(near, far, far_first):
    """Two N+ areas 300 um apart, each with its own tie, the worse one drawn first or last."""
    case = Case()
    distances = [far, near] if far_first else [near, far]
    for index, distance in enumerate(distances):
        case.nplus(300.0 * index, 0.0).tie(300.0 * index + distance, 0.0)
    return case


def diagonal():
    """A 1 um N+ square with a tie off its corner, 20.616 um from its farthest corner."""
    return Case().nplus(0.0, 0.0, 1.0, 1.0).tie(13.0, 16.0)


# WIDE-LINE CASES

def gap_case(layer, width, run, gap, other_width=0.2, length=None):
    return Case().reference_tie().line_pair(layer, width, gap, run, other_width=other_width, length=length)


def two_gaps(layer, width, run, small, large, small_first):
    case = Case().reference_tie()
    gaps = [small, large] if small_first else [large, small]
    for index, gap in enumerate(gaps):
        case.line_pair(layer, width, gap, run, x=100.0 * index)
    return case
