# Drawing helpers for SG13G2

from collections import defaultdict

import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
}

# metal levels 1 to 6, and the via above each
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]
M1, M2, M3, M4, M5, TM1 = 1, 2, 3, 4, 5, 6

# via size, space and the enclosure drawn around it
VIA_RULES = {1: (0.19, 0.22, 0.05), 2: (0.19, 0.22, 0.05), 3: (0.19, 0.22, 0.05),
             4: (0.19, 0.22, 0.05), 5: (0.42, 0.42, 0.1)}
TOP_ENCLOSURE = 0.42

# smallest pad on each level, from the area and width rules
PAD = {1: 0.38, 2: 0.38, 3: 0.38, 4: 0.38, 5: 0.38, 6: 1.64}

CONTACT, CONTACT_PITCH = 0.16, 0.36


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{snap(value):g}u"


class Term:
    """A straight piece of metal that a route can land on: level, x range, centre line, width."""

    def __init__(self, level, x0, x1, y, width, net):
        self.level, self.x0, self.x1, self.y, self.width, self.net = level, x0, x1, y, width, net

    def mid(self):
        return snap((self.x0 + self.x1) / 2)


class Canvas:
    """The top cell, with every metal shape drawn by a helper kept per net for the short check."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.nets = defaultdict(list)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1, net=None):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layer(name)).insert(box)
        if net is not None:
            self.nets[name, net].append(box)
        return box

    def metal(self, level, x0, y0, x1, y1, net):
        return self.box(METALS[level], x0, y0, x1, y1, net)

    # straight wires, with ends extended by half the width so that corners fill
    def hwire(self, level, y, x0, x1, width, net):
        half = width / 2
        return self.metal(level, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net)

    def vwire(self, level, x, y0, y1, width, net):
        half = width / 2
        return self.metal(level, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net)

    def via_array(self, level, x, y, columns, rows):
        size, space, _ = VIA_RULES[level]
        if columns > 3 and rows > 3 and level < 5:
            space = 0.29
        pitch = size + space
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                self.box(VIAS[level], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        return (columns * size + (columns - 1) * space, rows * size + (rows - 1) * space)

    def stack(self, x, y, low, high, net, pads=True):
        """Vias from metal low to metal high at (x, y), with pads on the levels between (and on the ends unless pads is off)."""
        low, high = min(low, high), max(low, high)
        for level in range(low, high):
            width, height = self.via_array(level, x, y, 1, 1)
            enclosure = VIA_RULES[level][2]
            for pad_level, pad_enclosure in ((level, enclosure), (level + 1, TOP_ENCLOSURE if level == 5 else enclosure)):
                if pad_level in (low, high) and not pads:
                    continue
                half_x = max(width / 2 + pad_enclosure, PAD[pad_level] / 2)
                half_y = max(height / 2 + pad_enclosure, PAD[pad_level] / 2)
                self.metal(pad_level, x - half_x, y - half_y, x + half_x, y + half_y, net)

    def land(self, term, x, level, net=None, **options):
        """Vias from a terminal at x up (or down) to level."""
        self.stack(x, term.y, term.level, level, net or term.net, **options)

    def contacts(self, x0, y0, x1, y1):
        """As many contacts as fit in the box, centred."""
        columns = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        for column in range(columns):
            for row in range(rows):
                cx = (x0 + x1) / 2 + (column - (columns - 1) / 2) * CONTACT_PITCH
                cy = (y0 + y1) / 2 + (row - (rows - 1) / 2) * CONTACT_PITCH
                self.box("Cont", cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)

    def label(self, level, x, y, text):
        number, _ = LAYERS[METALS[level]]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params, x, y, rotation=0):
        """One IHP PCell placed at (x, y); returns its shapes by layer, in the top cell's coordinates."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} could not be made from {params}")
        trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        found = {}
        for name_of_layer, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            boxes = set()
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                if not shapes.shape().is_text():
                    box = shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(trans)
                    boxes.add((snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)))
                shapes.next()
            found[name_of_layer] = sorted(boxes)
        return found

    def shorts(self):
        """Pairs of nets whose drawn metal touches on one level."""
        found = []
        by_level = defaultdict(dict)
        for (name, net), boxes in self.nets.items():
            region = pya.Region()
            for box in boxes:
                region.insert(box.to_itype(self.layout.dbu))
            by_level[name][net] = region.merged()
        for name, regions in by_level.items():
            nets = sorted(regions)
            for index, net in enumerate(nets):
                for other in nets[index + 1:]:
                    touching = regions[net].interacting(regions[other])
                    if not touching.is_empty():
                        where = touching.bbox().center().to_dtype(self.layout.dbu)
                        found.append(f"{name}: {net} touches {other} near ({where.x:g}, {where.y:g})")
        return found
