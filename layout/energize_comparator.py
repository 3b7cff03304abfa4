"""Draws the energize comparator with its tap string and switch tree into build/gds/energize_comparator.gds."""
import re
import sys
from pathlib import Path

import gdstk

# STRING UNIT
RES_KIND = "sky130_fd_pr__res_xhigh_po_1p41"
RES_W = 1.41                # fixed by the device name
RES_L = 3.28

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice/energize_comparator.spice"
OUT = ROOT / "build/gds/energize_comparator.gds"
PORTS = "VBAT_CTL VSS VC CODE4 CODE3 CODE2 CODE1 CODE0 EN NFAST PFAST TRIP".split()

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = (69, 16)

CONTACT_TO_GATE = 0.195        # source/drain contact centre to gate edge
END = 0.145                    # end contact centre to the diffusion edge
STUB = 0.28                    # met2 stub width
PITCH = 0.64                   # met3 track pitch
MARGIN = 0.35                  # row edge to the centre of the nearest track
CLEAR = 0.43                   # closest centres of two stubs of different nets
TREE_PITCH = 2.6
APART = [{"C", "Y"}, {"TAP", "VC"}]         # nets kept a track apart where they run side by side


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.shapes = []
        self.pins = []           # (net, x, y, direction), y at the pin's via
        self.keep = []           # met3 keep-out boxes around the MIM
        self.last = None         # kind, right edge and height of the last diffusion

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def bounds(self):
        boxes = [s[1:] for s in self.shapes] + self.keep
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def moved(self, dx, dy):
        self.shapes = [(l, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for l, x0, y0, x1, y1 in self.shapes]
        self.pins = [(n, snap(x + dx), snap(y + dy), h) for n, x, y, h in self.pins]
        self.keep = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in self.keep]
        return self

    def add(self, other):
        self.shapes += other.shapes
        self.pins += other.pins
        self.keep += other.keep


# VIA STACKS

def li_to_met1(d, x, y):
    d.square("mcon", x, y, 0.085)
    d.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def met1_to_met2(d, x, y):
    d.square("via1", x, y, 0.075)
    d.box("met2", x - STUB / 2, y - 0.17, x + STUB / 2, y + 0.17)


def met2_to_met3(d, x, y):
    d.square("via2", x, y, 0.1)
    d.box("met2", x - STUB / 2, y - 0.185, x + STUB / 2, y + 0.185)
    d.box("met3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def contact_rows(y0, height, margin=0.06):
    count = max(1, int((height - 2 * margin + 0.17) / 0.34 + 1e-6))
    start = snap(y0 + (height - (count * 0.34 - 0.17)) / 2)
    return [snap(start + 0.085 + 0.34 * k) for k in range(count)]


# TRANSISTORS

def columns(x, count, l, gap=CONTACT_TO_GATE):
    return [snap(x + END + k * (2 * gap + l)) for k in range(count + 1)]


def island(d, kind, xs, y, w, l, sd, gates, tap_y=None):
    """One diffusion with a gate between each pair of contact columns xs.
    Each column and gate takes (net, how): 'up' or 'down' for a stub to a
    channel, 'tap' for li to the row's tap strip at tap_y, 'bar' for a
    column left to a met1 bar, 'bus_up' or 'bus_down' for a gate head on a
    met1 bus."""
    gate_xs = [snap((a + b) / 2) for a, b in zip(xs, xs[1:])]
    x0, x1 = xs[0] - END, xs[-1] + END
    d.box("diff", x0, y, x1, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    if d.last and d.last[0] == kind and 0 < x0 - d.last[1] < 1.2:
        # join the implant of a close neighbour, whose gap would be too narrow
        d.box(implant, d.last[1], max(y, d.last[2]) - 0.125, x0, min(y + w, d.last[3]) + 0.125)
    d.last = (kind, x1, y, y + w)
    if kind == "n":
        d.box("hvntm", x0 - 0.185, y - 0.185, x1 + 0.185, y + w + 0.185)
    rows = contact_rows(y, w)
    for cx, (net, how) in zip(xs, sd):
        for k, cy in enumerate(rows):
            d.square("licon", cx, cy, 0.085)
        d.box("li", cx - 0.085, rows[0] - 0.165, cx + 0.085, rows[-1] + 0.165)
        if how == "bar":
            for cy in rows[::2]:
                d.square("mcon", cx, cy, 0.085)
            d.box("met1", cx - 0.145, rows[0] - 0.16, cx + 0.145, rows[-1] + 0.16)
        if how in ("up", "down"):
            # li carries the column, met1 only under the via, to keep the drains light
            cy = rows[-1] if how == "up" else rows[0]
            li_to_met1(d, cx, cy)
            met1_to_met2(d, cx, cy)
            d.pins.append((net, cx, cy, how))
        elif how == "tap":
            d.box("li", cx - 0.085, min(rows[0], tap_y), cx + 0.085, max(rows[-1], tap_y))
    for k, (gx, (net, how)) in enumerate(zip(gate_xs, gates)):
        # a pin may sit over the source beside the gate, away from the drain
        px = {"<": xs[k], ">": xs[k + 1]}.get(how[-1], gx)
        how = how.rstrip("<>")
        top = how in ("up", "bus_up") or (how == "tap" and tap_y > y)
        hy = y + w + 0.385 if top else y - 0.385
        d.box("poly", gx - l / 2, min(y - 0.2, hy - 0.165), gx + l / 2, max(y + w + 0.2, hy + 0.165))
        d.square("licon", gx, hy, 0.085)
        d.box("npc", gx - 0.185, hy - 0.185, gx + 0.185, hy + 0.185)
        d.box("li", gx - 0.085, hy - 0.165, gx + 0.085, hy + 0.165)
        if how == "tap":
            d.box("li", gx - 0.085, min(hy, tap_y), gx + 0.085, max(hy, tap_y))
            continue
        li_to_met1(d, gx, hy)
        if how in ("up", "down"):
            d.box("met1", min(gx, px) - 0.145, hy - 0.16, max(gx, px) + 0.145, hy + 0.16)
            met1_to_met2(d, px, hy)
            d.pins.append((net, px, hy, how))
    return rows


def strip(d, kind, x0, y0, x1, y1, pin=None):
    """Tap in a rectangle 0.41 across, its contacts along the middle and li
    and met1 over them. pin is (net, x, y, direction)."""
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along = x1 - x0 > y1 - y0
    length = (x1 - x0 if along else y1 - y0) - 0.6
    count = int((length + 0.17) / 0.34)
    start = snap((x0 if along else y0) + 0.3 + (length - (count * 0.34 - 0.17)) / 2) + 0.085
    mid = (y0 + y1) / 2 if along else (x0 + x1) / 2
    for k in range(count):
        at = snap(start + 0.34 * k)
        xy = (at, mid) if along else (mid, at)
        d.square("licon", *xy, 0.085)
        if k % 2 == 0:
            d.square("mcon", *xy, 0.085)
    if along:
        d.box("li", x0 + 0.2, mid - 0.085, x1 - 0.2, mid + 0.085)
        d.box("met1", x0 + 0.2, mid - 0.145, x1 - 0.2, mid + 0.145)
    else:
        d.box("li", mid - 0.085, y0 + 0.2, mid + 0.085, y1 - 0.2)
        d.box("met1", mid - 0.145, y0 + 0.2, mid + 0.145, y1 - 0.2)
    if pin:
        net, px, py, how = pin
        met1_to_met2(d, px, py)
        d.pins.append(pin)


def tap_strip(d, kind, x0, x1, yc, net, pin_x, how):
    strip(d, kind, x0, yc - 0.205, x1, yc + 0.205, (net, pin_x, yc, how))


# CORE ROWS

def tail_row():
    """Tail mirror as a symmetric array, its enable switch and the string switch."""
    d = Drawing()
    tap_y = -0.575
    xs = columns(0, 4, 0.5)
    island(d, "n", xs, 0, 5, 0.5, [("STRING_BOTTOM", "down"), ("VSS", "tap")] * 2 + [("STRING_BOTTOM", "down")],
           [("EN", "up")] * 4, tap_y)
    xs = columns(xs[-1] + END + 0.3, 10, 1.0)
    island(d, "n", xs, 0, 5.5, 1.0, [("VSS", "tap"), ("TAIL_MIRROR", "up")] * 5 + [("VSS", "tap")],
           [("NFAST", "up")] * 10, tap_y)
    xs = columns(xs[-1] + END + 0.3, 1, 0.5)
    island(d, "n", xs, 0, 5, 0.5, [("TAIL_MIRROR", "up"), ("TAIL", "up")], [("EN", "up")], tap_y)
    tap_strip(d, "p", -1.2, xs[-1] + 0.5, tap_y, "VSS", -0.6, "down")
    return d


def pair_row(outs, shift=0.0):
    """Input pair interdigitated with a dummy at each end, in its own ring,
    and the NMOS of the gain and output stages."""
    d = Drawing()
    w = 10
    bottom = -0.95
    x = 0.78 - shift
    for part in ("dummy", "pair", "dummy"):
        if part == "dummy":
            xs = columns(x, 1, 0.5)
            island(d, "n", xs, 0, w, 0.5, [("VSS", "tap")] * 2, [("VSS", "tap")], bottom)
        else:
            xs = columns(x, 4, 0.5)
            island(d, "n", xs, 0, w, 0.5,
                   [("A", "up"), ("TAIL", "down"), ("B", "up"), ("TAIL", "down"), ("A", "up")],
                   [("TAP", "down"), ("VC", "down"), ("VC", "down"), ("TAP", "down")], bottom)
        x = xs[-1] + END + 0.3
    right = x - 0.3 + 0.37
    top = w + 0.37 + 0.205
    strip(d, "p", -shift, top - 0.205, right + 0.41, top + 0.205)
    strip(d, "p", -shift, bottom + 0.205, 0.41 - shift, top - 0.205)
    strip(d, "p", right, bottom + 0.205, right + 0.41, top - 0.205)

    # gain stage and output NMOS at the top of the row, under the output PMOS,
    # so that their stubs to the channel above stay short
    out1, out2 = outs
    hold = columns(out1[0] - END - 0.3 - 2 * END - 2 * CONTACT_TO_GATE - 0.5, 1, 0.5)
    pull = columns(hold[0] - END - 0.3 - 2 * END - 4 * CONTACT_TO_GATE - 1.0, 2, 0.5)
    if pull[0] - END < right + 0.41 + 0.37:
        sys.exit("the gain stage runs into the ring of the pair")
    tap_y = w - 2 - 1.055
    island(d, "n", pull, w - 2, 2, 0.5, [("C", "up"), ("VSS", "tap"), ("Y", "up")], [("C", "up"), ("C", "up<")], tap_y)
    island(d, "n", hold, w - 0.5, 0.5, 0.5, [("Y", "up"), ("VSS", "tap")], [("ENB", "down")], tap_y)
    # YB drains face the second inverter, so that no YB stub runs beside a Y stub
    island(d, "n", out1, w - 0.5, 0.5, 0.5, [("VSS", "tap"), ("YB", "up")], [("Y", "up<")], tap_y)
    island(d, "n", out2, w - 1, 1, 0.5, [("VSS", "tap"), ("TRIP", "up")], [("YB", "up<")], tap_y)
    strip(d, "p", right + 0.41, tap_y - 0.205, out2[-1] + 0.5, tap_y + 0.205)
    d.box("li", right + 0.12, tap_y - 0.085, right + 0.8, tap_y + 0.085)
    tap_strip(d, "p", -shift, right + 0.41, bottom, "VSS", 0.6 - shift, "down")
    return d


LOADS = {"CR": ("C", "A"), "PU": ("Y", "B"), "LA": ("A", "A"), "LB": ("B", "B")}
CENTROID = [("LA", "LB"), ("CR", "CR"), ("PU", "PU")]
INVERTERS = [("EN", "ENB")] + [(f"CODE{k}", f"CODE{k}_B") for k in range(5)]


def load_row(x0):
    """PMOS loads and gain-stage mirrors in common centroid about the output
    PMOS, then the MIM and the PMOS of the enable and code inverters."""
    d = Drawing()
    tap_y = 2.955
    x = x0
    outs = []
    halves = (CENTROID, [(right, left) for left, right in reversed(CENTROID)])
    for half in halves:
        for left, right in half:
            xs = columns(x, 2, 1.0)
            # a shared drain in the middle, so that neighbours face across VBAT_CTL
            sd = ([("VBAT_CTL", "tap"), (LOADS[left][0], "down"), ("VBAT_CTL", "tap")] if left == right else
                  [(LOADS[left][0], "down"), ("VBAT_CTL", "tap"), (LOADS[right][0], "down")])
            gates = [(LOADS[left][1], "down<"), (LOADS[right][1], "down>")] if left == right else \
                [(LOADS[left][1], "down"), (LOADS[right][1], "down")]
            island(d, "p", xs, 0, 2, 1.0, sd, gates, tap_y)
            x = xs[-1] + END + 0.3
        if not outs:
            for w, sd, gate in ((1.5, [("VBAT_CTL", "tap"), ("YB", "down")], ("Y", "down<")),
                                (2, [("VBAT_CTL", "tap"), ("TRIP", "down")], ("YB", "down<"))):
                xs = columns(x, 1, 0.5)
                island(d, "p", xs, 0, w, 0.5, sd, [gate], tap_y)
                outs.append(xs)
                x = xs[-1] + END + 0.3
    # MIM, top plate C on met4 out to the left, bottom plate TAP on met3
    cx = x + 2.1
    cy = 0.6
    d.box("capm", cx, cy, cx + 3, cy + 3)
    d.box("met3", cx - 0.14, cy - 0.14, cx + 4.04, cy + 3.14)
    d.box("met4", cx + 0.195, cy + 0.195, cx + 2.805, cy + 2.805)
    for i in range(6):
        for j in range(6):
            d.square("via3", cx + 0.5 + 0.4 * i, cy + 0.5 + 0.4 * j, 0.1)
    d.box("met4", cx - 2.1, cy + 0.195, cx + 0.5, cy + 1.395)
    d.box("met3", cx - 2.1, cy + 0.195, cx - 1.5, cy + 1.395)
    d.square("via3", cx - 1.8, cy + 1.0, 0.1)
    for net, px, py, how in (("C", cx - 1.8, cy + 0.45, "down"), ("TAP", cx + 3.59, cy + 0.3, "down")):
        d.square("via2", px, py, 0.1)
        d.box("met2", px - STUB / 2, py - 0.185, px + STUB / 2, py + 0.185)
        d.pins.append((net, px, py, how))
    d.keep.append((cx - 2.3, cy - 1.05, cx + 4.2, cy + 4.4))
    x = cx + 4.6

    inverters = []
    for gate, out in INVERTERS:
        xs = columns(x, 1, 0.5)
        island(d, "p", xs, 0, 2, 0.5, [(out, "up"), ("VBAT_CTL", "tap")], [(gate, "up")], tap_y)
        inverters.append(xs)
        x = xs[-1] + END + 0.3
    # string hold
    xs = columns(x, 1, 0.5)
    island(d, "p", xs, 0, 1, 0.5, [("STRING_BOTTOM", "up"), ("VBAT_CTL", "tap")], [("EN", "up")], tap_y)
    x = xs[-1] + END + 0.3

    tap_strip(d, "n", x0 - 1.2, x, tap_y, "VBAT_CTL", x0 - 0.6, "up")
    d.box("nwell", x0 - 1.53, -0.45, x + 0.33, tap_y + 0.535)
    return d, outs, inverters


def inverter_row(inverters):
    """NMOS of the enable and code inverters, under their PMOS."""
    d = Drawing()
    tap_y = 1.575
    for (gate, out), xs in zip(INVERTERS, inverters):
        island(d, "n", xs, 0, 1, 0.5, [(out, "down"), ("VSS", "tap")], [(gate, "down")], tap_y)
    x0 = inverters[0][0] - END
    tap_strip(d, "p", x0 - 1.6, inverters[-1][-1] + 0.5, tap_y, "VSS", x0 - 1.0, "down")
    return d


# STRING

def string_units():
    units = []
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"(XR\w*)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s+(?:w=(\S+)\s+)?l=(\S+)", line, re.I)
        if match:
            name, a, b, kind, w, l = match.groups()
            w = RES_W if w is None and kind == RES_KIND else float(w or "nan")
            if (kind, float(w), float(l)) != (RES_KIND, RES_W, RES_L):
                sys.exit(f"{name} is {kind} w={w} l={l} in the schematic, "
                         f"but the layout draws {RES_KIND} w={RES_W} l={RES_L}")
            units.append((name, a, b))
    return units


def string_row(units, pitch):
    """One row of equal units, series ends joined by li across the gaps. Returns
    the drawing, the gap position of every node that leaves the row, and a
    point on li of every inner node, for its label."""
    d = Drawing()
    half = RES_L / 2
    head = half + 2.08
    mid = half + 1.0
    sides = []
    for i, (_, a, b) in enumerate(units):
        if i and (a in sides[-1] or b in sides[-1]):
            shared = a if a in sides[-1] else b
            other = b if shared == a else a
            top = shared if sides[-1][shared] > 0 else other
        else:
            top = b
        sides.append({a: 1, b: -1} if top == a and a != b else {b: 1, a: -1} if a != b else {a: 0})

    xs = [snap(i * pitch) for i in range(len(units))]
    slots = max(1, int((RES_W - 0.16 + 0.52) / 0.71))
    for x in xs:
        d.box("poly", x - RES_W / 2, -head, x + RES_W / 2, head)
        d.box("polyres", x - RES_W / 2, -half, x + RES_W / 2, half)
        for sign in (1, -1):
            for k in range(slots):
                sx = x + (k - (slots - 1) / 2) * 0.71
                d.box("licon", sx - 0.095, sign * half, sx + 0.095, sign * (half + 2.0))
            d.box("li", x - RES_W / 2, sign * (half - 0.08), x + RES_W / 2, sign * head)
    edge = 0.46 if RES_KIND.endswith("res_high_po") else 0.2
    d.box("rpm" if RES_KIND.endswith("res_high_po") else "urpm", xs[0] - RES_W / 2 - edge, -head - 0.2,
          xs[-1] + RES_W / 2 + edge, head + 0.2)
    d.box("psdm", xs[0] - RES_W / 2 - 0.11, -head - 0.11, xs[-1] + RES_W / 2 + 0.11, head + 0.11)
    d.box("npc", xs[0] - RES_W / 2 - 0.095, -head - 0.095, xs[-1] + RES_W / 2 + 0.095, head + 0.095)

    # li bridges between neighbours on one net, met1 for others
    nodes = {}
    tap_y = -head - 0.7 - 0.205
    for sign in (1, -1):
        groups = {}
        for i, side in enumerate(sides):
            for net, s in side.items():
                if s == sign or s == 0:
                    groups.setdefault(net, []).append(i)
        for net, members in groups.items():
            gaps = [i for i, j in zip(members, members[1:]) if j == i + 1]
            for i in gaps:
                d.box("li", xs[i], sign * (half - 0.08), xs[i + 1], sign * head)
            for i, j in zip(members, members[1:]):
                if j > i + 1:
                    for k in (i, j):
                        li_to_met1(d, xs[k], sign * mid)
                    d.box("met1", xs[i], sign * mid - 0.16, xs[j], sign * mid + 0.16)
            if not (re.fullmatch(r"S\d+", net) or net in ("VSS", "VBAT_CTL", "STRING_BOTTOM")):
                continue
            if net == "VSS" and sign < 0:
                for i in members:
                    d.box("li", xs[i] - 0.085, tap_y, xs[i] + 0.085, -head)
                continue
            at = snap((xs[gaps[0]] + xs[gaps[0] + 1]) / 2) if gaps else xs[members[0]]
            li_to_met1(d, at, sign * mid)
            met1_to_met2(d, at, sign * mid)
            if re.fullmatch(r"S\d+", net):
                nodes[net] = (at, sign * mid)
            else:
                d.pins.append((net, at, sign * mid, "up"))
    tap_strip(d, "p", xs[0] - 1.5, xs[-1] + 1.0, tap_y, "VSS", xs[0] - 1.0, "up")

    # every inner node is named, so that the benches can watch it in the extracted netlist
    inner = {}
    for x, side in zip(xs, sides):
        for net, s in side.items():
            if s and net not in ("VSS", "VBAT_CTL"):
                inner.setdefault(net, ("li", x, s * (half + 1.0)))
    return d, nodes, inner


# SWITCH TREE

def tree(nodes, y0):
    """Five rows of PMOS pairs, each pair over the two nodes that it picks
    between. Returns the drawing, the TAP output, the y and left end of each
    gate bus, the y of the two well straps and the x extent."""
    d = Drawing()
    w = 1
    inputs = [nodes[f"S{k}"] for k in range(32)]
    buses = {}
    for level in range(5):
        y = y0 + level * TREE_PITCH
        rows = contact_rows(y, w)
        outputs = []
        for left, right in zip(inputs[::2], inputs[1::2]):
            (lx, ly), (rx, ry) = left, right
            code, code_b = (f"CODE{level}", "bus_up"), (f"CODE{level}_B", "bus_down")
            if level == 0:
                xs = [lx, snap((lx + rx) / 2), rx]
                island(d, "p", xs, y, w, 0.5, [("", "bar"), ("", "up"), ("", "bar")], [code, code_b])
                out = (xs[1], rows[-1])
            else:
                island(d, "p", columns(lx - END, 1, 0.5), y, w, 0.5, [("", "bar")] * 2, [code])
                island(d, "p", columns(rx - END - 0.89, 1, 0.5), y, w, 0.5, [("", "bar")] * 2, [code_b])
                out = (snap((lx + rx) / 2), snap(y + w / 2))
                d.box("met1", lx + 0.89, out[1] - 0.16, rx - 0.89, out[1] + 0.16)
                met1_to_met2(d, *out)
            for x, yy in ((lx, ly), (rx, ry)):
                met1_to_met2(d, x, rows[0])
                d.box("met2", x - STUB / 2, yy, x + STUB / 2, rows[0])
            outputs.append(out)
        x0 = inputs[0][0] - END - 0.2
        x1 = inputs[-1][0] + END + 0.2
        buses[f"CODE{level}"] = (y + w + 0.385, x0)
        buses[f"CODE{level}_B"] = (y - 0.385, x0)
        d.box("met1", x0, y + w + 0.225, x1, y + w + 0.545)
        d.box("met1", x0, y - 0.545, x1, y - 0.225)
        inputs = outputs
    top = y0 + 4 * TREE_PITCH + w + 1.2
    left = nodes["S0"][0] - 1.5
    right = nodes["S31"][0] + 1.5
    for yc in (y0 - 1.2, top):
        strip(d, "n", left, yc - 0.205, right, yc + 0.205)
    d.box("nwell", left - 0.33, y0 - 1.2 - 0.535, right + 0.33, top + 0.535)
    return d, inputs[0], buses, (y0 - 1.2, top), (left, right)


# CHANNELS

def straight(lower, upper, spine_x):
    """Nets whose pins face each other across the channel within 0.6 um.
    They are drawn in met2 alone and take no track."""
    columns = {}
    for net, x, _, how in lower + upper:
        columns.setdefault(net, set()).add((x, how))
    direct = set()
    for net, pins in columns.items():
        xs = {x for x, _ in pins} | ({spine_x[net]} if net in spine_x else set())
        if max(xs) - min(xs) < 0.6 and len({h for _, h in pins}) == 2 and (net not in spine_x or len(xs) == 1):
            direct.add(net)
    return direct


def tracks(lower, upper, spine_x):
    """Track of every net in a channel, by the left-edge rule, keeping a
    rising stub under a falling one wherever the two share a column."""
    direct = straight(lower, upper, spine_x)
    lower = [p for p in lower if p[0] not in direct]
    upper = [p for p in upper if p[0] not in direct]
    spans = {}
    for net, x, _, _ in lower + upper:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        xs += [spine_x[net]] if net in spine_x else []
        if max(xs) - min(xs) < 0.5:
            xs.append(min(xs) + 0.5)
    rising = [p[0] for p in lower]
    falling = [p[0] for p in upper]
    rank = {net: round(2 * falling.count(net) / (rising.count(net) + falling.count(net))) for net in spans}
    below = {net: set() for net in spans}
    for a, xa, _, _ in lower:
        for b, xb, _, _ in upper:
            if a != b and abs(xa - xb) < CLEAR:
                below[b].add(a)
    level = {}
    track = 0
    while len(level) < len(spans):
        end = -1e9
        for net in sorted((n for n in spans if n not in level), key=lambda n: (rank[n], min(spans[n]))):
            if min(spans[net]) > end + 0.7 and all(level.get(a, track) < track for a in below[net]):
                level[net] = track
                end = max(spans[net])
        if track not in level.values():
            sys.exit(f"the stubs of {sorted(set(spans) - set(level))} block each other")
        track += 1

    # an empty track between nets that swing against each other
    def overlap(a, b):
        return min(spans[a]) < max(spans[b]) and min(spans[b]) < max(spans[a])
    for t in range(track - 1, 0, -1):
        upper = [n for n in level if level[n] == t]
        lower = [n for n in level if level[n] == t - 1]
        if any({a, b} in APART and overlap(a, b) for a in upper for b in lower):
            level = {n: l + (l >= t) for n, l in level.items()}
            track += 1
    return level, spans, track


def draw_channel(top, lower, upper, spine_x, y_low, labels, pitch):
    level, spans, count = tracks(lower, upper, spine_x)
    ys = {net: snap(y_low + MARGIN + pitch * t) for net, t in level.items()}
    direct = straight(lower, upper, spine_x)
    for net in sorted(direct):
        pins = [p for p in lower + upper if p[0] == net]
        low, ys[net] = min(p[2] for p in pins), max(p[2] for p in pins)
        xs = sorted({p[1] for p in pins})
        for x in xs:
            top.box("met2", x - 0.07, low, x + 0.07, ys[net])
        top.box("met2", xs[0], (low + ys[net]) / 2 - 0.15, xs[-1], (low + ys[net]) / 2 + 0.15)
    lower = [p for p in lower if p[0] not in direct]
    upper = [p for p in upper if p[0] not in direct]
    for net, xs in spans.items():
        top.box("met3", min(xs) - 0.17, ys[net] - 0.15, max(xs) + 0.17, ys[net] + 0.15)
        if net in labels:
            labels[net] = ("met3", min(xs), ys[net])
        if net in spine_x:
            met2_to_met3(top, spine_x[net], ys[net])
    vias = {}
    for net, x, y, _ in sorted(lower + upper, key=lambda pin: pin[1]):
        top.box("met2", x - 0.07, y, x + 0.07, ys[net])
        near = [v for v in vias.get(net, []) if abs(v - x) < 0.6]
        if near:
            top.box("met2", near[0], ys[net] - 0.185, x, ys[net] + 0.185)
        else:
            met2_to_met3(top, x, ys[net])
            vias.setdefault(net, []).append(x)
    return ys


def channel_height(lower, upper, spine_x, pitch):
    return max(1.5, 2 * MARGIN + pitch * (tracks(lower, upper, spine_x)[2] - 1))


# ASSEMBLY

def main():
    # the output PMOS sit over their NMOS, right of the pair's ring
    outs = load_row(0)[1]
    load, outs, inverters = load_row(snap(12.6 - outs[0][0] + END))
    # slide the pair until no two stubs above or below it block each other
    tail = tail_row()
    for step in range(60):
        pair = pair_row(outs, 0.05 * step)
        try:
            tracks([p for p in pair.pins if p[3] == "up"], [p for p in load.pins if p[3] == "down"], {})
            tracks([p for p in tail.pins if p[3] == "up"], [p for p in pair.pins if p[3] == "down"], {})
            break
        except SystemExit:
            continue
    else:
        sys.exit("no place of the pair lets the channel under the loads route")
    rows = [tail, pair, load, inverter_row(inverters)]

    # the string is drawn last, from the schematic as it now stands
    units = string_units()
    pitch = snap(max(2 * (2 * CONTACT_TO_GATE + 0.5), RES_W + 0.6))
    string, nodes, inner = string_row(units, pitch)

    def facing(lower, upper):
        return ([p for p in lower.pins if p[3] == "up"], [p for p in upper.pins if p[3] == "down"])

    stack = [string] + rows
    channels = [facing(a, b) for a, b in zip(stack, stack[1:])]
    seen = {}
    for index, (lower, upper) in enumerate(channels):
        for net, *_ in lower + upper:
            seen.setdefault(net, set()).add(index)
    external = [f"CODE{k}" for k in range(5)] + [f"CODE{k}_B" for k in range(5)]
    # VC nearest the core and TAP farthest, so that their tracks share the least
    # run; the others by name, so that every run draws the same spine
    spined = sorted({n for n, c in seen.items() if len(c) > 1} | set(PORTS) | set(external), key=lambda n: (n != "VC", n))
    spined.append("TAP")
    core_right = max(r.bounds()[2] for r in rows)
    spined.remove("TRIP")
    spine_x = {net: snap(core_right + 1.5 + 0.7 * k) for k, net in enumerate(spined)}
    # TRIP rises straight from the output drains to the top edge
    spine_x["TRIP"] = outs[1][-1]

    # rows bottom to top, each channel as high as its tracks
    y = string.bounds()[3]
    placed = [string]
    # the tracks under the loads carry A, B, C and Y, so they are spread out
    pitches = [PITCH] * 4
    for row, (lower, upper), pitch in zip(rows, channels, pitches):
        height = channel_height(lower, upper, spine_x, pitch)
        row.moved(0, snap(y + height - row.bounds()[1]))
        placed.append(row)
        y = row.bounds()[3]
    top = Drawing()
    for part in placed:
        top.add(part)
    labels = {net: None for net in ("A", "B")}
    reach = {}
    for lower, upper, pitch in zip(placed, placed[1:], pitches):
        ys = draw_channel(top, *facing(lower, upper), spine_x, lower.bounds()[3], labels, pitch)
        for net, yy in ys.items():
            reach.setdefault(net, []).append(yy)

    # switch tree over the tap section of the string
    tree_y = rows[0].bounds()[1] + 1.8
    switches, (tap_x, tap_y), buses, straps, (tree_left, tree_right) = tree(nodes, tree_y)
    if tree_left - 2 < spine_x["TAP"]:
        sys.exit("the spines run into the switch tree")
    top.add(switches)
    for net, (bus_y, bus_x) in buses.items():
        top.box("met1", spine_x[net] - 0.2, bus_y - 0.16, bus_x, bus_y + 0.16)
        met1_to_met2(top, spine_x[net], bus_y)
        reach.setdefault(net, []).append(bus_y)
    for strap_y in straps:
        top.box("met1", spine_x["VBAT_CTL"] - 0.2, strap_y - 0.16, tree_left + 0.3, strap_y + 0.16)
        met1_to_met2(top, spine_x["VBAT_CTL"], strap_y)
        reach["VBAT_CTL"].append(strap_y)
    wire_y = straps[1] + 1.0
    top.box("met2", tap_x - STUB / 2, tap_y, tap_x + STUB / 2, wire_y)
    met2_to_met3(top, tap_x, wire_y)
    met2_to_met3(top, spine_x["TAP"], wire_y)
    top.box("met3", spine_x["TAP"] - 0.17, wire_y - 0.17, tap_x + 0.17, wire_y + 0.17)
    reach["TAP"].append(wire_y)
    probe = {"TAP": ("met3", tap_x - 1.0, wire_y)}

    # spines, ports at the top edge
    y_top = snap(max(top.bounds()[3], wire_y) + 1.0)
    for net, x in spine_x.items():
        low = min(reach.get(net, [y_top - 2.0])) - 0.185
        high = y_top if net in PORTS else max(reach[net]) + 0.185
        top.box("met2", x - STUB / 2, low, x + STUB / 2, high)

    # thick-oxide marker over all but the string
    x0, y0, x1, _ = top.bounds()
    top.box("hvi", x0 - 1.0, rows[0].bounds()[1] - 0.6, x1 + 1.0, y_top)

    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell("energize_comparator")
    for layer, *box in top.shapes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=LAYER[layer][0], datatype=LAYER[layer][1]))
    for net in PORTS:
        x = spine_x[net]
        cell.add(gdstk.rectangle((x - STUB / 2, y_top - 0.5), (x + STUB / 2, y_top), *PIN))
        cell.add(gdstk.Label(net, (x, y_top - 0.25), layer=TEXT["met2"][0], texttype=TEXT["met2"][1]))
    for net, (metal, x, yy) in {**inner, **labels, **probe}.items():
        cell.add(gdstk.Label(net, (x, yy), layer=TEXT[metal][0], texttype=TEXT[metal][1]))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(OUT)
    print(f"{OUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y_top - y0:.1f} um, {len(top.shapes)} boxes")


if __name__ == "__main__":
    main()
