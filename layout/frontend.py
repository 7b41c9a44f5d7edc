# Front-end layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import M1, M2, M3, M4, M5, Canvas, Term, snap  # noqa: E402
from parts import end_term, mim_cap, mos_row, resistor, tap  # noqa: E402

OUTPUT = "build/layout/frontend.gds"

# Sizes as in ip/frontend.sp, ip/chopper.sp and ip/fe_amp.sp: kind, W and L (um), and the fingers drawn.
# LVS compares W and L only, so the gate capacitors db1, db2, dbo and drt have fewer, wider fingers than their ng.
MOS = {
    # source select and chop switches
    "sin_n": ("nmos", 10, 0.13, 1),
    "sin_p": ("pmos", 40, 0.13, 4),
    "sref_n": ("nmos", 40, 0.13, 4),
    "sref_p": ("pmos", 160, 0.13, 16),
    "scm_n": ("nmos", 40, 0.13, 4),
    "scm_p": ("pmos", 160, 0.13, 16),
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
    # gain switches, the gain-51 capacitor's switch and keeper
    "g51n": ("nmos", 800, 0.13, 80),
    "g51p": ("pmos", 800, 0.13, 80),
    "g13n": ("nmos", 40, 0.13, 4),
    "g13p": ("pmos", 40, 0.13, 4),
    "scl": ("nmos", 100, 0.13, 10),
    "kcl": ("nmos", 0.5, 5, 1),
    # amplifier
    "mbias": ("nmos", 9, 1, 1),
    "tail": ("nmos", 648, 1, 72),
    "m1": ("nmos", 500, 0.25, 50),
    "m2": ("nmos", 500, 0.25, 50),
    "ret": ("nmos", 64, 2, 8),
    "mp1": ("pmos", 720, 3, 72),
    "mp2": ("pmos", 720, 3, 72),
    "mpc1": ("pmos", 480, 0.3, 48),
    "mpc2": ("pmos", 480, 0.3, 48),
    "mcg1": ("pmos", 1000, 0.5, 100),
    "mcg2": ("pmos", 1000, 0.5, 100),
    "mn1": ("nmos", 40, 2, 4),
    "mn2": ("nmos", 40, 2, 4),
    "mo": ("nmos", 200, 2, 20),
    "mpl": ("pmos", 300, 1, 30),
    "sb1": ("nmos", 9, 1, 1),
    "sc1": ("nmos", 9, 1, 1),
    "pb1": ("pmos", 17.4, 3, 2),
    "db1": ("pmos", 800, 10, 32),
    "sb2": ("nmos", 4.5, 1, 1),
    "sc2": ("nmos", 4.5, 1, 1),
    "pb2": ("pmos", 8.7, 3, 1),
    "db2": ("pmos", 800, 10, 32),
    "sbo": ("nmos", 4.5, 1, 1),
    "sco": ("nmos", 4.5, 1, 1),
    "pbo": ("pmos", 10, 1, 1),
    "dbo": ("pmos", 200, 10, 8),
    "srt": ("nmos", 2.2, 1, 1),
    "prt": ("pmos", 20, 1, 2),
    "pcr": ("pmos", 20, 1, 2),
    "drt": ("pmos", 50, 10, 2),
}

# Current sources: rows of mp1 and mp2 together, every second row the mirror image of the one below.
SOURCE_ROWS = 4

# Gate capacitor rows from the bottom, each a list of (device, fingers) drawn as one PCell.
GATE_ROWS = [[("db1", 16)], [("db1", 16)], [("db2", 16)], [("db2", 16)], [("dbo", 8), ("drt", 2)]]

# Feedback string of rppd units: unit W and L (um), then units from VCM to tap51, tap51 to mid2,
# mid2 to tap13 (with the shunt in parallel), tap13 to OUT.
STRING_UNIT = (6.0, 2.0)
STRING = {"tap51": 1, "mid2": 2, "tap13": 1, "shunt": 12, "out": 47}
STRING_ROWS = 3

# Other resistors: kind, W, L, bends, as in the schematic.
RESISTORS = {
    "rres": ("rhigh", 0.5, 74, 29),
    "rbf": ("rhigh", 0.5, 184, 9),
    "rbf2": ("rhigh", 0.5, 184, 9),
    "rft": ("rhigh", 0.5, 184, 9),
    "rz": ("rppd", 1, 5, 0),
    "rso": ("rppd", 10, 7.5, 0),
    "rpb2": ("rppd", 1, 110, 0),
    "rrt": ("rppd", 0.5, 154, 0),
}

# Long rppd drawn as equal straight segments in series, joined on Metal1 at alternate ends.
SEGMENTS = {"rpb2": 11, "rrt": 14}

# MIM capacitors: side of the schematic's square cap_cmim (um), top and bottom plate nets. Each one is
# drawn as 2 x 2 units of half the side.
MIMS = {
    "cres_b1": (57.7, "reservoir_b", "VSS"),
    "cres_b2": (57.7, "reservoir_b", "VSS"),
    "cres_t1": (57.7, "reservoir_t", "VSS"),
    "cres_t2": (57.7, "reservoir_t", "VSS"),
    "csrc": (55, "src", "VCM"),
    "cvcm": (51.6, "VCM", "VSS"),
    "cinn": (18, "inn", "VSS"),
    "cbf": (81.6, "nbias", "VSS"),
    "cbf2": (73, "nsink", "VSS"),
    "cft": (57.7, "vret", "VSS"),
    "cc1": (61, "zero", "OUT"),
    "cc2": (61, "zero", "OUT"),
    "ccx": (53.5, "zero", "OUT"),
    "cl1": (57.7, "OUT", "VSS"),
    "cl2": (57.7, "OUT", "VSS"),
    "cl51a": (136.6, "OUT", "cl51"),
    "cl51b": (136.6, "OUT", "cl51"),
}

# MIM banks, rows from the bottom, each row columns from the left, each column caps from the bottom.
# The side bank stands over the string beside rres, the top bank over everything, and the bias filter
# caps in a column of their own right of the top bank.
SIDE_BANK = [[["csrc"], ["cvcm"], ["cinn"]], [["cres_b1"], ["cres_b2"]], [["cres_t1"], ["cres_t2"]], [["cl1"], ["cl2"]]]
TOP_BANK = [[["cl51a"], ["cl51b"]], [["cc1"], ["cc2"], ["ccx"]]]
BIAS_BANK = [[["cft", "cbf2", "cbf"]]]

# Top plates 2 um apart coupled 5.6 fF from OUT into nsink, which left a slow tail on the settling,
# so the bias filter caps keep this gap from the output caps, and csrc keeps it from the reservoirs.
BIAS_GAP = 10.0

# Block origins and gaps (um). The gain switches follow the chopper row, the amplifier the gain
# switches, the string and the side bank, so that a resize moves them.
CHOPPER = (0, 0)
GAIN_GAP = 6.0
AMP_GAP = 3.0
STRING_AT = (0, 46)
RRES_AT = (0.5, 64)
SIDE_BANK_AT = (22.0, 62.0)
BANK_GAP = 3.0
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
    """Gain switches: NMOS row over a substrate tie, PMOS row in a well on VCM. y is the tie's lower edge.

    The gain-51 capacitor's switch and keeper close the NMOS row.
    """
    base = y + 1.2
    rows = {}
    left = x + 0.5
    for name, tap_net, gate in (("g51n", "tap51", "g51_t"), ("g13n", "tap13", "g13_t")):
        count = finger(name)[3]
        rows[name] = row(cv, [name], left, base, [gate] * count, alternate(count, tap_net, "inn"), slots=[tap_net, "inn"])
        left = rows[name].right + 1.0
    count = finger("scl")[3]
    rows["scl"] = row(cv, ["scl"], left + 1.0, base, ["g51_t"] * count, alternate(count, "VSS", "cl51"),
                      slots=["VSS", "cl51"])

    # The keeper's finger is too narrow for buses over it, so they lie above it and the strap below.
    rows["kcl"] = row(cv, ["kcl"], rows["scl"].right + 1.5, base + 0.8, ["g13_t"], ["VSS", "cl51"], bottom=["g13_t"],
                      buses="above", slots=["VSS", "cl51"])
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
    well_right = rows["g13p"].right + 3.0
    ties = {"p": tap(cv, "p", x, right, y, "VSS"), "n": tap(cv, "n", x, well_right, ptop + 0.5, "VCM")}
    cv.box("NWell", x - 0.31, nmos_top + 0.5, well_right + 0.31, ptop + 0.5 + 0.44 + 0.31)

    # join the inn buses of each row
    for first, second in (("g51n", "g13n"), ("g51p", "g13p")):
        a, b = rows[first].buses["inn"], rows[second].buses["inn"]
        cv.metal(M2, a.x1 - 0.1, a.y - a.width / 2, b.x0 + 0.1, a.y + a.width / 2, "inn")

    # switch and keeper wiring
    scl, kcl = rows["scl"], rows["kcl"]
    for strip, net in zip(scl.strips, scl.stripes):
        if net == "VSS":
            cv.metal(M1, strip - 0.08, ties["p"].y, strip + 0.08, scl.base + 0.1, net)
    link(cv, kcl.strips[0], kcl.buses["VSS"], ties["p"], "VSS")
    drain, turn = snap(kcl.strips[1]), snap(kcl.left - 0.4)
    level = snap(kcl.buses["cl51"].y + 0.8)
    bus = scl.buses["cl51"]
    cv.hwire(M2, bus.y, bus.x1 - 0.1, turn, bus.width, "cl51")
    cv.stack(turn, bus.y, M2, M3, "cl51")
    cv.vwire(M3, turn, bus.y, level, 0.3, "cl51")
    cv.hwire(M3, level, turn, drain, 0.3, "cl51")
    link(cv, drain, kcl.buses["cl51"], Term(M3, drain, drain, level, 0.3, "cl51"))
    return rows, ties, (turn, bus.y)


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
    tallest = max(finger(name)[2] for name in ("sin_n", "sref_n", "scm_n", "chop_n", "bias_n", "drv1n", "drv2n"))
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
                ("chop_n", "chop_p", "src", "amp_p", "chop_t", "chop_b"),
                ("bias_n", "bias_p", "VCM", "amp_p", "chop_b", "chop_t")]
    switch_left = left - 0.31
    for nname, pname, outer, inner, ngate, pgate in switches:
        slot_list = [outer if outer != "src" else None, "src" if "src" in (outer, inner) else None,
                     "amp_p" if inner == "amp_p" else None]
        count = finger(nname)[3]
        nmos(nname, [nname], left, [ngate] * count, alternate(count, outer, inner), slots=slot_list)
        count = finger(pname)[3]
        pmos(pname, [pname], left, [pgate] * count, alternate(count, outer, inner), slots=slot_list)
        left += max(rows[nname].right, rows[pname].right) - left + 1.5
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
    for nname, pname in (("sin_n", "sin_p"), ("sref_n", "sref_p"), ("scm_n", "scm_p"), ("chop_n", "chop_p"),
                         ("bias_n", "bias_p")):
        nrow, prow = rows[nname], rows[pname]
        for net, term in nrow.gates.items():
            channel.stub(term, snap(nrow.left + 0.75))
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

    # src join and riser to csrc
    x = snap((max(rows["scm_n"].right, rows["scm_p"].right) + rows["chop_n"].left) / 2)
    low, high = rows["scm_n"].buses["src"], rows["scm_p"].buses["src"]
    cv.land(low, x, M3, "src")
    cv.land(high, x, M3, "src")
    cv.vwire(M3, x, low.y, above, 0.3, "src")
    ends["src"] = (x, above)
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
    folding = 1.25 + pcell_width(["mcg1"]) + 0.31
    caps = max(span("db1", count) for row in GATE_ROWS for name, count in row if name == "db1") / 2 + 2.5 + 0.31
    lower = pcell_width(["tail"]) / 2 + 2.5
    return max(folding, caps, lower)


def span(name, count):
    """Width of a PCell of count fingers of the device name."""
    _, length, _, _ = finger(name)
    return count * (length + 0.38) + 0.3


def serpentine(cv, name, x, y, nets, leftward=False):
    """A long rppd as SEGMENTS[name] straight segments side by side, lower left corner of the first at (x, y).

    Returns the terminals of the two ends, the first on nets[0] at the bottom of the first segment.
    With leftward, the first segment is the rightmost.
    """
    kind, w, l, bends = RESISTORS[name]
    count = SEGMENTS[name]
    length = snap(l / count)
    if abs(length * count - l) > 1e-6 or bends:
        raise ValueError(f"{name}: {l} um does not split into {count} straight segments")
    pitch = snap(w + 0.9)
    terms = []
    for index in range(count):
        left = x - index * pitch if leftward else x + index * pitch
        boxes = resistor(cv, kind, left, y, w, length)
        terms.append(sorted((end_term(box) for box in boxes), key=lambda term: term.y))
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        a, b = terms[index][side], terms[index + 1][side]
        cv.metal(M1, min(a.x0, b.x0), a.y - a.width / 2, max(a.x1, b.x1), a.y + a.width / 2, f"{name}_{index}")
    first = terms[0][0]
    last = terms[-1][1 if count % 2 else 0]
    first.net, last.net = nets
    return first, last


def draw_amp(cv, cx, y):
    """The folded-cascode amplifier in rows around a vertical axis at cx, NMOS below, PMOS above.

    y is the lower edge of the bottom substrate tie. Returns the rows, the ties and the resistor ends.
    """
    rows, ties, ends = {}, {}, {}
    drawn = {}

    def place(key, names, left, base, gates, stripes, **options):
        rows[key] = row(cv, names, snap(cx + left), snap(base), gates, stripes, **options)
        return rows[key]

    def piece(key, counts, left, base, gates, stripes, **options):
        kind, length, width, _ = spec(*counts)
        rows[key] = mos_row(cv, kind, snap(cx + left), snap(base), length, width, gates, stripes, **options)
        for name, count in counts.items():
            drawn[name] = drawn.get(name, 0) + count
        return rows[key]

    def rel(value):
        return snap(value - cx)

    # tail, gate strap underneath
    levels = {"VSS0": y}
    base = y + 1.5
    count = finger("tail")[3]
    tail = place("tail", ["tail"], -pcell_width(["tail"]) / 2, base, ["nbias"] * count, alternate(count, "VSS", "tail"),
                 slots=["VSS", "tail"], widths={"VSS": 1.0, "tail": 1.0}, bottom=["nbias"])

    # input pair, common centroid with a dummy at each end, and the tunnelling return beside it
    base = tail.top_edge + 1.7
    order = centroid_order(finger("m1")[3], finger("m2")[3])
    gates, stripes = interleave(order, {"A": "fold1", "B": "fold2"}, {"A": "amp_p", "B": "inn"}, "tail")
    pair = place("pair", ["m1", "m2"], -span("m1", len(gates)) / 2, base, gates, stripes,
                 slots=["tail", "fold1", "fold2"], bottom=["inn"])
    count = finger("ret")[3]
    place("ret", ["ret"], rel(pair.right) + 2.0, base, ["vret"] * count, ["amp_p"] * (count + 1), slots=["amp_p"])
    levels["VSS1"] = max(pair.top, rows["ret"].top) + 0.45

    # mirror, output driver and its source resistor, the bias sinks
    base = levels["VSS1"] + 0.44 + 1.2
    order = centroid_order(finger("mn1")[3], finger("mn2")[3])
    gates, stripes = interleave(order, {"A": "nmir", "B": "stage1"}, {"A": "nmir", "B": "nmir"}, "VSS", dummies=False)
    half = pcell_width(["mn1", "mn2"]) / 2
    place("mirror", ["mn1", "mn2"], -half, base, gates, stripes, slots=["VSS", "nmir", "stage1"])
    count = finger("mo")[3]
    mo = place("mo", ["mo"], half + 2.33, base, ["stage1"] * count, alternate(count, "sout", "OUT"),
               slots=["sout", "OUT"])
    kind, w, l, bends = RESISTORS["rso"]
    boxes = resistor(cv, kind, mo.right + 2.5, base + 1.0, w, l, bends)
    ends["rso"] = sorted((end_term(box) for box in boxes), key=lambda term: term.y)
    kind, w, l, bends = RESISTORS["rz"]
    rz_left = snap(mo.right + 2.5 + RESISTORS["rso"][1] + 2.0)
    boxes = resistor(cv, kind, rz_left, base + 1.05, w, l, bends)
    ends["rz"] = sorted((end_term(box) for box in boxes), key=lambda term: term.y)
    right = rz_left + w + 2.0
    place("sinko", ["sbo", "sco"], rel(right), base, ["nsink", "VCM"], ["VSS", "sko", "pbo"], bottom=["nsink"])
    place("srt", ["srt"], rel(rows["sinko"].right) + 2.5, base, ["nsink"], ["VSS", "prt"], bottom=["nsink"])
    place("mbias", ["mbias"], rel(rows["srt"].right) + 2.0, base, ["IBIAS"], ["VSS", "IBIAS"])
    for key, names, left, drain in (("sink1", ["sb1", "sc1"], -half - 11.33, "pb1"),
                                    ("sink2", ["sb2", "sc2"], -half - 15.83, "pb2")):
        place(key, names, left, base, ["nsink", "VCM"], ["VSS", key.replace("sink", "sk"), drain], bottom=["nsink"])
    top_n = max(r.top for r in rows.values())

    # folding devices, each in its own well on its source
    base = top_n + 2.35
    count = finger("mcg1")[3]
    place("mcg1", ["mcg1"], -1.25 - pcell_width(["mcg1"]), base, ["tail"] * count, alternate(count, "fold1", "stage1"),
          slots=["fold1", "stage1"], bottom=["tail"])
    place("mcg2", ["mcg2"], 1.25, base, ["tail"] * count, alternate(count, "fold2", "nmir"), slots=["fold2", "nmir"],
          bottom=["tail"])
    for key, net in (("mcg1", "fold1"), ("mcg2", "fold2")):
        r = rows[key]
        ties[net] = tap(cv, "n", r.left, r.right, r.top_edge + 0.5, net)
        cv.box("NWell", r.left - 0.31, base - 1.0, r.right + 0.31, ties[net].y + 0.22 + 0.31)
    well_top = ties["fold1"].y + 0.22 + 0.31

    # cascodes in their own wells, long resistors beside them
    base = well_top + 1.8 + 1.0
    count = finger("mpc1")[3]
    place("mpc1", ["mpc1"], -1.5 - pcell_width(["mpc1"]), base, ["pb2"] * count, alternate(count, "src1", "fold1"),
          slots=["src1", "fold1"], bottom=["pb2"])
    place("mpc2", ["mpc2"], 1.5, base, ["pb2"] * count, alternate(count, "src2", "fold2"), slots=["src2", "fold2"],
          bottom=["pb2"])
    for key, net in (("mpc1", "src1"), ("mpc2", "src2")):
        r = rows[key]
        ties[net] = tap(cv, "n", r.left, r.right, r.top_edge + 0.5, net)
        cv.box("NWell", r.left - 0.31, base - 1.0, r.right + 0.31, ties[net].y + 0.22 + 0.31)
    cascode_top = ties["src1"].y + 0.22 + 0.31
    low = well_top + 1.7
    ends["rpb2"] = serpentine(cv, "rpb2", rows["mpc1"].left - 2.5 - RESISTORS["rpb2"][1], low, ("pb2", "pr2"),
                              leftward=True)
    kind, w, l, bends = RESISTORS["rrt"]
    left = rows["sinko"].left - 1.0 - (SEGMENTS["rrt"] * (w + 0.9) - 0.9)
    ends["rrt"] = serpentine(cv, "rrt", left, low, ("VCM", "rraw"))

    # supply well: bias diodes and the output load
    levels["VDD1"] = cascode_top + 1.8 + 0.31
    base = levels["VDD1"] + 0.44 + 1.2
    supply = []
    place("pb1", ["pb1"], rel(rows["sink1"].left) - 0.5, base, ["pb1"] * 2, ["VDD", "pb1", "VDD"], bottom=["pb1"])
    place("pb2", ["pb2"], rel(ends["rpb2"][1].mid()) - 3.53, base, ["pr2"], ["VDD", "pr2"], bottom=["pr2"])
    count = finger("mpl")[3]
    place("mpl", ["mpl"], rel(mo.left) + 3.0, base, ["pbo"] * count, alternate(count, "VDD", "OUT"),
          slots=["VDD", "OUT"], bottom=["pbo"])
    place("pbo", ["pbo"], rel(rows["sinko"].left) + 0.5, base, ["pbo"], ["VDD", "pbo"], bottom=["pbo"])
    gates, stripes = interleave(["A", "A", "B", "B"], {"A": "prt", "B": "rraw"}, {"A": "prt", "B": "prt"}, "VDD",
                                dummies=False)
    place("prt", ["prt", "pcr"], rel(rows["srt"].strips[1]) - 1.53, base, gates, stripes, slots=["prt", "VDD", "rraw"],
          bottom=["prt"])
    supply += ["pb1", "pb2", "mpl", "pbo", "prt"]
    levels["VDD2"] = max(rows[key].top for key in supply) + 0.5
    for key in supply:
        rows[key].tie = "VDD2"

    # current sources, rows alternately mirrored
    base = levels["VDD2"] + 0.44 + 1.2
    share = spec("mp1", "mp2")[3] // (2 * SOURCE_ROWS)
    for index in range(SOURCE_ROWS):
        key = f"mp_{index}"
        swap = {"A": "B", "B": "A"} if index % 2 else {}
        order = [swap.get(owner, owner) for owner in centroid_order(share, share)]
        gates, stripes = interleave(order, {"A": "src1", "B": "src2"}, {"A": "pb1", "B": "pb1"}, "VDD", dummies=False)
        piece(key, {"mp1": share, "mp2": share}, -span("mp1", len(gates)) / 2, base, gates, stripes,
              slots=["src1", "VDD", "src2"], bottom=["pb1"] if index % 2 == 0 else ())
        supply.append(key)
        if index % 2 == 0:
            base = rows[key].top_edge + 1.2
        else:
            levels[f"VDD{index // 2 + 3}"] = rows[key].top + 0.5
            base = levels[f"VDD{index // 2 + 3}"] + 0.44 + 1.2

    # gate capacitors of the bias diodes, a tie over every row
    pbo_x = rows["sinko"].right - 0.16
    for index, parts in enumerate(GATE_ROWS):
        left = -sum(span(name, count) for name, count in parts) / 2 - 1.0 * (len(parts) - 1)
        if parts[0][0] == "dbo":
            left = rel(pbo_x) + 1.0 - span("dbo", parts[0][1])
        for name, count in parts:
            gate = {"db1": "pb1", "db2": "pb2", "dbo": "pbo", "drt": "prt"}[name]
            if name == "drt":
                left = max(left, rel(rows["srt"].strips[1]) - 1.0)
            key = f"{name}_{index}"
            piece(key, {name: count}, left, base, [gate] * count, ["VDD"] * (count + 1), bottom=[gate])
            supply.append(key)
            left += span(name, count) + 2.0
        tie = f"VDD{len(levels) - 1}"
        levels[tie] = max(rows[f"{name}_{index}"].top_edge for name, _ in parts) + 0.5
        for name, _ in parts:
            rows[f"{name}_{index}"].tie = tie
        base = levels[tie] + 0.44 + 1.2
    for name in ("mp1", "mp2", "db1", "db2", "dbo", "drt"):
        if drawn.get(name) != finger(name)[3]:
            raise ValueError(f"{name}: {drawn.get(name)} fingers drawn, {finger(name)[3]} in the table")

    # ties across the widest row of each half, the supply well around them
    lower = [key for key in rows if key not in supply and not key.startswith(("mcg", "mpc"))]
    supply_ties = sorted((name for name in levels if name.startswith("VDD")), key=lambda name: levels[name])
    for names, kind, keys in ((("VSS0", "VSS1"), "p", lower), (supply_ties, "n", supply)):
        low = min(rows[key].left for key in keys) - 2.5
        high = max(rows[key].right for key in keys) + 2.5
        for name in names:
            ties[name] = tap(cv, kind, low, high, levels[name], name[:3])
    ties["supply"] = supply_ties
    cv.box("NWell", ties["VDD1"].x0 - 0.31, levels["VDD1"] - 0.31, ties["VDD1"].x1 + 0.31,
           ties[supply_ties[-1]].y + 0.22 + 0.31)
    return rows, ties, ends


def link(cv, x, first, second, net=None, stretch=False):
    """Metal3 at x between two terminals, with vias onto each; with stretch, a terminal short of x is stretched."""
    net = net or first.net or second.net
    for term in (first, second):
        if stretch and not term.x0 <= x <= term.x1:
            cv.hwire(term.level, term.y, term.x1 if x > term.x1 else term.x0, x, term.width, net)
        cv.land(term, x, M3, net)
    cv.vwire(M3, x, first.y, second.y, 0.3, net)


def reach(cv, term, x, net):
    """Lands Metal3 at x on a terminal, stretching the terminal's metal to x if it is short of it."""
    if not term.x0 <= x <= term.x1:
        cv.hwire(term.level, term.y, term.x1 if x > term.x1 else term.x0, x, term.width, net)
    cv.land(term, x, M3, net)


def route_amp(cv, cx, amp):
    """Wires inside the amplifier. Returns the terminals left for the routes outside it."""
    rows, ties, parts = amp
    r = rows
    ends = {}

    def at(offset):
        return snap(cx + offset)

    def pieces(prefix):
        return [rows[key] for key in rows if key.startswith(prefix)]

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
    zero, top = parts["rz"]
    rz_x = top.mid()
    cv.stack(at(-2.35), jog, M3, M2, "stage1")
    cv.hwire(M2, jog, at(-2.35), rz_x, 0.2, "stage1")
    for x, low in ((snap(r["mo"].left + 4.0), r["mo"].gates["stage1"].y), (rz_x, top.y)):
        cv.stack(x, jog, M2, M1, "stage1")
        cv.metal(M1, x - 0.13, low, x + 0.13, jog, "stage1")
    cv.land(zero, rz_x, M3, "zero")
    ends["zero"] = (rz_x, zero.y)

    # output: driver drain to load drain, driver source through rso to ground
    for offset in (8.0, 11.0):
        link(cv, snap(r["mo"].left + offset), r["mo"].buses["OUT"], r["mpl"].buses["OUT"])
    bus = r["mpl"].buses["OUT"]
    ends["OUT"] = (snap(bus.x1 - 0.6), bus.y)
    low_end, high_end = parts["rso"]
    cv.metal(M1, low_end.x0, ties["VSS1"].y, low_end.x1, low_end.y, "VSS")
    bus = r["mo"].buses["sout"]
    x = high_end.mid()
    cv.hwire(M2, bus.y, bus.x1 - 0.1, x, bus.width, "sout")
    cv.vwire(M2, x, bus.y, high_end.y, 0.3, "sout")
    cv.stack(x, high_end.y, M1, M2, "sout")

    # bias diodes: sink drains, diodes, the gates they drive and their gate capacitors
    pb1 = snap(r["sink1"].right + 0.64)
    caps = pieces("db1_")
    link(cv, pb1, r["sink1"].buses["pb1"], r["pb1"].buses["pb1"], stretch=True)
    cv.vwire(M3, pb1, r["pb1"].buses["pb1"].y, max(c.gates["pb1"].y for c in caps), 0.3, "pb1")
    for term in [r["pb1"].gates["pb1"]] + [s.gates["pb1"] for s in pieces("mp_")] + [c.gates["pb1"] for c in caps]:
        reach(cv, term, pb1, "pb1")

    pb2 = snap(r["sink2"].right - 0.16)
    caps = pieces("db2_")
    straps = [r["mpc1"].gates["pb2"], r["mpc2"].gates["pb2"]]
    link(cv, pb2, r["sink2"].buses["pb2"], straps[0], stretch=True)
    cv.vwire(M3, pb2, straps[0].y, max(c.gates["pb2"].y for c in caps), 0.3, "pb2")
    for term in caps:
        reach(cv, term.gates["pb2"], pb2, "pb2")
    cv.hwire(M1, straps[0].y, straps[0].x1 - 0.1, straps[1].x0 + 0.1, 0.3, "pb2")
    first, last = parts["rpb2"]
    cv.hwire(M1, straps[0].y, straps[0].x0 + 0.1, first.mid(), 0.3, "pb2")
    cv.vwire(M1, first.mid(), first.y, straps[0].y, 0.3, "pb2")
    x = last.mid()
    diode = r["pb2"]
    cv.land(last, x, M3, "pr2")
    cv.vwire(M3, x, last.y, diode.buses["pr2"].y, 0.3, "pr2")
    reach(cv, diode.gates["pr2"], x, "pr2")
    reach(cv, diode.buses["pr2"], x, "pr2")

    pbo = snap(r["sinko"].right - 0.16)
    caps = pieces("dbo_")
    link(cv, pbo, r["sinko"].buses["pbo"], r["pbo"].buses["pbo"], stretch=True)
    cv.vwire(M3, pbo, r["pbo"].buses["pbo"].y, caps[0].gates["pbo"].y, 0.3, "pbo")
    bar = r["pbo"].gates["pbo"]
    cv.hwire(M1, bar.y, r["mpl"].gates["pbo"].x1, pbo + 0.19, 0.3, "pbo")
    cv.land(bar, pbo, M3, "pbo")
    reach(cv, caps[0].gates["pbo"], pbo, "pbo")

    prt = snap(r["srt"].strips[1])
    caps = pieces("drt_")
    link(cv, prt, r["srt"].buses["prt"], r["prt"].buses["prt"], stretch=True)
    cv.vwire(M3, prt, r["prt"].buses["prt"].y, caps[0].gates["prt"].y, 0.3, "prt")
    reach(cv, r["prt"].gates["prt"], prt, "prt")
    reach(cv, caps[0].gates["prt"], prt, "prt")

    # return level: rrt to the mirror output
    start, end = parts["rrt"]
    bus = r["prt"].buses["rraw"]
    x = end.mid()
    cv.land(end, x, M3, "rraw")
    cv.vwire(M3, x, end.y, bus.y, 0.3, "rraw")
    cv.stack(x, bus.y, M3, M4, "rraw")
    cv.land(bus, bus.mid(), M4, "rraw")
    cv.hwire(M4, bus.y, x, bus.mid(), 0.3, "rraw")
    ends["rraw"] = (bus.mid(), bus.y)

    # sink gates: nsink and VCM
    straps = [r[key].gates["nsink"] for key in ("sink2", "sink1", "sinko", "srt")]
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
    x = start.mid()
    cv.land(start, x, M4, "VCM")
    cv.vwire(M4, x, low, start.y, 0.3, "VCM")
    ends["VCM"] = (vcm[0][0], low)

    # IBIAS diode
    mbias = r["mbias"]
    x = mbias.strips[1]
    bar = mbias.gates["IBIAS"]
    cv.hwire(M1, bar.y, bar.x1, x + 0.19, 0.3, "IBIAS")
    link(cv, x, mbias.buses["IBIAS"], bar)
    ends["IBIAS"] = (x, bar.y)
    ends["nbias"] = r["tail"].gates["nbias"]

    # tunnelling return on amp_p
    ret, strap = r["ret"], r["pair"].gates["amp_p"]
    x = snap(ret.left + 1.0)
    cv.stack(strap.x1 - 0.2, strap.y, M1, M2, "amp_p")
    cv.hwire(M2, strap.y, strap.x1 - 0.2, x, 0.2, "amp_p")
    cv.stack(x, strap.y, M2, M3, "amp_p")
    cv.vwire(M3, x, ret.buses["amp_p"].y, strap.y, 0.3, "amp_p")
    cv.land(ret.buses["amp_p"], x, M3)
    ends["vret"] = ret.gates["vret"]

    # ground: NMOS sources to the substrate ties
    half = (r["tail"].right - r["tail"].left) / 2
    for share in (-0.85, -0.6, 0.6, 0.85):
        link(cv, at(share * half), r["tail"].buses["VSS"], ties["VSS0"], "VSS")
    for key in ("mirror", "mbias"):
        for strip, net in zip(r[key].strips, r[key].stripes):
            if net == "VSS":
                cv.metal(M1, strip - 0.08, ties["VSS1"].y, strip + 0.08, r[key].base + 0.1, "VSS")
    for key in ("sink1", "sink2", "sinko", "srt"):
        link(cv, r[key].strips[0], r[key].buses["VSS"], ties["VSS1"], "VSS")
    for x in (ties["VSS0"].x0 + 0.5, ties["VSS0"].x1 - 0.5):
        link(cv, snap(x), ties["VSS0"], ties["VSS1"], "VSS")

    # supply: sources and gate capacitors to the ties
    for part in r.values():
        tie = getattr(part, "tie", None)
        if tie is None:
            continue
        for strip, net in zip(part.strips, part.stripes):
            if net == "VDD":
                cv.metal(M1, strip - 0.08, part.top_edge - 0.1, strip + 0.08, ties[tie].y, "VDD")
    for index in range(SOURCE_ROWS):
        tie = f"VDD{2 + (index + 1) // 2}"
        for offset in (-30, 30):
            link(cv, at(offset), r[f"mp_{index}"].buses["VDD"], ties[tie], "VDD")
    supply = ties["supply"]
    for x in (snap(ties["VDD1"].x0 + 0.5), snap(ties["VDD1"].x1 - 0.5)):
        for tie in supply:
            cv.land(ties[tie], x, M3, "VDD")
        cv.vwire(M3, x, ties[supply[0]].y, ties[supply[-1]].y, 0.3, "VDD")
    ends["VDD"] = (snap(ties["VDD1"].x0 + 0.5), snap((ties[supply[0]].y + ties[supply[-1]].y) / 2))

    # current source drains to the cascode sources and their wells
    for net, offsets, cascode in (("src1", (-12, -4.5), "mpc1"), ("src2", (4.5, 12), "mpc2")):
        for offset in offsets:
            x = at(offset)
            link(cv, x, r[cascode].buses[net], r[f"mp_{SOURCE_ROWS - 1}"].buses[net])
            cv.land(ties[net], x, M3)
            for index in range(SOURCE_ROWS - 1):
                cv.land(r[f"mp_{index}"].buses[net], x, M3)

    # inputs out to the left on Metal2
    for net, term in (("amp_p", r["pair"].gates["amp_p"]), ("inn", r["pair"].gates["inn"])):
        cv.land(term, term.x0 + 0.2, M2, net)
        exit_x = snap(ties["VSS0"].x0 - 2.0)
        cv.hwire(M2, term.y, term.x0 + 0.2, exit_x, 0.2, net)
        ends[net] = (exit_x, term.y)
    return ends


def cap_extent(name):
    return 2 * snap(MIMS[name][0] / 2) + 3.2


def draw_bank(cv, bank, x, y, caps, gaps=()):
    """Places a bank's caps, rows from y up and columns from x right. Returns the bank's extent.

    gaps gives the space over each row, 2 um where it gives none.
    """
    bottom, right = y, x
    for index, columns in enumerate(bank):
        heights = [sum(cap_extent(name) for name in column) + 2.0 * (len(column) - 1) for column in columns]
        height = max(heights)
        left = x
        for column, column_height in zip(columns, heights):
            width = max(cap_extent(name) for name in column)
            level = bottom + (height - column_height) / 2
            for name in column:
                side, top_net, bottom_net = MIMS[name]
                size = cap_extent(name)
                cx, cy, extent = mim_cap(cv, left + (width - size) / 2, level, side, top_net, bottom_net)
                caps[name] = {"x": cx, "y": cy, "extent": extent}
                level += size + 2.0
            left += width + 2.0
        right = max(right, left - 2.0)
        bottom += height + (gaps[index] if index < len(gaps) else 2.0)
    return (x, y, right, bottom - (gaps[-1] if len(gaps) >= len(bank) else 2.0))


def route_top(cv, blocks):
    """Routes between the blocks, the banks and the pins."""
    chopper, chopper_ends, gain, gain_ties, cl51_end, string_nodes, rail, amp, amp_ends, rres, bottom = blocks[:11]
    caps, top, bias = blocks[11:]
    rows, ties, channel = chopper[:3]
    amp_ties = amp[1]

    def cap_line(name, offset, x, net):
        """Metal4 from a cap's centre (offset 0, the top plate) or its bottom plate (offset +-1.3) to x."""
        cap = caps[name]
        y = snap(cap["y"] + offset)
        left, right = min(x, cap["x"] - 6 if offset else cap["x"]), max(x, cap["x"] + 6 if offset else cap["x"])
        cv.hwire(M4, y, left, right, 0.3, net)
        if offset:
            for side in (-6, 6):
                cv.stack(cap["x"] + side, y, M4, M5, net, pads=False)
        return y

    def riser(x, y0, y1, net):
        """Metal3 from y0 to y1 at x with a via to Metal4 at each end."""
        cv.vwire(M3, x, y0, y1, 0.3, net)
        cv.stack(x, y0, M3, M4, net)
        cv.stack(x, y1, M3, M4, net)

    # ground: one Metal1 rail under the chopper, the gain switches and the amplifier, a Metal3 spine on the left
    spine = -1.5
    cv.hwire(M1, ties["VSS"].y, ties["VSS"].x1, gain_ties["p"].x0, 0.44, "VSS")
    cv.hwire(M1, ties["VSS"].y, gain_ties["p"].x1, amp_ties["VSS0"].x0, 0.44, "VSS")
    for term in (ties["VSS"], rail):
        cv.hwire(M1, term.y, spine - 0.2, term.x0, 0.44, "VSS")
        cv.stack(spine, term.y, M1, M3, "VSS")
    lines = []
    for row in SIDE_BANK:
        members = [name for column in row for name in column]
        y = cap_line(members[-1], 1.3, spine, "VSS")
        for name in members[:-1]:
            if MIMS[name][2] == "VSS":
                cap_line(name, 1.3, caps[name]["x"], "VSS")
        lines.append(y)
    for name in ("cft", "cbf2", "cbf"):
        lines.append(cap_line(name, -1.3, spine, "VSS"))
    for y in lines:
        cv.stack(spine, y, M3, M4, "VSS")
    cv.vwire(M3, spine, ties["VSS"].y, max(lines), 0.3, "VSS")

    # pins on the left edge
    for net in ("SEL_IN", "SEL_REF", "G13", "CHOP", "VQ"):
        low, high = channel.spans[net]
        cv.hwire(M4, channel.y[net], PIN_X, low, 0.3, net)
        cv.label(M4, PIN_X + 0.2, channel.y[net], net)
    for net, y in (("VIN", 39.0), ("VREF", 39.6)):
        x, start = chopper_ends[net]
        cv.vwire(M3, x, start, y, 0.3, net)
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
    for term, x in ((ties["VCM"], snap(rows["scm_p"].left + 2.9)), (gain_ties["n"], snap(gain_ties["n"].x1 - 1.0))):
        cv.land(term, x, M3, "VCM")
        cv.vwire(M3, x, term.y, vcm_y, 0.3, "VCM")
        cv.stack(x, vcm_y, M3, M4, "VCM")
    x = snap(caps["cvcm"]["x"] + 3)
    cap_line("cvcm", 0, x, "VCM")
    riser(x, vcm_y, caps["cvcm"]["y"], "VCM")

    # source capacitor's bottom plate to the VCM riser
    y = cap_line("csrc", -1.3, x, "VCM")
    cv.stack(x, y, M3, M4, "VCM")

    # chopper output to the pair, source node to its capacitor
    x, start = chopper_ends["amp_p"]
    pair_x, pair_y = amp_ends["amp_p"]
    turn = snap(pair_x + 0.5)
    cv.vwire(M3, x, start, 38.0, 0.3, "amp_p")
    cv.stack(x, 38.0, M3, M4, "amp_p")
    cv.hwire(M4, 38.0, x, turn, 0.3, "amp_p")
    cv.stack(turn, 38.0, M3, M4, "amp_p")
    cv.vwire(M3, turn, pair_y, 38.0, 0.3, "amp_p")
    cv.hwire(M2, pair_y, pair_x, turn, 0.2, "amp_p")
    cv.stack(turn, pair_y, M2, M3, "amp_p")
    x, start = chopper_ends["src"]
    cap_line("csrc", 0, x, "src")
    cv.vwire(M3, x, start, caps["csrc"]["y"], 0.3, "src")
    cv.stack(x, caps["csrc"]["y"], M3, M4, "src")

    # gain switches: inn, taps and gates
    low, high = gain["g51n"].buses["inn"], gain["g51p"].buses["inn"]
    link(cv, snap(low.x0 + 8.5), low, high, "inn")
    inn_x, inn_y = amp_ends["inn"]
    east = gain["g13p"].buses["inn"]
    turn = snap(inn_x - 0.5)
    cv.hwire(M2, east.y, east.x1 - 0.1, turn, east.width, "inn")
    cv.stack(turn, east.y, M2, M3, "inn")
    cv.vwire(M3, turn, east.y, inn_y, 0.3, "inn")
    cv.stack(turn, inn_y, M2, M3, "inn")
    cv.hwire(M2, inn_y, turn, inn_x, 0.2, "inn")
    x = snap(caps["cinn"]["x"] - 3)
    cv.stack(x, east.y, M2, M3, "inn")
    cv.vwire(M3, x, east.y, caps["cinn"]["y"], 0.3, "inn")
    cv.stack(x, caps["cinn"]["y"], M3, M4, "inn")
    cap_line("cinn", 0, x, "inn")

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
    cv.hwire(M4, row0.y, row0.mid(), max(x13, row2.mid()), 0.3, "tap13")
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

    targets = {"g13_b": [("g13p", 1.3)], "g13_t": [("g13n", 0.4), ("kcl", 0.4)],
               "g51_t": [("g51n", 0.4), ("scl", 0.4)], "g51_b": [("g51p", 1.3)]}
    for index, net in enumerate(("g13_b", "g13_t", "g51_t", "g51_b")):
        x, y = chopper_ends[net]
        level = snap(y - index * 0.6)
        cv.vwire(M3, x, y, level, 0.3, net)
        cv.stack(x, level, M3, M4, net)
        far = x
        for device, offset in targets[net]:
            bar = gain[device].gates[net]
            target = snap(bar.x0 + offset)
            cv.stack(target, level, M3, M4, net)
            cv.vwire(M3, target, level, bar.y, 0.3, net)
            cv.land(bar, target, M3)
            far = max(far, target)
        cv.hwire(M4, level, x, far, 0.3, net)

    # output: string, banks and amplifier
    top_rows = [caps[column[0]]["y"] for column in (TOP_BANK[0][0], TOP_BANK[1][0])]
    end = string_nodes["OUT"][0]
    out_x = snap(caps["cl2"]["x"] - 15.5)
    cv.stack(end.mid(), end.y, M1, M4, "OUT")
    cv.hwire(M4, end.y, end.mid(), out_x, 0.3, "OUT")
    cv.vwire(M3, out_x, end.y, snap(top_rows[1] + 1.3), 0.3, "OUT")
    cv.stack(out_x, end.y, M3, M4, "OUT")
    cap_line("cl1", 0, caps["cl2"]["x"], "OUT")
    cv.stack(out_x, caps["cl1"]["y"], M3, M4, "OUT")
    cv.stack(out_x, top_rows[0], M3, M4, "OUT")
    cv.stack(out_x, snap(top_rows[1] + 1.3), M3, M4, "OUT")
    x, y = amp_ends["OUT"]
    turn = snap(top[1] - 2.4)
    west = snap(caps["cl51b"]["x"] + 20.0)
    cv.land(Term(M2, x, x, y, 0.3, "OUT"), x, M4, "OUT")
    cv.vwire(M4, x, y, turn, 0.3, "OUT")
    cv.hwire(M4, turn, west, x, 0.3, "OUT")
    cv.stack(west, turn, M3, M4, "OUT")
    cv.vwire(M3, west, turn, top_rows[0], 0.3, "OUT")
    cv.stack(west, top_rows[0], M3, M4, "OUT")
    cap_line("cl51a", 0, west, "OUT")
    for name in ("cc1", "cc2", "ccx"):
        cap_line(name, 1.3, caps["ccx"]["x"] if name == "cc1" else caps[name]["x"], "OUT")
    cv.label(M3, out_x, snap(end.y + 20.0), "OUT")

    # gain-51 capacitor's bottom plates
    x, y = cl51_end
    y1 = cap_line("cl51a", 1.3, caps["cl51b"]["x"], "cl51")
    cap_line("cl51b", 1.3, caps["cl51b"]["x"], "cl51")
    cv.vwire(M3, x, y, y1, 0.3, "cl51")
    cv.stack(x, y1, M3, M4, "cl51")

    # zero: rz to the Miller caps
    x, y = amp_ends["zero"]
    across = snap(top[1] - 1.2)
    target = snap(caps["ccx"]["x"] + 3)
    cv.vwire(M3, x, y, across, 0.3, "zero")
    cv.stack(x, across, M3, M4, "zero")
    cv.hwire(M4, across, target, x, 0.3, "zero")
    riser(target, across, top_rows[1], "zero")
    cap_line("cc1", 0, target, "zero")

    # reservoirs: caps, rres and the well ties of the chop drivers
    cap_line("cres_b1", 0, caps["cres_b2"]["x"], "reservoir_b")
    x = snap(ties["reservoir_b"].x0 + 2.5)
    cap_line("cres_b1", 0, x, "reservoir_b")
    cv.stack(x, caps["cres_b1"]["y"], M3, M4, "reservoir_b")
    cv.vwire(M3, x, ties["reservoir_b"].y, caps["cres_b1"]["y"], 0.3, "reservoir_b")
    cv.land(ties["reservoir_b"], x, M3, "reservoir_b")
    vq_end, res_end = sorted((end_term(box) for box in rres), key=lambda term: term.x0)
    cv.stack(res_end.mid(), res_end.y, M1, M4, "reservoir_b")
    cv.hwire(M4, res_end.y, res_end.mid(), x, 0.3, "reservoir_b")
    cv.stack(x, res_end.y, M3, M4, "reservoir_b")
    cap_line("cres_t1", 0, caps["cres_t2"]["x"], "reservoir_t")
    x = snap(ties["reservoir_t"].x0 + 2.7)
    cap_line("cres_t1", 0, x, "reservoir_t")
    cv.stack(x, caps["cres_t1"]["y"], M3, M4, "reservoir_t")
    cv.vwire(M3, x, ties["reservoir_t"].y, caps["cres_t1"]["y"], 0.3, "reservoir_t")
    cv.land(ties["reservoir_t"], x, M3, "reservoir_t")

    # VQ to rres
    x = snap(ties["VQ"].x0 + 3.25)
    cv.hwire(M1, vq_end.y, vq_end.mid(), x, vq_end.width, "VQ")
    cv.stack(x, vq_end.y, M1, M3, "VQ")
    cv.vwire(M3, x, ties["VQ"].y, vq_end.y, 0.3, "VQ")
    cv.land(ties["VQ"], x, M3, "VQ")

    # bias resistors and their lanes
    right = max(cv.cell.dbbox().right, bias[2])
    order = ("IBIAS", "nbias", "nsink", "vret", "rraw")
    lanes = {net: snap(right + 1.0 + 0.8 * index) for index, net in enumerate(order)}
    lows = {}
    for name, nets in (("rbf", ("IBIAS", "nbias")), ("rbf2", ("IBIAS", "nsink")), ("rft", ("rraw", "vret"))):
        for box, net in zip(sorted(bottom[name], key=lambda box: box[1]), nets):
            y = snap((box[1] + box[3]) / 2)
            cv.hwire(M1, y, (box[0] + box[2]) / 2, lanes[net], box[3] - box[1], net)
            cv.stack(lanes[net], y, M1, M3, net)
            lows[net] = min(lows.get(net, y), y)
    highs = {}
    x, y = amp_ends["IBIAS"]
    cv.stack(x, y, M3, M4, "IBIAS")
    cv.hwire(M4, y, x, lanes["IBIAS"], 0.3, "IBIAS")
    cv.stack(lanes["IBIAS"], y, M3, M4, "IBIAS")
    highs["IBIAS"] = y
    cv.label(M3, lanes["IBIAS"], snap(lows["IBIAS"] + 2.0), "IBIAS")
    for net in ("nbias", "vret"):
        bar = amp_ends[net]
        cv.land(bar, bar.x1 - 0.2, M2, net)
        cv.hwire(M2, bar.y, bar.x1 - 0.2, lanes[net], 0.2, net)
        cv.stack(lanes[net], bar.y, M2, M3, net)
    strap = amp_ends["nsink"]
    cv.hwire(M2, strap.y, strap.mid(), lanes["nsink"], 0.2, "nsink")
    cv.stack(lanes["nsink"], strap.y, M2, M3, "nsink")
    x, y = amp_ends["rraw"]
    cv.hwire(M4, y, x, lanes["rraw"], 0.3, "rraw")
    cv.stack(lanes["rraw"], y, M3, M4, "rraw")
    highs["rraw"] = y
    for net, name in (("nbias", "cbf"), ("nsink", "cbf2"), ("vret", "cft")):
        highs[net] = cap_line(name, 0, lanes[net], net)
        cv.stack(lanes[net], highs[net], M3, M4, net)
    for net in order:
        cv.vwire(M3, lanes[net], lows[net], highs[net], 0.3, net)

    # supply label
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
    gain, gain_ties, cl51_end = draw_gain(cv, chopper[1]["VSS"].x1 + GAIN_GAP, CHOPPER[1])

    print("frontend: feedback string")
    string_nodes, rail = draw_string(cv, *STRING_AT)

    print("frontend: side bank and rres")
    caps = {}
    side = draw_bank(cv, SIDE_BANK, *SIDE_BANK_AT, caps, gaps=[BIAS_GAP])
    kind, w, l, bends = RESISTORS["rres"]
    rres = resistor(cv, kind, *RRES_AT, w, l, bends)

    print("frontend: amplifier")
    axis = snap(max(gain_ties["p"].x1, rail.x1 + 0.7, side[2] + 0.6) + AMP_GAP + amp_reach())
    amp = draw_amp(cv, axis, CHOPPER[1])
    amp_ends = route_amp(cv, axis, amp)

    print("frontend: top bank")
    level = snap(max(side[3], cv.cell.dbbox().top) + BANK_GAP)
    top_bank = draw_bank(cv, TOP_BANK, 0, level, caps)
    bias_bank = draw_bank(cv, BIAS_BANK, snap(top_bank[2] + BIAS_GAP), level, caps)

    # rbf, rbf2 and rft lie along the bottom edge, turned so that both ends of each face the right edge
    print("frontend: bias resistors")
    right = max(cv.cell.dbbox().right, bias_bank[2])
    bottom = {}
    for index, name in enumerate(("rbf", "rbf2", "rft")):
        kind, w, l, bends = RESISTORS[name]
        bottom[name] = resistor(cv, kind, right - 2.0, CHOPPER[1] - 8.0 - index * 8.0, w, l, bends, rotation=90)

    print("frontend: routes")
    route_top(cv, (chopper, chopper_ends, gain, gain_ties, cl51_end, string_nodes, rail, amp, amp_ends, rres, bottom,
                   caps, top_bank, bias_bank))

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
