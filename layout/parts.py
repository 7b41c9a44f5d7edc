# Device rows, taps, resistors and MIM caps from IHP's PCells

from drawing import M1, M2, M4, M5, Term, snap, um

STRAP_GAP = 0.36
STRAP = 0.30
TAP = 0.44


class Row:
    """A placed multi-finger PCell: buses[net] and gates[net] are terminals, left, right, bottom and top its extent."""

    def __init__(self):
        self.buses, self.gates = {}, {}


def mos_row(cv, kind, x, y, l, finger, gates, stripes, slots=None, widths=None, buses="over", bottom=()):
    """One PCell of len(gates) fingers, its active area's lower left corner at (x, y).

    stripes are the nets of the source and drain stripes, left to right. A gate net written "*net" is a
    dummy finger at a row end, gate tied to its outer stripe, which must be on net. Other gate nets get a
    poly strap on top, or at the bottom when named in bottom (with two nets and no bottom, the second).
    Each stripe net gets a Metal2 bus over the channel, at its place in slots (bottom to top, None for a
    place left free), or below or above the channel when buses says so.
    """
    count = len(gates)
    if len(stripes) != count + 1:
        raise ValueError(f"{count} fingers need {count + 1} stripes, not {len(stripes)}")
    shapes = cv.pcell(kind, {"w": um(finger * count), "l": um(l), "ng": str(count)}, x, y)
    active = max(shapes["Activ"], key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    left, base, right, top = active
    strips = sorted({snap((box[0] + box[2]) / 2) for box in shapes["Metal1"] if box[3] - box[1] > finger - 0.01})
    fingers = sorted({(box[0], box[2]) for box in shapes["GatPoly"] if box[3] - box[1] > finger})
    if len(strips) != count + 1 or len(fingers) != count:
        raise RuntimeError(f"{kind} PCell gave {len(strips)} stripes and {len(fingers)} gates for {count} fingers")
    row = Row()
    row.left, row.right, row.base, row.top_edge = left, right, base, top
    row.strips, row.fingers, row.stripes = strips, fingers, stripes
    row.bottom, row.top = base, top

    # gate straps
    strapped = [net for net in dict.fromkeys(gates) if not net.startswith("*")]
    if len(strapped) > 2 or (len(strapped) == 2 and bottom and len([n for n in strapped if n in bottom]) != 1):
        raise ValueError(f"gate nets {strapped} need one strap on top and at most one at the bottom")
    for index, net in enumerate(strapped):
        upper = net not in bottom if bottom else index == 0
        chosen = [number for number, gate in enumerate(gates) if gate == net]
        low, high = (top + STRAP_GAP, top + STRAP_GAP + STRAP) if upper else (base - STRAP_GAP - STRAP, base - STRAP_GAP)
        _strap(cv, [fingers[number] for number in chosen], low, high, top if upper else base, net)
        first, last = fingers[chosen[0]], fingers[chosen[-1]]
        row.gates[net] = Term(M1, _bar_left(first), _bar_right(last), snap((low + high) / 2), STRAP, net)
        if upper:
            row.top = max(row.top, high)
        else:
            row.bottom = min(row.bottom, low)

    # dummies at the ends, gate tied to the outer stripe
    for number, gate in enumerate(gates):
        if not gate.startswith("*"):
            continue
        net = gate[1:]
        side = 0 if number == 0 else -1
        if number not in (0, count - 1) or stripes[side] != net or stripes[side + (1 if side == 0 else -1)] != net:
            raise ValueError(f"dummy finger {number} of {count} must be at an end, between two stripes on {net}")
        outer = strips[side]
        low, high = top + STRAP_GAP, top + STRAP_GAP + STRAP
        _strap(cv, [fingers[number]], low, high, top, net)
        cv.metal(M1, outer - 0.08, top - 0.1, outer + 0.08, high, net)
        bar = (_bar_left(fingers[number]), _bar_right(fingers[number]))
        cv.metal(M1, min(outer - 0.08, bar[0]), low, max(outer + 0.08, bar[1]), high, net)
        row.top = max(row.top, high)

    # source and drain buses
    nets = list(dict.fromkeys(stripes))
    slots = slots or nets
    if set(nets) - set(slots):
        raise ValueError(f"no bus place for {sorted(set(nets) - set(slots))}")
    widths = widths or {}
    if buses in ("below", "above"):
        lower = [net in bottom if bottom else index == 1 for index, net in enumerate(strapped)]
        if any(lower) if buses == "below" else not all(lower):
            raise ValueError(f"buses {buses} the channel would cross a gate strap")
        sign = -1 if buses == "below" else 1
        edge = base if buses == "below" else top
        centres = [edge + sign * (0.55 + index * 0.6) for index in range(len(slots))]
        default = 0.3
        far = centres[-1] + sign * 0.2
        for strip, net in zip(strips, stripes):
            cv.metal(M1, strip - 0.08, min(far, edge - sign * 0.1), strip + 0.08, max(far, edge - sign * 0.1), net)
        row.bottom, row.top = min(row.bottom, far), max(row.top, far)
    else:
        pitch = finger / len(slots)
        centres = [base + (index + 0.5) * pitch for index in range(len(slots))]
        default = min(0.6, snap(pitch - 0.3))
        if default < 0.2:
            raise ValueError(f"{finger} um fingers are too narrow for {len(slots)} buses")
    for net, centre in zip(slots, centres):
        if net not in nets:
            continue
        width = widths.get(net, default)
        rows = max(1, int((width - 0.29) / 0.41 + 1e-6) + 1)
        height = rows * 0.19 + (rows - 1) * 0.22 + 0.1
        mine = [strip for strip, owner in zip(strips, stripes) if owner == net]
        for strip in mine:
            cv.metal(M1, strip - 0.105, centre - height / 2, strip + 0.105, centre + height / 2, net)
            cv.via_array(1, strip, centre, 1, rows)
        x0, x1 = mine[0] - 0.15, mine[-1] + 0.15
        if (x1 - x0) * width < 0.15:
            grow = (0.15 / width - (x1 - x0)) / 2
            x0, x1 = x0 - grow, x1 + grow
        cv.metal(M2, x0, centre - width / 2, x1, centre + width / 2, net)
        row.buses[net] = Term(M2, snap(x0), snap(x1), snap(centre), width, net)
    return row


def _bar_left(finger):
    centre = (finger[0] + finger[1]) / 2
    return snap(min(finger[0] + 0.02, centre - 0.13))


def _bar_right(finger):
    centre = (finger[0] + finger[1]) / 2
    return snap(max(finger[1] - 0.02, centre + 0.13))


def _strap(cv, fingers, low, high, edge, net):
    """Poly from each finger to a strap between low and high, contacts on every finger, a Metal1 bar over them."""
    middle = (low + high) / 2
    for x0, x1 in fingers:
        cv.box("GatPoly", x0, min(edge, low), x1, max(edge, high))
        if x1 - x0 >= 0.3:
            cv.contacts(x0 + 0.07, middle - 0.08, x1 - 0.07, middle + 0.08)
        else:
            centre = (x0 + x1) / 2
            cv.contacts(centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    reach = [max(0.0, (0.3 - (x1 - x0)) / 2) for x0, x1 in fingers]
    cv.box("GatPoly", fingers[0][0] - reach[0], low, fingers[-1][1] + reach[-1], high)
    cv.metal(M1, _bar_left(fingers[0]), low, _bar_right(fingers[-1]), high, net)


def tap(cv, kind, x0, x1, y, net):
    """A strip of substrate (kind p) or n-well (kind n) ties along x; y is its lower edge."""
    cv.box("Activ", x0, y, x1, y + TAP)
    cv.contacts(x0 + 0.07, y + 0.07, x1 - 0.07, y + TAP - 0.07)
    cv.metal(M1, x0, y, x1, y + TAP, net)
    if kind == "p":
        cv.box("pSD", x0 - 0.03, y - 0.03, x1 + 0.03, y + TAP + 0.03)
    return Term(M1, x0, x1, snap(y + TAP / 2), TAP, net)


def resistor(cv, kind, x, y, w, l, bends=0, rotation=0):
    """An rppd or rhigh PCell; returns the boxes of its two Metal1 ends, in the PCell's order."""
    return cv.pcell(kind, {"w": um(w), "l": um(l), "b": str(bends)}, x, y, rotation)["Metal1"]


def end_term(box, net=None):
    """A resistor end as a horizontal terminal."""
    return Term(M1, box[0], box[2], snap((box[1] + box[3]) / 2), snap(box[3] - box[1]), net)


def mim_cap(cv, x, y, side, top_net, bottom_net, gap=3.2):
    """One cap_cmim of the given side drawn as 2 x 2 units of half the side, lower left MIM corner at (x, y).

    The units share one Metal5 bottom plate and one TopMetal1 top plate. The bottom plate has a hole at
    the centre holding a Metal5 island under a TopVia1, so the top plate is reached from Metal4 at the
    centre. Returns the centre and the extent of the MIM.
    """
    unit = snap(side / 2)
    for column in range(2):
        for row in range(2):
            cv.pcell("cmim", {"w": um(unit), "l": um(unit)}, x + column * (unit + gap), y + row * (unit + gap))
    extent = snap(2 * unit + gap)
    cx, cy = snap(x + extent / 2), snap(y + extent / 2)
    # bottom plate around a hole that keeps 0.6 um from the units and from the island
    hole = 1.0
    for x0, y0, x1, y1 in ((x - 0.6, y - 0.6, cx - hole, y + extent + 0.6), (cx + hole, y - 0.6, x + extent + 0.6, y + extent + 0.6),
                           (cx - hole, y - 0.6, cx + hole, cy - hole), (cx - hole, cy + hole, cx + hole, y + extent + 0.6)):
        cv.box("Metal5", x0, y0, x1, y1, bottom_net)

    # top plate down to Metal4 through the island
    cv.box("Metal5", cx - 0.4, cy - 0.4, cx + 0.4, cy + 0.4, top_net)
    cv.box("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    cv.box("TopMetal1", x - 0.04, y - 0.04, x + extent + 0.04, y + extent + 0.04, top_net)
    cv.stack(cx, cy, M4, M5, top_net, pads=False)
    cv.metal(M4, cx - 0.19, cy - 0.19, cx + 0.19, cy + 0.19, top_net)
    return cx, cy, (snap(x), snap(y), snap(x + extent), snap(y + extent))
