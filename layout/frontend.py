# Front-end layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import M1, M2, M3, M4, M5, Canvas, snap  # noqa: E402
from parts import end_term, mim_cap, mos_row, resistor, tap  # noqa: E402

OUTPUT = "build/layout/frontend.gds"

# Sizes as in ip/frontend.sp, ip/chopper.sp and ip/fe_amp.sp: kind, W and L (um), and the fingers drawn.
# LVS compares W and L only, so the gate capacitors db1, db2 and dbo have fewer, wider fingers than their ng.
MOS = {
    # source select and chop switches
    "sin_n": ("nmos", 40, 0.13, 4),
    "sin_p": ("pmos", 40, 0.13, 4),
    "sref_n": ("nmos", 40, 0.13, 4),
    "sref_p": ("pmos", 160, 0.13, 16),
    "scm_n": ("nmos", 40, 0.13, 4),
    "scm_p": ("pmos", 160, 0.13, 16),
    "bal": ("nmos", 70, 0.13, 7),
    "chop_n": ("nmos", 80, 0.13, 8),
    "chop_p": ("pmos", 100, 0.13, 10),
    "bias_n": ("nmos", 100, 0.13, 10),
    "bias_p": ("pmos", 80, 0.13, 8),
    # chop drivers, refill and keeper
    "drv1p": ("pmos", 10, 0.3, 1),
    "drv1n": ("nmos", 3, 0.5, 1),
    "drv1m": ("nmos", 3, 0.5, 1),
    "drv1o": ("nmos", 3, 0.5, 1),
    "drv2p": ("pmos", 10, 0.3, 1),
    "drv2n": ("nmos", 2, 0.5, 1),
    "drv2m": ("nmos", 2, 0.5, 1),
    "drv2o": ("nmos", 2, 0.5, 1),
    "fill_b": ("pmos", 1, 0.5, 1),
    "fill_t": ("pmos", 1, 0.5, 1),
    "keep": ("pmos", 0.5, 2, 1),
    # select and gain logic on VQ
    "ii1p": ("pmos", 2, 0.13, 1),
    "ii1n": ("nmos", 1, 0.13, 1),
    "ii2p": ("pmos", 2, 0.13, 1),
    "ii2n": ("nmos", 1, 0.13, 1),
    "ir1p": ("pmos", 2, 0.13, 1),
    "ir1n": ("nmos", 1, 0.13, 1),
    "ir2p": ("pmos", 2, 0.13, 1),
    "ir2n": ("nmos", 1, 0.13, 1),
    "nor1p": ("pmos", 4, 0.13, 1),
    "nor2p": ("pmos", 4, 0.13, 1),
    "nor1n": ("nmos", 1, 0.13, 1),
    "nor2n": ("nmos", 1, 0.13, 1),
    "im1p": ("pmos", 2, 0.13, 1),
    "im1n": ("nmos", 1, 0.13, 1),
    "ig1p": ("pmos", 2, 0.13, 1),
    "ig1n": ("nmos", 1, 0.13, 1),
    "ig2p": ("pmos", 2, 0.13, 1),
    "ig2n": ("nmos", 1, 0.13, 1),
    "ig3p": ("pmos", 2, 0.13, 1),
    "ig3n": ("nmos", 1, 0.13, 1),
    "ig4p": ("pmos", 2, 0.13, 1),
    "ig4n": ("nmos", 1, 0.13, 1),
    # gain switches
    "g51n": ("nmos", 240, 0.13, 24),
    "g51p": ("pmos", 240, 0.13, 24),
    "g13n": ("nmos", 40, 0.13, 4),
    "g13p": ("pmos", 40, 0.13, 4),
    # amplifier
    "mbias": ("nmos", 9, 1, 1),
    "tail": ("nmos", 540, 1, 60),
    "m1": ("nmos", 250, 0.5, 25),
    "m2": ("nmos", 250, 0.5, 25),
    "mp1": ("pmos", 400, 2, 40),
    "mp2": ("pmos", 400, 2, 40),
    "mpc1": ("pmos", 200, 0.3, 20),
    "mpc2": ("pmos", 200, 0.3, 20),
    "mcg1": ("pmos", 640, 0.5, 64),
    "mcg2": ("pmos", 640, 0.5, 64),
    "mn1": ("nmos", 40, 2, 4),
    "mn2": ("nmos", 40, 2, 4),
    "mo": ("nmos", 60, 2, 6),
    "mpl": ("pmos", 150, 1, 15),
    "sb1": ("nmos", 9, 1, 1),
    "sc1": ("nmos", 9, 1, 1),
    "pb1": ("pmos", 11.6, 2, 2),
    "db1": ("pmos", 200, 10, 8),
    "sb2": ("nmos", 4.5, 1, 1),
    "sc2": ("nmos", 4.5, 1, 1),
    "pb2": ("pmos", 0.9, 2, 1),
    "db2": ("pmos", 200, 10, 8),
    "sbo": ("nmos", 4.5, 1, 1),
    "sco": ("nmos", 4.5, 1, 1),
    "pbo": ("pmos", 10, 1, 1),
    "dbo": ("pmos", 50, 10, 2),
}

# Feedback string of rppd units: unit W and L (um), then units from VCM to tap51, tap51 to mid2,
# mid2 to tap13 (with the shunt in parallel), tap13 to OUT.
STRING_UNIT = (4.0, 2.0)
STRING = {"tap51": 1, "mid2": 2, "tap13": 1, "shunt": 12, "out": 47}
STRING_ROWS = 3

# Other resistors: kind, W, L, bends, as in the schematic.
RESISTORS = {
    "rres": ("rhigh", 0.5, 74, 29),
    "rbf": ("rhigh", 0.5, 184, 9),
    "rbf2": ("rhigh", 0.5, 184, 9),
    "rz": ("rppd", 1, 5, 0),
}

# MIM capacitors: side of the schematic's square cap_cmim (um), top and bottom plate nets. Each one is
# drawn as 2 x 2 units of half the side.
MIMS = {
    "cres_b1": (57.7, "reservoir_b", "VSS"),
    "cres_b2": (57.7, "reservoir_b", "VSS"),
    "cres_t1": (57.7, "reservoir_t", "VSS"),
    "cres_t2": (57.7, "reservoir_t", "VSS"),
    "cvcm": (51.6, "VCM", "VSS"),
    "cbf": (57.7, "nbias", "VSS"),
    "cbf2": (36.5, "nsink", "VSS"),
    "cc1": (61, "zero", "OUT"),
    "cc2": (61, "zero", "OUT"),
    "cl1": (57.7, "OUT", "VSS"),
    "cl2": (57.7, "OUT", "VSS"),
}


# MIM bank, columns from the left, rows from the bottom (None leaves a place empty).
BANK = [["cres_b1", "cres_t1", None], ["cres_b2", "cres_t2", "cvcm"], ["cc1", "cl1", "cl2"], ["cc2", "cbf", "cbf2"]]

# Block origins and gaps (um). The gain switches follow the chopper row and the amplifier the gain
# switches, so that a resize moves them.
CHOPPER = (0, 0)
GAIN_GAP = 6.0
AMP_GAP = 3.0
STRING_AT = (0, 46)
RRES_AT = (0.5, 64)
BANK_AT = (0, 148)
PIN_X = -3.0


def finger(name):
    kind, width, length, count = MOS[name]
    each = width / count
    if abs(each * 100 - round(each * 100)) > 1e-6:
        raise ValueError(f"{name}: {width} um in {count} fingers is no multiple of 10 nm a finger")
    return kind, length, round(each, 3), count


def spec(*names):
    """kind, L, finger width and total fingers of devices drawn together in one PCell."""
    found = {finger(name)[:3] for name in names}
    if len(found) != 1:
        raise ValueError(f"{names} differ in kind, length or finger width: {found}")
    return (*found.pop(), sum(finger(name)[3] for name in names))


def alternate(count, outer, inner):
    """Stripe nets for count fingers of one device: outer, inner, outer, ..."""
    return [outer if index % 2 == 0 else inner for index in range(count + 1)]


def row(cv, names, x, y, gates, stripes, **options):
    kind, length, width, count = spec(*names)
    dummies = sum(1 for gate in gates if gate.startswith("*"))
    if len(gates) - dummies != count:
        raise ValueError(f"{names}: {len(gates) - dummies} fingers drawn, {count} in the table")
    return mos_row(cv, kind, x, y, length, width, gates, stripes, **options)


def interleave(owners, drains, gate_nets, source, dummies=True):
    """Gates and stripes for fingers that share a source, each drain stripe between two fingers of one device.

    owners lists each finger's device, left to right; drains and gate_nets map a device to its nets. With
    dummies, a shorted finger is added at each end on the net of the outer stripe.
    """
    first_run = next((index for index, owner in enumerate(owners) if owner != owners[0]), len(owners))
    stripes = [source if first_run % 2 == 0 else drains[owners[0]]]
    for index, owner in enumerate(owners):
        stripes.append(drains[owner] if stripes[-1] == source else source)
        if stripes[-1] != source and index + 1 < len(owners) and drains[owners[index + 1]] != stripes[-1]:
            raise ValueError(f"finger {index + 1} of {owners} would share a drain stripe with another device")
    gates = [gate_nets[owner] for owner in owners]
    if dummies:
        gates = ["*" + stripes[0]] + gates + ["*" + stripes[-1]]
        stripes = [stripes[0]] + stripes + [stripes[-1]]
    return gates, stripes


def centroid_order(count_a, count_b):
    """Finger owners of two equal devices that share a source, in runs of two about a common centroid.

    An odd count puts a single finger of each device at the two ends.
    """
    if count_a != count_b:
        raise ValueError(f"the two devices need equal finger counts, not {count_a} and {count_b}")
    if count_a % 2:
        return ["A"] + ["B", "B", "A", "A"] * (count_a // 2) + ["B"]
    runs = (["A", "B", "B", "A"] * count_a)[:count_a]
    return [owner for owner in runs for _ in range(2)]


def string_chain():
    """The units in the order they are laid, each as (node at its start, node at its end, chain)."""
    units, node = [], "VCM"
    for target in ("tap51", "mid2", "tap13", "out"):
        for index in range(STRING[target]):
            end = ("OUT" if target == "out" else target) if index == STRING[target] - 1 else f"{target}_{index}"
            units.append((node, end, "main"))
            node = end
    node = "mid2"
    for index in range(STRING["shunt"]):
        end = "tap13" if index == STRING["shunt"] - 1 else f"shunt_{index}"
        units.append((node, end, "shunt"))
        node = end
    return units


def draw_string(cv, x, y):
    """Serpentine of unit rppd in rows, a shorted dummy at each row end. Returns the terminals of named nodes."""
    width, length = STRING_UNIT
    units = string_chain()
    per_row = -(-len(units) // STRING_ROWS)
    pitch_x, pitch_y = width + 0.9, length + 2.4
    nodes = {}
    placed = []

    # place units and dummies
    for row in range(STRING_ROWS):
        for slot in (0, per_row + 1):
            ends = resistor(cv, "rppd", x + slot * pitch_x, y + row * pitch_y, width, length)
            low, high = sorted((end_term(box) for box in ends), key=lambda term: term.y)
            cv.metal(M1, low.x0, low.y - low.width / 2, low.x1, high.y + high.width / 2, "VSS")
            if row:
                cv.metal(M1, low.x0, low.y - pitch_y, low.x1, low.y, "VSS")
    for index, (start, end, chain) in enumerate(units):
        row, column = divmod(index, per_row)
        slot = column + 1 if row % 2 == 0 else per_row - column
        boxes = resistor(cv, "rppd", x + slot * pitch_x, y + row * pitch_y, width, length)
        ends = sorted((end_term(box) for box in boxes), key=lambda term: term.y)
        previous = placed[-1] if placed else None
        if previous is None or previous["chain"] != chain or previous["end"] != start:
            entry = "bottom"
        elif previous["row"] == row:
            entry = previous["exit"]
        else:
            entry = "bottom"
        exit_side = "top" if entry == "bottom" else "bottom"
        bars = {"bottom": ends[0], "top": ends[-1]}
        for node, side in ((start, entry), (end, exit_side)):
            bars[side].net = node
            nodes.setdefault(node, []).append(bars[side])
        if previous and previous["chain"] == chain and previous["end"] == start:
            other = previous["bars"][previous["exit"]]
            if previous["row"] == row:
                mine = bars[entry]
                cv.metal(M1, min(other.x0, mine.x0), mine.y - mine.width / 2, max(other.x1, mine.x1),
                         mine.y + mine.width / 2, start)
            else:
                if previous["exit"] != "top":
                    raise ValueError("the string needs an odd number of units a row")
                mine = bars["bottom"]
                cv.metal(M1, mine.x0, other.y, mine.x1, mine.y, start)
        placed.append({"chain": chain, "end": end, "row": row, "exit": exit_side, "bars": bars})

    # substrate ties under the first row, joined to the dummy columns
    rail = tap(cv, "p", x - 0.2, x + (per_row + 2) * pitch_x - 0.7, y - 1.67, "VSS")
    for slot in (0, per_row + 1):
        left = x + slot * pitch_x + 0.02
        cv.metal(M1, left, rail.y, left + width - 0.04, y - 0.13, "VSS")
    return nodes, rail


def draw_gain(cv, x, y):
    """Gain switches: NMOS row over a substrate tie, PMOS row in a well on VCM. y is the tie's lower edge."""
    base = y + 1.2
    rows = {}
    left = x + 0.5
    for name, tap_net, gate in (("g51n", "tap51", "g51_t"), ("g13n", "tap13", "g13_t")):
        count = finger(name)[3]
        rows[name] = row(cv, [name], left, base, [gate] * count, alternate(count, tap_net, "inn"), slots=[tap_net, "inn"])
        left = rows[name].right + 1.0
    nmos_top = max(r.top for r in rows.values())
    pbase = nmos_top + 0.5 + 0.66
    left = x + 0.5
    for name, tap_net, gate in (("g51p", "tap51", "g51_b"), ("g13p", "tap13", "g13_b")):
        count = finger(name)[3]
        rows[name] = row(cv, [name], left, pbase, [gate] * count, alternate(count, tap_net, "inn"), slots=[tap_net, "inn"],
                         bottom=[gate])
        left = rows[name].right + 1.0
    ptop = max(r.top_edge for r in (rows["g51p"], rows["g13p"]))
    right = max(r.right for r in rows.values()) + 3.0
    ties = {"p": tap(cv, "p", x, right, y, "VSS"), "n": tap(cv, "n", x, right, ptop + 0.5, "VCM")}
    cv.box("NWell", x - 0.31, nmos_top + 0.5, right + 0.31, ptop + 0.5 + 0.44 + 0.31)

    # join the inn buses of each row
    for first, second in (("g51n", "g13n"), ("g51p", "g13p")):
        a, b = rows[first].buses["inn"], rows[second].buses["inn"]
        cv.metal(M2, a.x1 - 0.1, a.y - a.width / 2, b.x0 + 0.1, a.y + a.width / 2, "inn")
    return rows, ties


class Channel:
    """Metal4 tracks along a channel, reached from terminals by Metal3 stubs."""

    def __init__(self, cv, y, nets, pitch=0.6, width=0.3):
        self.cv, self.width = cv, width
        self.y = {net: snap(y + index * pitch) for index, net in enumerate(nets)}
        self.spans = {}

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def stub(self, term, x, net=None):
        """Metal3 from a terminal at x to its track; the terminal's own metal is stretched to x if short of it."""
        net = net or term.net
        if not term.x0 <= x <= term.x1:
            self.cv.hwire(term.level, term.y, term.x1 if x > term.x1 else term.x0, x, term.width, net)
        self.cv.land(term, x, M3, net)
        self.cv.vwire(M3, x, term.y, self.y[net], self.width, net)
        self.drop(x, net)

    def drop(self, x, net):
        """A via from a Metal3 line that crosses the channel at x."""
        self.cv.stack(x, self.y[net], M3, M4, net)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.spans.items():
            self.cv.hwire(M4, self.y[net], low, high, self.width, net)


def pcell_width(names):
    _, length, _, count = spec(*names)
    return count * (length + 0.38) + 0.3


def draw_chopper(cv, x, y):
    """Select logic, chop drivers and switches in one row pair around a channel of control tracks.

    NMOS tops are aligned under the channel and PMOS bottoms over it, so that every gate strap faces the
    channel. y is the lower edge of the substrate tie under the row.
    """
    tracks = ["SEL_IN", "SEL_REF", "G13", "CHOP", "sel_in_b", "sel_in_t", "sel_ref_b", "sel_ref_t",
              "sel_cm_t", "sel_cm_b", "chop_b", "chop_t", "reservoir_t", "VQ"]
    tallest = max(finger(name)[2] for name in ("sin_n", "sref_n", "scm_n", "bal", "chop_n", "bias_n", "drv1n", "drv2n"))
    top_n = snap(y + 0.44 + 1.2 + tallest)
    jog = (top_n + 1.05, top_n + 1.65)
    channel = Channel(cv, top_n + 2.35, tracks)
    base_p = snap(max(channel.y.values()) + 0.15 + 0.5 + 0.66)
    rows, wells = {}, {}

    def nmos(key, names, left, gates, stripes, **options):
        rows[key] = row(cv, names, left, top_n - spec(*names)[2], gates, stripes, **options)
        return rows[key]

    def pmos(key, names, left, gates, stripes, **options):
        rows[key] = row(cv, names, left, base_p, gates, stripes, bottom=[gates[0]], **options)
        return rows[key]

    # select and gain logic: (pmos, nmos, input, output)
    logic = [("ii1p", "ii1n", "SEL_IN", "sel_in_b"), ("ii2p", "ii2n", "sel_in_b", "sel_in_t"),
             ("ir1p", "ir1n", "SEL_REF", "sel_ref_b"), ("ir2p", "ir2n", "sel_ref_b", "sel_ref_t"),
             ("nor1p", "nor1n", "SEL_IN", "nor_mid"), ("nor2p", "nor2n", "SEL_REF", "sel_cm_t"),
             ("im1p", "im1n", "sel_cm_t", "sel_cm_b"), ("ig1p", "ig1n", "G13", "g13_b"),
             ("ig2p", "ig2n", "g13_b", "g13_t"), ("ig3p", "ig3n", "g13_t", "g51_t"), ("ig4p", "ig4n", "g51_t", "g51_b")]
    left = x + 1.0
    columns = []
    for pname, nname, gate, out in logic:
        n_out = "sel_cm_t" if nname.startswith("nor") else out
        p_stripes = ["nor_mid", "sel_cm_t"] if pname == "nor2p" else ["VQ", out]
        p_slots = ["sel_cm_t", "nor_mid"] if pname == "nor2p" else p_stripes
        nrow = nmos(nname, [nname], left, [gate], ["VSS", n_out], slots=["VSS", n_out])
        prow = pmos(pname, [pname], left, [gate], p_stripes, slots=p_slots)
        columns.append((nrow, prow, gate, out))
        left += 2.0
    logic_right = left - 2.0 + 0.81
    wells["VQ"] = (x + 1.0 - 0.31, logic_right + 0.31)

    # chop drivers: stacked pull-downs, and PMOS on the two reservoirs
    # The stacks sit between the PMOS columns so that no two Metal3 stubs share an x in the channel.
    left = logic_right + 3.0
    pmos("drv1p", ["drv1p"], left, ["CHOP"], ["reservoir_b", "chop_b"])
    pmos("fill_b", ["fill_b"], left + 2.6, ["chop_b"], ["reservoir_b", "CHOP"])
    pmos("keep", ["keep"], left + 5.0, ["reservoir_t"], ["reservoir_b", "reservoir_t"], buses="above")
    nmos("drv1", ["drv1n", "drv1m", "drv1o"], left + 4.5, ["CHOP"] * 3, ["chop_b", "stack_b1", "stack_b2", "VSS"])
    nmos("drv2", ["drv2n", "drv2m", "drv2o"], left + 8.0, ["chop_b"] * 3, ["chop_t", "stack_t1", "stack_t2", "VSS"])
    wells["reservoir_b"] = (left - 0.31, rows["keep"].right + 0.31)
    left = rows["keep"].right + 0.31 + 1.8 + 0.31 + 0.2
    pmos("drv2p", ["drv2p"], left, ["chop_b"], ["reservoir_t", "chop_t"])
    pmos("fill_t", ["fill_t"], left + 2.6, ["chop_t"], ["reservoir_t", "chop_b"])
    wells["reservoir_t"] = (left - 0.31, rows["fill_t"].right + 1.5)

    # switches: (nmos, pmos, outer net, inner net, nmos gate, pmos gate)
    left = wells["reservoir_t"][1] + 1.8 + 0.31 + 0.5
    switches = [("sin_n", "sin_p", "VIN", "src", "sel_in_t", "sel_in_b"),
                ("sref_n", "sref_p", "VREF", "src", "sel_ref_t", "sel_ref_b"),
                ("scm_n", "scm_p", "VCM", "src", "sel_cm_t", "sel_cm_b"),
                ("bal", None, "src", "src", "VQ", None),
                ("chop_n", "chop_p", "src", "amp_p", "chop_t", "chop_b"),
                ("bias_n", "bias_p", "VCM", "amp_p", "chop_b", "chop_t")]
    switch_left = left - 0.31
    for nname, pname, outer, inner, ngate, pgate in switches:
        slot_list = [outer if outer != "src" else None, "src" if "src" in (outer, inner) else None,
                     "amp_p" if inner == "amp_p" else None]
        count = finger(nname)[3]
        nmos(nname, [nname], left, [ngate] * count, alternate(count, outer, inner), slots=slot_list)
        width = rows[nname].right - rows[nname].left
        if pname:
            count = finger(pname)[3]
            pmos(pname, [pname], left, [pgate] * count, alternate(count, outer, inner), slots=slot_list)
            width = max(width, rows[pname].right - rows[pname].left)
        left += width + 1.5
    wells["VCM"] = (switch_left, left - 1.5 + 0.31)
    right = left

    # substrate tie under the row, well ties over each well
    ties = {"VSS": tap(cv, "p", x, right, y, "VSS")}
    for net, (low, high) in wells.items():
        members = [r for r in rows.values() if r.base == base_p and low <= r.left <= high]
        top = max(r.top for r in members)
        ties[net] = tap(cv, "n", low + 0.31, high - 0.31, top + 0.5, net)
        cv.box("NWell", low, base_p - 1.0, high, top + 0.5 + 0.44 + 0.31)

    # sources of the logic and drivers tied straight to their rails
    for key, r in rows.items():
        for strip, net in zip(r.strips, r.stripes):
            if net == "VSS" and r.top_edge <= top_n + 0.01:
                cv.metal(M1, strip - 0.08, ties["VSS"].y, strip + 0.08, r.base + 0.1, net)
            elif net in ("VQ", "reservoir_b", "reservoir_t") and r.base == base_p and ties[net].x0 < strip < ties[net].x1:
                cv.metal(M1, strip - 0.08, r.top_edge - 0.1, strip + 0.08, ties[net].y, net)
    return rows, ties, channel, columns, jog


def route_chopper(cv, chopper):
    """Wires inside the chopper row. Returns the Metal3 ends left for the routes outside it."""
    rows, ties, channel, columns, jog = chopper
    ends = {}
    below = ties["VSS"].y - 1.5
    above = ties["VCM"].y + 1.2

    # logic: gate joins, output joins, inputs from the previous column or a track
    previous = None
    for index, (nrow, prow, gate, out) in enumerate(columns):
        level = jog[index % 2]
        centre = snap(sum(nrow.fingers[0]) / 2)
        drain = nrow.strips[1]
        cv.metal(M1, centre - 0.13, nrow.gates[gate].y, centre + 0.13, prow.gates[gate].y, gate)
        if previous and previous[1] == gate:
            cv.stack(previous[0], level, M3, M2, gate)
            cv.hwire(M2, level, previous[0], centre, 0.2, gate)
            cv.stack(centre, level, M2, M1, gate)
        else:
            start = centre - 0.55
            cv.hwire(M1, channel.y[gate], start, centre, 0.26, gate)
            cv.stack(start, channel.y[gate], M1, M4, gate)
            channel.reach(gate, start)
        if out == "nor_mid":
            cv.land(nrow.buses["sel_cm_t"], drain, M3)
            level = jog[(index + 1) % 2]
            cv.vwire(M3, drain, nrow.buses["sel_cm_t"].y, level, 0.3, "sel_cm_t")
            cv.stack(drain, level, M3, M2, "sel_cm_t")
            target = nrow.strips[1] + 2.0
            cv.hwire(M2, level, drain, target, 0.2, "sel_cm_t")
            cv.stack(target, level, M2, M3, "sel_cm_t")
            bridge = prow.buses["nor_mid"]
            cv.hwire(M2, bridge.y, bridge.x1 - 0.1, drain + 2.0 - 0.51, bridge.width, "nor_mid")
            previous = None
            continue
        low, high = nrow.buses[out], prow.buses[out]
        cv.land(low, drain, M3)
        cv.land(high, drain, M3)
        bottom = below if out.startswith("g") else low.y
        cv.vwire(M3, drain, bottom, high.y, 0.3, out)
        if out.startswith("g"):
            ends[out] = (drain, below)
        if out in channel.y:
            channel.drop(drain, out)
        previous = (drain, out)

    # VQ down from its tie to the channel, between the first two columns
    supply = snap(columns[0][0].left + 1.25)
    cv.land(ties["VQ"], supply, M3, "VQ")
    cv.vwire(M3, supply, ties["VQ"].y, channel.y["VQ"], 0.3, "VQ")
    channel.drop(supply, "VQ")

    # chop drivers, each stub at its own x: (device, net, x from the device's left edge)
    for key, net, offset in (("drv1", "chop_b", 0.15), ("drv1", "CHOP", 1.2), ("drv2", "chop_t", 0.15),
                             ("drv2", "chop_b", 1.2), ("drv1p", "CHOP", 0.49), ("drv1p", "chop_b", 1.6),
                             ("fill_b", "chop_b", 0.59), ("fill_b", "CHOP", 1.25), ("keep", "reservoir_t", 1.34),
                             ("drv2p", "chop_b", 0.49), ("drv2p", "chop_t", 1.6), ("fill_t", "chop_t", 0.59),
                             ("fill_t", "chop_b", 1.25)):
        r = rows[key]
        term = r.gates.get(net) or r.buses[net]
        channel.stub(term, snap(r.left + offset))
    keep, tie = rows["keep"], ties["reservoir_t"]
    drop = snap(rows["fill_t"].right + 0.8)
    cv.land(keep.buses["reservoir_t"], keep.strips[1], M3)
    cv.vwire(M3, keep.strips[1], keep.buses["reservoir_t"].y, above, 0.3, "reservoir_t")
    cv.hwire(M4, above, keep.strips[1], drop, 0.3, "reservoir_t")
    cv.stack(keep.strips[1], above, M3, M4, "reservoir_t")
    cv.stack(drop, above, M3, M4, "reservoir_t")
    cv.vwire(M3, drop, channel.y["reservoir_t"], above, 0.3, "reservoir_t")
    cv.land(tie, drop, M3)
    channel.drop(drop, "reservoir_t")

    # switches: gate stubs, and the joins of each net across the channel
    for nname, pname in (("sin_n", "sin_p"), ("sref_n", "sref_p"), ("scm_n", "scm_p"), ("bal", None),
                         ("chop_n", "chop_p"), ("bias_n", "bias_p")):
        nrow = rows[nname]
        for net, term in nrow.gates.items():
            channel.stub(term, snap(nrow.left + 0.75))
        if pname:
            prow = rows[pname]
            for net, term in prow.gates.items():
                channel.stub(term, snap(prow.left + 1.6))
            outer = nrow.stripes[0]
            if outer in ("VIN", "VREF", "VCM"):
                x = nrow.strips[0]
                cv.land(nrow.buses[outer], x, M3)
                cv.land(prow.buses[outer], x, M3)
                top = ties["VCM"].y if outer == "VCM" else above
                cv.vwire(M3, x, nrow.buses[outer].y, top, 0.3, outer)
                if outer == "VCM":
                    cv.land(ties["VCM"], x, M3)
                else:
                    ends[outer] = (x, above)

    # src and AMP_P lines along each row, joined across the channel
    for net, names in (("src", ["sin", "sref", "scm", "chop"]), ("amp_p", ["chop", "bias"])):
        for side in ("_n", "_p"):
            terms = [rows[name + side].buses[net] for name in names]
            cv.hwire(M2, terms[0].y, terms[0].x0 + 0.1, terms[-1].x1 - 0.1, terms[0].width, net)
    src_low = rows["sin_n"].buses["src"]
    bal = rows["bal"]
    x = snap(bal.left + 2.5)
    cv.land(src_low, x, M3)
    cv.land(rows["sin_p"].buses["src"], x, M3)
    cv.vwire(M3, x, src_low.y, rows["sin_p"].buses["src"].y, 0.3, "src")
    x = snap((rows["chop_p"].right + rows["bias_p"].left) / 2)
    low, high = rows["chop_n"].buses["amp_p"], rows["chop_p"].buses["amp_p"]
    cv.land(low, x, M3)
    cv.land(high, x, M3)
    cv.vwire(M3, x, low.y, above, 0.3, "amp_p")
    ends["amp_p"] = (x, above)
    channel.draw()
    return ends


def amp_reach():
    """How far the amplifier reaches left of its axis, from the sizes in the table."""
    _, length, _, count = spec("m1", "m2")
    pair = (count + 2) * (length + 0.38) + 0.3
    half = pcell_width(["mn1", "mn2"]) / 2
    lower = max(pcell_width(["tail"]) / 2, pair / 2, half + 15.83) + 2.5 + 2.5
    folding = 1.25 + pcell_width(["mcg1"]) + 0.31
    supply = max(pcell_width(["mp1", "mp2"]) / 4, (pcell_width(["db1"]) + 2.0 + pcell_width(["dbo"])) / 2,
                 pcell_width(["db2"]) / 2, half + 15.53) + 2.5 + 0.31
    return max(lower, folding, supply)


def draw_amp(cv, cx, y):
    """The folded-cascode amplifier in rows around a vertical axis at cx, NMOS below, PMOS above.

    y is the lower edge of the bottom substrate tie. Returns the rows and the ties.
    """
    rows, ties = {}, {}

    def place(key, names, left, base, gates, stripes, **options):
        rows[key] = row(cv, names, snap(cx + left), snap(base), gates, stripes, **options)
        return rows[key]

    def width(names):
        return pcell_width(names)

    # tail, gate strap underneath
    levels = {"VSS0": y}
    base = y + 1.5
    count = finger("tail")[3]
    tail = place("tail", ["tail"], -width(["tail"]) / 2, base, ["nbias"] * count, alternate(count, "VSS", "tail"),
                 slots=["VSS", "tail"], widths={"VSS": 1.0, "tail": 1.0}, bottom=["nbias"])

    # input pair, common centroid with a dummy at each end
    base = tail.top_edge + 1.7
    order = centroid_order(finger("m1")[3], finger("m2")[3])
    gates, stripes = interleave(order, {"A": "fold1", "B": "fold2"}, {"A": "amp_p", "B": "inn"}, "tail")
    pair = place("pair", ["m1", "m2"], -(len(gates) * 0.88 + 0.3) / 2, base, gates, stripes,
                 slots=["tail", "fold1", "fold2"], bottom=["inn"])
    levels["VSS1"] = pair.top + 0.45

    # mirror, output driver and the bias sinks
    base = levels["VSS1"] + 0.44 + 1.2
    order = centroid_order(finger("mn1")[3], finger("mn2")[3])
    gates, stripes = interleave(order, {"A": "nmir", "B": "stage1"}, {"A": "nmir", "B": "nmir"}, "VSS", dummies=False)
    half = width(["mn1", "mn2"]) / 2
    place("mirror", ["mn1", "mn2"], -half, base, gates, stripes, slots=["VSS", "nmir", "stage1"])
    count = finger("mo")[3]
    place("mo", ["mo"], half + 2.33, base, ["stage1"] * count, alternate(count, "VSS", "OUT"), slots=["VSS", "OUT"])
    for key, names, left, drain in (("sink1", ["sb1", "sc1"], -half - 11.33, "pb1"),
                                    ("sink2", ["sb2", "sc2"], -half - 15.83, "pb2"),
                                    ("sinko", ["sbo", "sco"], rows["mo"].right - cx + 13.42, "pbo")):
        place(key, names, left, base, ["nsink", "VCM"], ["VSS", key.replace("sink", "sk"), drain], bottom=["nsink"])
    place("mbias", ["mbias"], rows["mo"].right - cx + 7.92, base, ["IBIAS"], ["VSS", "IBIAS"])
    top_n = max(r.top for r in rows.values())
    kind, w, l, bends = RESISTORS["rz"]
    boxes = resistor(cv, kind, rows["mo"].right + 2.92, base + 1.05, w, l, bends)
    ties["rz"] = sorted((end_term(box) for box in boxes), key=lambda term: term.y)

    # folding devices, each in its own well on its source
    base = top_n + 2.35
    count = finger("mcg1")[3]
    place("mcg1", ["mcg1"], -1.25 - width(["mcg1"]), base, ["tail"] * count, alternate(count, "fold1", "stage1"),
          slots=["fold1", "stage1"], bottom=["tail"])
    place("mcg2", ["mcg2"], 1.25, base, ["tail"] * count, alternate(count, "fold2", "nmir"), slots=["fold2", "nmir"],
          bottom=["tail"])
    for key, net in (("mcg1", "fold1"), ("mcg2", "fold2")):
        r = rows[key]
        ties[net] = tap(cv, "n", r.left, r.right, r.top_edge + 0.5, net)
        cv.box("NWell", r.left - 0.31, base - 1.0, r.right + 0.31, ties[net].y + 0.22 + 0.31)
    well_top = ties["fold1"].y + 0.22 + 0.31

    # cascodes, output load and the bias diodes, in the supply well
    base = well_top + 1.8 + 1.3
    count = finger("mpc1")[3]
    place("mpc1", ["mpc1"], -1.5 - width(["mpc1"]), base, ["pb2"] * count, alternate(count, "src1", "fold1"),
          slots=["src1", "fold1"], bottom=["pb2"])
    place("mpc2", ["mpc2"], 1.5, base, ["pb2"] * count, alternate(count, "src2", "fold2"), slots=["src2", "fold2"],
          bottom=["pb2"])
    count = finger("mpl")[3]
    place("mpl", ["mpl"], rows["mpc2"].right - cx + 2.1, base, ["pbo"] * count, alternate(count, "VDD", "OUT"),
          slots=["VDD", "OUT"], bottom=["pbo"])
    place("pbo", ["pbo"], rows["sinko"].left - cx + 0.5, base, ["pbo"], ["VDD", "pbo"], bottom=["pbo"])
    place("pb1", ["pb1"], rows["sink1"].left - cx - 0.5, base, ["pb1"] * 2, ["VDD", "pb1", "VDD"], bottom=["pb1"])
    place("pb2", ["pb2"], rows["sink2"].left - cx + 0.3, base, ["pb2"], ["VDD", "pb2"], bottom=["pb2"], buses="above")
    supply_bottom = base - 1.3
    supply = [key for key, r in rows.items() if abs(r.base - base) < 0.01]
    levels["VDD1"] = max(rows[key].top for key in supply) + 0.5

    # current sources in two rows, the second row the mirror image of the first
    base = levels["VDD1"] + 0.44 + 1.2
    count = finger("mp1")[3]
    kind, length, finger_width, _ = spec("mp1", "mp2")
    drawn = 0
    for key, share, swap in (("mpa", count // 2, {}), ("mpb", count - count // 2, {"A": "B", "B": "A"})):
        order = [swap.get(owner, owner) for owner in centroid_order(share, share)]
        gates, stripes = interleave(order, {"A": "src1", "B": "src2"}, {"A": "pb1", "B": "pb1"}, "VDD", dummies=False)
        rows[key] = mos_row(cv, kind, snap(cx - (len(gates) * (length + 0.38) + 0.3) / 2), snap(base), length,
                            finger_width, gates, stripes, slots=["src1", "VDD", "src2"],
                            bottom=["pb1"] if key == "mpa" else ())
        drawn += len(gates)
        supply.append(key)
        base = rows[key].top_edge + 1.2
    if drawn != count + finger("mp2")[3]:
        raise ValueError(f"mp1 and mp2: {drawn} fingers drawn, {count + finger('mp2')[3]} in the table")
    levels["VDD2"] = rows["mpb"].top + 0.5

    # gate capacitors of the bias diodes
    base = levels["VDD2"] + 0.44 + 1.2
    left = -(width(["db1"]) + 2.0 + width(["dbo"])) / 2
    for key in ("db1", "dbo"):
        count = finger(key)[3]
        gate = key.replace("d", "p", 1)
        place(key, [key], left, base, [gate] * count, ["VDD"] * (count + 1), bottom=[gate])
        left += width([key]) + 2.0
    levels["VDD3"] = rows["db1"].top_edge + 0.5
    base = levels["VDD3"] + 0.44 + 1.2
    count = finger("db2")[3]
    place("db2", ["db2"], -width(["db2"]) / 2, base, ["pb2"] * count, ["VDD"] * (count + 1), bottom=["pb2"])
    levels["VDD4"] = rows["db2"].top_edge + 0.5
    supply += ["db1", "dbo", "db2"]

    # ties across the widest row of each half, the supply well around them
    lower = [key for key in rows if key not in supply and not key.startswith("mcg")]
    for names, kind, keys in ((("VSS0", "VSS1"), "p", lower), (("VDD1", "VDD2", "VDD3", "VDD4"), "n", supply)):
        low = min(rows[key].left for key in keys) - 2.5
        high = max(rows[key].right for key in keys) + 2.5
        for name in names:
            ties[name] = tap(cv, kind, low, high, levels[name], name[:3])
    cv.box("NWell", ties["VDD1"].x0 - 0.31, supply_bottom, ties["VDD1"].x1 + 0.31, ties["VDD4"].y + 0.22 + 0.31)
    return rows, ties


def link(cv, x, first, second, net=None, stretch=False):
    """Metal3 at x between two terminals, with vias onto each; with stretch, a terminal short of x is stretched."""
    net = net or first.net or second.net
    for term in (first, second):
        if stretch and not term.x0 <= x <= term.x1:
            cv.hwire(term.level, term.y, term.x1 if x > term.x1 else term.x0, x, term.width, net)
        cv.land(term, x, M3, net)
    cv.vwire(M3, x, first.y, second.y, 0.3, net)


def route_amp(cv, cx, amp):
    """Wires inside the amplifier. Returns the terminals left for the routes outside it."""
    rows, ties = amp
    r = rows
    ends = {}

    def at(offset):
        return snap(cx + offset)

    # tail: tail row to pair, pair to the folding gates
    for offset in (-18, -6, 6, 18):
        link(cv, at(offset), r["tail"].buses["tail"], r["pair"].buses["tail"])
    link(cv, at(-10.8), r["pair"].buses["tail"], r["mcg1"].gates["tail"])
    link(cv, at(10.8), r["pair"].buses["tail"], r["mcg2"].gates["tail"])

    # fold nodes: pair drains, folding sources and well ties, cascode drains
    for net, offsets, folding, cascode in (("fold1", (-14, -7), "mcg1", "mpc1"), ("fold2", (7, 14), "mcg2", "mpc2")):
        for offset in offsets:
            x = at(offset)
            link(cv, x, r["pair"].buses[net], r[cascode].buses[net])
            cv.land(r[folding].buses[net], x, M3)
            cv.land(ties[net], x, M3)

    # stage1 and nmir between the folding drains and the mirror; stage1 on to the output gate and rz
    link(cv, at(-2.35), r["mirror"].buses["stage1"], r["mcg1"].buses["stage1"])
    link(cv, at(2.35), r["mirror"].buses["nmir"], r["mcg2"].buses["nmir"])
    cv.land(r["mirror"].gates["nmir"], at(2.35), M3)
    jog = snap(r["mo"].gates["stage1"].y + 0.85)
    zero, top = ties["rz"]
    rz_x = top.mid()
    cv.stack(at(-2.35), jog, M3, M2, "stage1")
    cv.hwire(M2, jog, at(-2.35), rz_x, 0.2, "stage1")
    for x, low in ((snap(r["mo"].left + 4.0), r["mo"].gates["stage1"].y), (rz_x, top.y)):
        cv.stack(x, jog, M2, M1, "stage1")
        cv.metal(M1, x - 0.13, low, x + 0.13, jog, "stage1")
    ends["stage1"] = (rz_x, jog)
    cv.land(zero, rz_x, M3, "zero")
    cv.vwire(M3, rz_x, zero.y, r["mpa"].base - 3.0, 0.3, "zero")
    cv.stack(rz_x, r["mpa"].base - 3.0, M3, M4, "zero")
    ends["zero"] = (rz_x, r["mpa"].base - 3.0)

    # output: driver drain to load drain
    for offset in (20, 23):
        link(cv, at(offset), r["mo"].buses["OUT"], r["mpl"].buses["OUT"])
        cv.stack(at(offset), r["mpl"].buses["OUT"].y, M3, M4, "OUT")
    ends["OUT"] = r["mpl"].buses["OUT"]

    # bias diodes: sink drains, diodes, the gates they drive and their gate capacitors
    pb1 = snap(r["sink1"].right + 0.64)
    link(cv, pb1, r["sink1"].buses["pb1"], r["pb1"].buses["pb1"], stretch=True)
    cv.vwire(M3, pb1, r["pb1"].buses["pb1"].y, r["db1"].gates["pb1"].y, 0.3, "pb1")
    for term in (r["pb1"].gates["pb1"], r["mpa"].gates["pb1"], r["mpb"].gates["pb1"], r["db1"].gates["pb1"]):
        if not term.x0 <= pb1 <= term.x1:
            cv.hwire(M1, term.y, term.x1, pb1, 0.3, "pb1")
        cv.land(term, pb1, M3, "pb1")
    pb2 = snap(r["sink2"].right - 0.16)
    link(cv, pb2, r["sink2"].buses["pb2"], r["pb2"].buses["pb2"], stretch=True)
    cv.vwire(M3, pb2, r["pb2"].buses["pb2"].y, r["db2"].gates["pb2"].y, 0.3, "pb2")
    bar = r["pb2"].gates["pb2"]
    cv.hwire(M1, bar.y, bar.x1, pb2 + 0.19, 0.3, "pb2")
    cv.land(bar, pb2, M3, "pb2")
    cv.land(r["db2"].gates["pb2"], pb2, M3, "pb2")
    under = snap(bar.y - 0.9)
    cv.stack(pb2, under, M3, M2, "pb2")
    cv.hwire(M2, under, pb2, at(8), 0.2, "pb2")
    for offset in (-8, 8):
        cascode = r["mpc1" if offset < 0 else "mpc2"].gates["pb2"]
        cv.stack(at(offset), under, M2, M1, "pb2")
        cv.metal(M1, at(offset) - 0.13, under, at(offset) + 0.13, cascode.y, "pb2")
    pbo = snap(r["sinko"].right - 0.16)
    link(cv, pbo, r["sinko"].buses["pbo"], r["pbo"].buses["pbo"], stretch=True)
    cv.vwire(M3, pbo, r["pbo"].buses["pbo"].y, r["dbo"].gates["pbo"].y, 0.3, "pbo")
    bar = r["pbo"].gates["pbo"]
    cv.hwire(M1, bar.y, r["mpl"].gates["pbo"].x1, pbo + 0.19, 0.3, "pbo")
    cv.land(bar, pbo, M3, "pbo")
    cv.land(r["dbo"].gates["pbo"], pbo, M3, "pbo")

    # sink gates: nsink along the bottom straps, VCM on Metal4 over the row
    straps = [r[key].gates["nsink"] for key in ("sink2", "sink1", "sinko")]
    cv.hwire(M2, straps[0].y, straps[0].mid(), straps[-1].mid(), 0.2, "nsink")
    for term in straps:
        cv.land(term, term.mid(), M2)
    ends["nsink"] = straps[-1]
    vcm = []
    for key in ("sink2", "sink1", "sinko"):
        term = r[key].gates["VCM"]
        x = snap(term.x0 + 0.25)
        cv.land(term, x, M4, "VCM")
        vcm.append((x, term.y))
    low = min(y for _, y in vcm)
    cv.hwire(M4, low, vcm[0][0], vcm[-1][0], 0.3, "VCM")
    for x, y in vcm:
        cv.vwire(M4, x, low, y, 0.3, "VCM")
    ends["VCM"] = (vcm[0][0], low)

    # IBIAS diode
    mbias = r["mbias"]
    x = mbias.strips[1]
    bar = mbias.gates["IBIAS"]
    cv.hwire(M1, bar.y, bar.x1, x + 0.19, 0.3, "IBIAS")
    link(cv, x, mbias.buses["IBIAS"], bar)
    ends["IBIAS"] = (x, bar.y)
    ends["nbias"] = r["tail"].gates["nbias"]

    # ground: NMOS sources to the substrate ties
    half = (r["tail"].right - r["tail"].left) / 2
    for share in (-0.85, -0.6, 0.6, 0.85):
        link(cv, at(share * half), r["tail"].buses["VSS"], ties["VSS0"], "VSS")
    for key in ("mirror", "mo", "mbias"):
        for strip, net in zip(r[key].strips, r[key].stripes):
            if net == "VSS":
                cv.metal(M1, strip - 0.08, ties["VSS1"].y, strip + 0.08, r[key].base + 0.1, "VSS")
    for key in ("sink1", "sink2", "sinko"):
        link(cv, r[key].strips[0], r[key].buses["VSS"], ties["VSS1"], "VSS")
    for x in (ties["VSS0"].x0 + 0.5, ties["VSS0"].x1 - 0.5):
        link(cv, snap(x), ties["VSS0"], ties["VSS1"], "VSS")

    # supply: PMOS sources and gate capacitors to the well ties
    for key, tie in (("mpl", "VDD1"), ("pbo", "VDD1"), ("pb1", "VDD1"), ("pb2", "VDD1"), ("db1", "VDD3"), ("dbo", "VDD3"),
                     ("db2", "VDD4")):
        for strip, net in zip(r[key].strips, r[key].stripes):
            if net == "VDD":
                cv.metal(M1, strip - 0.08, r[key].top_edge - 0.1, strip + 0.08, ties[tie].y, "VDD")
    for offset in (-30, 30):
        link(cv, at(offset), r["mpa"].buses["VDD"], ties["VDD1"], "VDD")
        link(cv, at(offset), r["mpb"].buses["VDD"], ties["VDD2"], "VDD")
    for x in (snap(ties["VDD1"].x0 + 0.5), snap(ties["VDD1"].x1 - 0.5)):
        for tie in ("VDD1", "VDD2", "VDD3", "VDD4"):
            cv.land(ties[tie], x, M3, "VDD")
        cv.vwire(M3, x, ties["VDD1"].y, ties["VDD4"].y, 0.3, "VDD")
    ends["VDD"] = (snap(ties["VDD1"].x0 + 0.5), snap((ties["VDD1"].y + ties["VDD4"].y) / 2))

    # current source drains to the cascode sources
    for net, offsets, cascode in (("src1", (-12, -4.5), "mpc1"), ("src2", (4.5, 12), "mpc2")):
        for offset in offsets:
            link(cv, at(offset), r[cascode].buses[net], r["mpb"].buses[net])
            cv.land(r["mpa"].buses[net], at(offset), M3)

    # inputs out to the left on Metal2
    for net, term in (("amp_p", r["pair"].gates["amp_p"]), ("inn", r["pair"].gates["inn"])):
        cv.land(term, term.x0 + 0.2, M2, net)
        exit_x = snap(ties["VSS0"].x0 - 2.0)
        cv.hwire(M2, term.y, term.x0 + 0.2, exit_x, 0.2, net)
        ends[net] = (exit_x, term.y)
    return ends


def cap_extent(name):
    return 2 * snap(MIMS[name][0] / 2) + 3.2


def draw_bank(cv, x, y):
    """The MIM bank. Returns each cap's centre and the places of its bottom-plate vias."""
    widths = [max(cap_extent(name) for name in column if name) for column in BANK]
    heights = [max(cap_extent(column[row]) for column in BANK if column[row]) for row in range(3)]
    caps = {}
    left = x
    for column, names in enumerate(BANK):
        bottom = y
        for row, name in enumerate(names):
            if name:
                side, top_net, bottom_net = MIMS[name]
                size = cap_extent(name)
                cx, cy, extent = mim_cap(cv, left + (widths[column] - size) / 2, bottom + (heights[row] - size) / 2,
                                         side, top_net, bottom_net)
                caps[name] = {"x": cx, "y": cy, "extent": extent, "row": row, "column": column}
            bottom += heights[row] + 2.0
        left += widths[column] + 2.0
    return caps, (x, y, left - 2.0, y + sum(heights) + 4.0)


def route_top(cv, cx, blocks):
    """Routes between the blocks, the bank and the pins; cx is the amplifier's axis."""
    chopper, chopper_ends, gain, gain_ties, string_nodes, rail, amp, amp_ends, rres, rbf, caps, bank = blocks
    ties, channel = chopper[1:3]
    amp_ties = amp[1]

    # ground: one Metal1 rail under the chopper, the gain switches and the amplifier, a Metal3 spine on the left
    spine = -1.5
    cv.hwire(M1, ties["VSS"].y, ties["VSS"].x1, gain_ties["p"].x0, 0.44, "VSS")
    cv.hwire(M1, ties["VSS"].y, gain_ties["p"].x1, amp_ties["VSS0"].x0, 0.44, "VSS")
    for term in (ties["VSS"], rail):
        cv.hwire(M1, term.y, spine - 0.2, term.x0, 0.44, "VSS")
        cv.stack(spine, term.y, M1, M3, "VSS")
    top_vss = max(cap["y"] for cap in caps.values()) + 1.3
    cv.vwire(M3, spine, ties["VSS"].y, top_vss, 0.3, "VSS")

    # pins on the left edge
    for net in ("SEL_IN", "SEL_REF", "G13", "CHOP", "VQ"):
        low, high = channel.spans[net]
        cv.hwire(M4, channel.y[net], PIN_X, low, 0.3, net)
        cv.label(M4, PIN_X + 0.2, channel.y[net], net)
    for net, y in (("VIN", 39.0), ("VREF", 39.6)):
        x, top = chopper_ends[net]
        cv.vwire(M3, x, top, y, 0.3, net)
        cv.stack(x, y, M3, M4, net)
        cv.hwire(M4, y, PIN_X, x, 0.3, net)
        cv.label(M4, PIN_X + 0.2, y, net)

    # common mode: string, chopper tie, gain well tie, amplifier sinks, cvcm
    vcm_y = 41.0
    start = string_nodes["VCM"][0]
    x = snap(start.mid())
    cv.stack(x, start.y, M1, M4, "VCM")
    cv.vwire(M4, x, vcm_y, start.y, 0.3, "VCM")
    amp_vcm = amp_ends["VCM"]
    cv.hwire(M4, vcm_y, PIN_X, amp_vcm[0], 0.3, "VCM")
    cv.vwire(M4, amp_vcm[0], amp_vcm[1], vcm_y, 0.3, "VCM")
    cv.label(M4, PIN_X + 0.2, vcm_y, "VCM")
    for term, x in ((ties["VCM"], 60.0), (gain_ties["n"], snap(gain_ties["n"].x1 - 1.0))):
        cv.land(term, x, M3, "VCM")
        cv.vwire(M3, x, term.y, vcm_y, 0.3, "VCM")
        cv.stack(x, vcm_y, M3, M4, "VCM")

    # chopper output to the pair
    x, top = chopper_ends["amp_p"]
    pair_x, pair_y = amp_ends["amp_p"]
    turn = snap(pair_x + 0.5)
    cv.vwire(M3, x, top, 38.0, 0.3, "amp_p")
    cv.stack(x, 38.0, M3, M4, "amp_p")
    cv.hwire(M4, 38.0, x, turn, 0.3, "amp_p")
    cv.stack(turn, 38.0, M3, M4, "amp_p")
    cv.vwire(M3, turn, pair_y, 38.0, 0.3, "amp_p")
    cv.hwire(M2, pair_y, pair_x, turn, 0.2, "amp_p")
    cv.stack(turn, pair_y, M2, M3, "amp_p")

    # gain switches: inn to the pair, taps from the string, gates from the logic
    low, high = gain["g51n"].buses["inn"], gain["g51p"].buses["inn"]
    link(cv, snap(low.x0 + 8.5), low, high, "inn")
    inn_x, inn_y = amp_ends["inn"]
    east = gain["g13n"].buses["inn"]
    turn = snap(inn_x - 0.5)
    cv.hwire(M2, east.y, east.x1 - 0.1, turn, east.width, "inn")
    cv.stack(turn, east.y, M2, M3, "inn")
    cv.vwire(M3, turn, east.y, inn_y, 0.3, "inn")
    cv.stack(turn, inn_y, M2, M3, "inn")
    cv.hwire(M2, inn_y, turn, inn_x, 0.2, "inn")

    tap51 = string_nodes["tap51"][0]
    x51 = snap(gain["g51n"].buses["tap51"].x0 + 6.5)
    cv.stack(tap51.x1 + 0.3, tap51.y, M1, M4, "tap51")
    cv.hwire(M1, tap51.y, tap51.x1 - 0.1, tap51.x1 + 0.3, tap51.width, "tap51")
    cv.vwire(M4, tap51.x1 + 0.3, 43.0, tap51.y, 0.3, "tap51")
    cv.hwire(M4, 43.0, tap51.x1 + 0.3, x51, 0.3, "tap51")
    cv.stack(x51, 43.0, M3, M4, "tap51")
    cv.vwire(M3, x51, gain["g51n"].buses["tap51"].y, 43.0, 0.3, "tap51")
    for key in ("g51n", "g51p"):
        cv.land(gain[key].buses["tap51"], x51, M3)

    row0 = [term for term in string_nodes["tap13"] if term.y < STRING_AT[1]][0]
    row2 = [term for term in string_nodes["tap13"] if term.y > STRING_AT[1] + 5][0]
    x13 = snap(gain["g13n"].right + 0.9)
    cv.stack(row0.mid(), row0.y, M1, M4, "tap13")
    cv.stack(row2.mid(), row2.y, M1, M4, "tap13")
    cv.vwire(M4, row2.mid(), row0.y, row2.y, 0.3, "tap13")
    cv.hwire(M4, row0.y, row0.mid(), x13, 0.3, "tap13")
    cv.stack(x13, row0.y, M3, M4, "tap13")
    cv.vwire(M3, x13, gain["g13n"].buses["tap13"].y, row0.y, 0.3, "tap13")
    for key in ("g13n", "g13p"):
        term = gain[key].buses["tap13"]
        cv.hwire(M2, term.y, term.x1 - 0.1, x13, term.width, "tap13")
        cv.stack(x13, term.y, M2, M3, "tap13")

    row0 = [term for term in string_nodes["mid2"] if term.y < STRING_AT[1] + 5][0]
    row2 = [term for term in string_nodes["mid2"] if term.y > STRING_AT[1] + 5][0]
    cv.stack(row0.mid(), row0.y, M1, M4, "mid2")
    cv.stack(row2.mid(), row2.y, M1, M4, "mid2")
    cv.vwire(M4, row0.mid(), row0.y, row2.y, 0.3, "mid2")
    cv.hwire(M4, row2.y, row0.mid(), row2.mid(), 0.3, "mid2")

    for index, (net, device) in enumerate((("g13_b", "g13p"), ("g13_t", "g13n"), ("g51_t", "g51n"), ("g51_b", "g51p"))):
        x, y = chopper_ends[net]
        level = snap(y - index * 0.6)
        bar = gain[device].gates[net]
        target = snap(bar.x0 + (1.3 if device.endswith("p") else 0.4))
        cv.vwire(M3, x, y, level, 0.3, net)
        cv.stack(x, level, M3, M4, net)
        cv.hwire(M4, level, x, target, 0.3, net)
        cv.stack(target, level, M3, M4, net)
        cv.vwire(M3, target, level, bar.y, 0.3, net)
        cv.land(bar, target, M3)

    # output: string end, driver and load drains, to the bank
    end = string_nodes["OUT"][0]
    out_y = amp_ends["OUT"].y
    out_x = snap(amp_ends["zero"][0] + 6.0)
    cv.stack(end.mid(), end.y, M1, M4, "OUT")
    cv.vwire(M4, end.mid(), end.y, out_y, 0.3, "OUT")
    cv.hwire(M4, out_y, end.mid(), out_x, 0.3, "OUT")
    bank_bottom = bank[1]

    def jog(name, x):
        """Metal4 from a cap's centre to x, and Metal3 down from there; returns the start of the Metal3."""
        cap = caps[name]
        net = MIMS[name][1]
        if x != cap["x"]:
            cv.hwire(M4, cap["y"], cap["x"], x, 0.3, net)
        cv.stack(x, cap["y"], M3, M4, net)
        return x, cap["y"]

    def pair(first, second):
        net = MIMS[first][1]
        cv.hwire(M4, caps[first]["y"], caps[first]["x"], caps[second]["x"], 0.3, net)

    # reservoirs: caps, rres and the well ties of the chop drivers
    pair("cres_b1", "cres_b2")
    x, y = jog("cres_b1", caps["cres_b1"]["x"])
    cv.vwire(M3, x, ties["reservoir_b"].y, y, 0.3, "reservoir_b")
    cv.land(ties["reservoir_b"], x, M3, "reservoir_b")
    vq_end, res_end = sorted((end_term(box) for box in rres), key=lambda term: term.x0)
    cv.stack(res_end.mid(), res_end.y, M1, M4, "reservoir_b")
    cv.hwire(M4, res_end.y, res_end.mid(), x, 0.3, "reservoir_b")
    cv.stack(x, res_end.y, M3, M4, "reservoir_b")
    pair("cres_t1", "cres_t2")
    x, y = jog("cres_t1", snap(caps["cres_t1"]["x"] - 3))
    low = 36.5
    east = snap(ties["reservoir_t"].x0 + 2.4)
    cv.vwire(M3, x, low, y, 0.3, "reservoir_t")
    cv.stack(x, low, M3, M4, "reservoir_t")
    cv.hwire(M4, low, x, east, 0.3, "reservoir_t")
    cv.stack(east, low, M3, M4, "reservoir_t")
    cv.vwire(M3, east, ties["reservoir_t"].y, low, 0.3, "reservoir_t")
    cv.land(ties["reservoir_t"], east, M3, "reservoir_t")

    # VQ to rres
    x = snap(ties["VQ"].x0 + 3.25)
    cv.hwire(M1, vq_end.y, vq_end.mid(), x, vq_end.width, "VQ")
    cv.stack(x, vq_end.y, M1, M3, "VQ")
    cv.vwire(M3, x, ties["VQ"].y, vq_end.y, 0.3, "VQ")
    cv.land(ties["VQ"], x, M3, "VQ")

    # cvcm down to the common-mode line
    x, y = jog("cvcm", snap(caps["cvcm"]["x"] - 6))
    cv.vwire(M3, x, vcm_y, y, 0.3, "VCM")
    cv.stack(x, vcm_y, M3, M4, "VCM")

    # zero: rz to the Miller caps' top plates
    pair("cc1", "cc2")
    x, y = amp_ends["zero"]
    cv.vwire(M4, x, y, bank_bottom - 1.0, 0.3, "zero")
    cv.stack(x, bank_bottom - 1.0, M3, M4, "zero")
    cv.vwire(M3, x, bank_bottom - 1.0, caps["cc1"]["y"], 0.3, "zero")
    cv.stack(x, caps["cc1"]["y"], M3, M4, "zero")

    # output: Miller caps' bottom plates, load caps' top plates
    line = snap(caps["cc1"]["y"] - 1.3)
    cv.hwire(M4, line, caps["cc1"]["x"] - 6, caps["cc2"]["x"] + 6, 0.3, "OUT")
    for name in ("cc1", "cc2"):
        for side in (-6, 6):
            cv.stack(caps[name]["x"] + side, line, M4, M5, "OUT", pads=False)
    cv.vwire(M4, out_x, out_y, bank_bottom - 1.0, 0.3, "OUT")
    cv.stack(out_x, bank_bottom - 1.0, M3, M4, "OUT")
    cv.vwire(M3, out_x, bank_bottom - 1.0, line, 0.3, "OUT")
    cv.stack(out_x, line, M3, M4, "OUT")
    x = snap(caps["cl1"]["x"] - 3)
    for name in ("cl1", "cl2"):
        jog(name, x)
    cv.vwire(M3, x, line, caps["cl2"]["y"], 0.3, "OUT")
    cv.stack(x, line, M3, M4, "OUT")
    cv.label(M4, out_x, 100.0, "OUT")

    # bias: rbf and rbf2 at the bottom right, IBIAS, nbias and nsink up the right edge
    right = bank[2]
    lanes = {"IBIAS": snap(right + 1.0), "nbias": snap(right + 1.8), "nsink": snap(right + 2.6)}
    for name, far in (("rbf", "nbias"), ("rbf2", "nsink")):
        for box, net in zip(sorted(rbf[name], key=lambda box: box[1]), ("IBIAS", far)):
            y = snap((box[1] + box[3]) / 2)
            cv.hwire(M1, y, (box[0] + box[2]) / 2, lanes[net], box[3] - box[1], net)
            cv.stack(lanes[net], y, M1, M3, net)
    bottom_y = min(snap((box[1] + box[3]) / 2) for box in rbf["rbf2"])
    x, y = amp_ends["IBIAS"]
    cv.stack(x, y, M3, M4, "IBIAS")
    cv.hwire(M4, y, x, lanes["IBIAS"], 0.3, "IBIAS")
    cv.stack(lanes["IBIAS"], y, M3, M4, "IBIAS")
    cv.vwire(M3, lanes["IBIAS"], bottom_y, y, 0.3, "IBIAS")
    cv.label(M3, lanes["IBIAS"], 10.0, "IBIAS")
    bar = amp_ends["nbias"]
    cv.land(bar, bar.x1 - 0.2, M2, "nbias")
    cv.hwire(M2, bar.y, bar.x1 - 0.2, lanes["nbias"], 0.2, "nbias")
    cv.stack(lanes["nbias"], bar.y, M2, M3, "nbias")
    x, y = jog("cbf", lanes["nbias"])
    low = min(snap((box[1] + box[3]) / 2) for box in rbf["rbf"] if box[1] > bottom_y + 3)
    cv.vwire(M3, x, min(low, bar.y), y, 0.3, "nbias")
    strap = amp_ends["nsink"]
    cv.hwire(M2, strap.y, strap.mid(), lanes["nsink"], 0.2, "nsink")
    cv.stack(lanes["nsink"], strap.y, M2, M3, "nsink")
    x, y = jog("cbf2", lanes["nsink"])
    low = max(snap((box[1] + box[3]) / 2) for box in rbf["rbf2"])
    cv.vwire(M3, x, low, y, 0.3, "nsink")

    # bottom plates on ground: one Metal4 line a row of caps, tied to the spine
    for row in range(3):
        members = [name for name, cap in caps.items() if cap["row"] == row and MIMS[name][2] == "VSS"]
        if not members:
            continue
        y = snap(caps[members[0]]["y"] + 1.3)
        far = max(caps[name]["x"] for name in members) + 6
        cv.hwire(M4, y, spine, far, 0.3, "VSS")
        cv.stack(spine, y, M3, M4, "VSS")
        for name in members:
            for side in (-6, 6):
                cv.stack(caps[name]["x"] + side, y, M4, M5, "VSS", pads=False)

    # supply and ground labels
    cv.label(M3, *amp_ends["VDD"], "VDD")
    cv.label(M3, spine, 100.0, "VSS")


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("frontend")
    cv = Canvas(layout, top)

    print("frontend: chopper")
    chopper = draw_chopper(cv, *CHOPPER)
    chopper_ends = route_chopper(cv, chopper)

    print("frontend: gain switches")
    gain, gain_ties = draw_gain(cv, chopper[1]["VSS"].x1 + GAIN_GAP, CHOPPER[1])

    print("frontend: feedback string")
    string_nodes, rail = draw_string(cv, *STRING_AT)

    print("frontend: amplifier")
    axis = snap(gain_ties["p"].x1 + AMP_GAP + amp_reach())
    amp = draw_amp(cv, axis, CHOPPER[1])
    amp_ends = route_amp(cv, axis, amp)

    print("frontend: MIM bank")
    caps, bank = draw_bank(cv, *BANK_AT)

    # rbf and rbf2 lie along the bottom edge, turned so that both ends of each face the right edge
    print("frontend: resistors")
    kind, w, l, bends = RESISTORS["rres"]
    rres = resistor(cv, kind, *RRES_AT, w, l, bends)
    rbf = {}
    for index, name in enumerate(("rbf", "rbf2")):
        kind, w, l, bends = RESISTORS[name]
        rbf[name] = resistor(cv, kind, bank[2] - 2.0, CHOPPER[1] - 8.0 - index * 8.0, w, l, bends, rotation=90)

    print("frontend: routes")
    route_top(cv, axis, (chopper, chopper_ends, gain, gain_ties, string_nodes, rail, amp, amp_ends, rres, rbf, caps, bank))

    # check for shorts before writing, so that make never keeps a shorted layout
    print("frontend: checking for shorts")
    shorts = cv.shorts()
    if shorts:
        for line in shorts:
            print("frontend: short:", line)
        if os.path.exists(OUTPUT):
            os.remove(OUTPUT)
        sys.exit(f"frontend: {len(shorts)} shorts, no layout written")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"frontend: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
