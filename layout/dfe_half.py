import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# contact and via stacks: cut size, cut spacing, lower and upper enclosure (side, end)
CUTS = {
    "mcon": (0.17, 0.19, "li", (0.0, 0.0), "m1", (0.03, 0.06)),
    "via": (0.15, 0.17, "m1", (0.055, 0.085), "m2", (0.055, 0.085)),
    "via2": (0.2, 0.2, "m2", (0.04, 0.085), "m3", (0.065, 0.065)),
    "via3": (0.2, 0.2, "m3", (0.06, 0.09), "m4", (0.065, 0.065)),
}
METAL_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}

# transistor rows
SD = 0.36           # source and drain regions, licon centred 0.095 from each gate
ENDCAP = 0.13       # poly past diffusion on the open side
BAR_GAP = 0.35      # diffusion to gate bar, clears the other fingers' endcaps by 0.22
BAR = 0.33          # gate bar height, licon with 0.08 of poly each side
STRIP = 0.26        # source and drain met1, wide enough to land a via


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, metal, text, x, y, pin_box=None):
        index = self.layout.layer(*LABELS[metal])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        if pin_box is not None:
            pin = self.layout.layer(*PINS[metal])
            self.cell.shapes(pin).insert(db.DBox(*pin_box))

    def place(self, child, x, y, mirror=False, rotate=0):
        trans = db.DCplxTrans(1.0, rotate, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    # cuts

    def cut_array(self, cut, x1, y1, x2, y2, margin=0.0):
        """cuts of one kind filling a box, centred, with the box kept clear by margin"""
        size, space, *_ = CUTS[cut] if cut in CUTS else (0.17, 0.17)
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap((x1 + x2 - width) / 2)
        bottom = snap((y1 + y2 - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return left, bottom, left + width, bottom + height

    def via_stack(self, x1, y1, x2, y2, lower, upper):
        """vias from metal lower up to metal upper over a box, with each metal enclosing its cuts"""
        order = ["li", "m1", "m2", "m3", "m4"]
        cut_of = {"li": "mcon", "m1": "via", "m2": "via2", "m3": "via3"}
        for below in order[order.index(lower):order.index(upper)]:
            cut = cut_of[below]
            size, space, low, low_enclosure, high, high_enclosure = CUTS[cut]
            margin = max(low_enclosure[1], high_enclosure[1])
            cut_box = self.cut_array(cut, x1, y1, x2, y2, margin)
            for metal, enclosure in ((low, low_enclosure), (high, high_enclosure)):
                side, end = enclosure
                self.box(metal, min(x1, cut_box[0] - end), min(y1, cut_box[1] - end),
                         max(x2, cut_box[2] + end), max(y2, cut_box[3] + end))

    def wire(self, metal, points, width=None):
        """a path of horizontal and vertical segments, each drawn as a box"""
        half = (width or METAL_WIDTH[metal]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def licon_column(drawing, x_centre, y1, y2):
    """licon centred on x over a diffusion span, 0.06 in from its ends"""
    count = max(1, int((y2 - y1 - 0.12 + 0.17) // 0.34))
    height = count * 0.17 + (count - 1) * 0.17
    bottom = snap((y1 + y2 - height) / 2)
    for row in range(count):
        y = bottom + row * 0.34
        drawing.box("licon", x_centre - 0.085, y, x_centre + 0.085, y + 0.17)
    return bottom, bottom + height


def mcon_column(drawing, x_centre, y1, y2):
    count = max(1, int((y2 - y1 + 0.19) // 0.36))
    height = count * 0.17 + (count - 1) * 0.19
    bottom = snap((y1 + y2 - height) / 2)
    for row in range(count):
        y = bottom + row * 0.36
        drawing.box("mcon", x_centre - 0.085, y, x_centre + 0.085, y + 0.17)
    return bottom, bottom + height


class Row:
    """one diffusion with vertical gate fingers, source and drain strips on met1

    gates lists each finger's gate bar, "top" or "bottom"; the strips are numbered left to right
    """

    def __init__(self, drawing, x, y, kind, width, length, gates, vt="", strip_reach=(0.0, 0.0)):
        self.drawing = drawing
        self.kind = kind
        self.width = width
        self.length = length
        self.gates = list(gates)
        pitch = length + SD
        total = len(self.gates) * pitch + SD
        self.x1, self.y1, self.x2, self.y2 = x, y, x + total, y + width
        drawing.box("diff", self.x1, self.y1, self.x2, self.y2)
        implant = "nsdm" if kind == "n" else "psdm"
        drawing.box(implant, self.x1 - 0.125, self.y1 - 0.125, self.x2 + 0.125, self.y2 + 0.125)
        if kind == "p":
            drawing.box("nwell", self.x1 - 0.18, self.y1 - 0.18, self.x2 + 0.18, self.y2 + 0.18)
        if vt == "lvt":
            drawing.box("lvtn", self.x1 - 0.18, self.y1 - 0.18, self.x2 + 0.18, self.y2 + 0.18)

        # gate fingers and their bars
        self.fingers = []
        for index, side in enumerate(self.gates):
            gx = x + SD + index * pitch
            if side == "top":
                drawing.box("poly", gx, self.y1 - ENDCAP, gx + length, self.y2 + BAR_GAP)
            else:
                drawing.box("poly", gx, self.y1 - BAR_GAP, gx + length, self.y2 + ENDCAP)
            self.fingers.append((gx, gx + length))
        self.bars = {}
        for side in ("top", "bottom"):
            chosen = [finger for finger, where in zip(self.fingers, self.gates) if where == side]
            if not chosen:
                continue
            left = min(f[0] for f in chosen)
            right = max(f[1] for f in chosen)
            left, right = min(left, (left + right) / 2 - 0.35), max(right, (left + right) / 2 + 0.35)
            if side == "top":
                bottom = self.y2 + BAR_GAP
            else:
                bottom = self.y1 - BAR_GAP - BAR
            drawing.box("poly", left, bottom, right, bottom + BAR)
            drawing.box("npc", left - 0.1, bottom - 0.02, right + 0.1, bottom + BAR + 0.02)
            contacts = max(1, int((right - left - 0.1 + 0.17) // 0.34))
            span = contacts * 0.17 + (contacts - 1) * 0.17
            start = snap((left + right - span) / 2)
            for number in range(contacts):
                cx = start + number * 0.34
                drawing.box("licon", cx, bottom + 0.08, cx + 0.17, bottom + 0.25)
            drawing.box("li", start - 0.08, bottom + 0.08, start + span + 0.08, bottom + 0.25)
            mcon_left, mcon_right = self._mcon_row(start - 0.08, start + span + 0.08, bottom + 0.08)
            drawing.box("m1", mcon_left - 0.06, bottom + 0.05, mcon_right + 0.06, bottom + 0.28)
            self.bars[side] = (mcon_left - 0.06, bottom + 0.05, mcon_right + 0.06, bottom + 0.28)

        # source and drain strips
        self.strips = []
        for index in range(len(self.gates) + 1):
            centre = x + SD / 2 + index * pitch
            licon_bottom, licon_top = licon_column(drawing, centre, self.y1, self.y2)
            drawing.box("li", centre - 0.085, licon_bottom - 0.08, centre + 0.085, licon_top + 0.08)
            mcon_column(drawing, centre, licon_bottom - 0.05, licon_top + 0.05)
            low = licon_bottom - 0.08 - 0.03 - strip_reach[0]
            high = licon_top + 0.08 + 0.03 + strip_reach[1]
            self.strips.append(drawing.box("m1", centre - STRIP / 2, low, centre + STRIP / 2, high))

    def _mcon_row(self, left, right, bottom):
        count = max(1, int((right - left + 0.19) // 0.36))
        span = count * 0.17 + (count - 1) * 0.19
        start = snap((left + right - span) / 2)
        for number in range(count):
            cx = start + number * 0.36
            self.drawing.box("mcon", cx, bottom, cx + 0.17, bottom + 0.17)
        return start, start + span


def tap_strip(drawing, kind, x1, y1, x2, y2):
    """substrate (p) or well (n) tap with its contacts to a met1 rail"""
    drawing.box("tap", x1, y1, x2, y2)
    drawing.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    centre = (y1 + y2) / 2
    count = max(1, int((x2 - x1 - 0.12 + 0.17) // 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    start = snap((x1 + x2 - span) / 2)
    for number in range(count):
        cx = start + number * 0.34
        drawing.box("licon", cx, centre - 0.085, cx + 0.17, centre + 0.085)
    drawing.box("li", start - 0.08, centre - 0.085, start + span + 0.08, centre + 0.085)
    mcount = max(1, int((span + 0.16 + 0.19) // 0.36))
    mspan = mcount * 0.17 + (mcount - 1) * 0.19
    mstart = snap((x1 + x2 - mspan) / 2)
    for number in range(mcount):
        cx = mstart + number * 0.36
        drawing.box("mcon", cx, centre - 0.085, cx + 0.17, centre + 0.085)
    return drawing.box("m1", mstart - 0.06, centre - 0.115, mstart + mspan + 0.06, centre + 0.115)


def resistor(drawing, x, y, width, length):
    """high-resistance poly resistor, vertical, body from y to y + length; returns the two head boxes on met1"""
    head = 2.08
    slots = {0.35: [0.0], 2.85: [-1.065, -0.355, 0.355, 1.065]}[width]
    centre = x + width / 2
    drawing.box("poly", x, y - head, x + width, y + length + head)
    drawing.box("polyres", x, y, x + width, y + length)
    implant = max(width + 0.4, 1.27) / 2
    drawing.box("rpm", centre - implant, y - head - 0.2, centre + implant, y + length + head + 0.2)
    drawing.box("psdm", x - 0.11, y - head - 0.11, x + width + 0.11, y + length + head + 0.11)
    drawing.box("npc", x - 0.095, y - head - 0.095, x + width + 0.095, y + length + head + 0.095)
    heads = []
    for start, sign in ((y + length, 1), (y, -1)):
        near, far = start, start + sign * 2.0
        for offset in slots:
            drawing.box("licon", centre + offset - 0.095, near, centre + offset + 0.095, far)
        drawing.box("li", x, start - sign * 0.08, x + width, start + sign * head)
        inner = near + sign * 0.01
        count = max(1, int((2.0 - 0.02 + 0.19) // 0.36))
        columns = max(1, int((width - 0.18 + 0.19) // 0.36))
        span_x = columns * 0.17 + (columns - 1) * 0.19
        left = snap(centre - span_x / 2)
        for column in range(columns):
            for row in range(count):
                cx = left + column * 0.36
                cy = inner + sign * row * 0.36
                drawing.box("mcon", cx, cy, cx + 0.17, cy + sign * 0.17)
        reach = inner + sign * ((count - 1) * 0.36 + 0.17)
        heads.append(drawing.box("m1", min(left - 0.04, x + 0.02) if width < 1 else x + 0.02, inner - sign * 0.055,
                                 max(left + span_x + 0.04, x + width - 0.02) if width < 1 else x + width - 0.02,
                                 reach + sign * 0.06))
    return heads


def mim(drawing, x, y, side):
    """mim capacitor, square top plate (capm) of the given side on a met3 bottom plate

    returns the top plate's met4 and the bottom plate's met3 contact strip
    """
    drawing.box("capm", x, y, x + side, y + side)
    drawing.box("m3", x - 0.2, y - 0.2, x + side + 1.9, y + side + 0.2)
    top = drawing.box("m4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    left, bottom = x + 0.4, y + 0.4
    count = int((side - 0.8 + 0.2) // 0.4)
    for column in range(count):
        for row in range(count):
            cx, cy = left + column * 0.4, bottom + row * 0.4
            drawing.box("via3", cx, cy, cx + 0.2, cy + 0.2)
    strip = drawing.box("m3", x + side + 1.2, y - 0.2, x + side + 1.9, y + side + 0.2)
    return top, strip


# slicer

PAD = 0.32          # height of an m2 bus, and of a via landing on a 0.26 strip
SPINE = 0.33        # m3 and m4 width, as wide as a via2 landing
INPUT_PAIR = ["top", "top", "bottom", "bottom", "bottom", "bottom", "top", "top"]
Y_TAIL, Y_MAIN, Y_REF = 1.06, 5.73, 10.65
Y_LATCH_N, Y_LATCH_P, Y_RAIL = 15.0, 19.0, 22.85


class Mirrored(Drawing):
    """draws the mirror image about x = axis, and answers in the caller's frame"""

    def __init__(self, layout, cell, axis):
        super().__init__(layout, cell)
        self.axis = axis

    def box(self, layer, x1, y1, x2, y2):
        left, bottom, right, top = super().box(layer, 2 * self.axis - x1, y1, 2 * self.axis - x2, y2)
        return (2 * self.axis - right, bottom, 2 * self.axis - left, top)


def strip_via(drawing, strip, y):
    drawing.via_stack(strip[0], y, strip[2], y + PAD, "m1", "m2")


def strip_bus(drawing, strips, y, reach=()):
    """m2 bus at y with a via onto each strip, stretched over the x positions in reach"""
    edges = []
    for strip in strips:
        strip_via(drawing, strip, y)
        edges += [(strip[0] + strip[2]) / 2 - 0.16, (strip[0] + strip[2]) / 2 + 0.16]
    edges += [x + sign * 0.185 for x in reach for sign in (-1, 1)]
    return drawing.box("m2", min(edges), y, max(edges), y + PAD)


def strap(drawing, x, y1, y2):
    """m2 between aligned strips of neighbouring rows"""
    return drawing.box("m2", x - 0.16, y1, x + 0.16, y2)


def spine(drawing, x, y1, y2, metal="m3"):
    return drawing.box(metal, x - SPINE / 2, y1, x + SPINE / 2, y2)


def drop(drawing, x, y, lower="m2", upper="m3", height=PAD):
    """via stack from lower to upper centred on x, over y .. y + height"""
    drawing.via_stack(x - 0.15, y, x + 0.15, y + height, lower, upper)


def bar_drop(drawing, bar, x, upper="m3"):
    """gate bar stretched on m1 to x and taken up there"""
    drawing.box("m1", min(bar[0], x - 0.16), bar[1], max(bar[2], x + 0.16), bar[3])
    drop(drawing, x, bar[1], "m1", upper, bar[3] - bar[1])


def track(drawing, x1, lower1, x2, lower2, y):
    """m4 from a landing on lower1 at x1 to one on lower2 at x2"""
    for x, lower in ((x1, lower1), (x2, lower2)):
        drop(drawing, x, y, lower, "m4", SPINE)
        if lower != "m3":
            drawing.box("m3", x - 0.19, y - 0.03, x + 0.19, y + 0.62)
    drawing.box("m4", min(x1, x2) - SPINE / 2, y, max(x1, x2) + SPINE / 2, y + SPINE)


def dummy_poly(drawing, x, row):
    drawing.box("poly", x, row.y1 - ENDCAP, x + 0.15, row.y2 + ENDCAP)


def vdd_strap(drawing, strip):
    strip_via(drawing, strip, strip[3] - PAD)
    drawing.box("m2", strip[0] - 0.03, strip[3] - PAD, strip[2] + 0.03, Y_RAIL + 0.5)


def slicer_half(h, c, height):
    """latch, set-reset and keeper devices of the minus side; the mirrored drawing makes the plus side

    nets of the minus side: dm, outm (drains), outp (this side's gates), setp, q, and qb for the keepers
    """
    # latch nmos, dm outm dm outm dm, under the latch pmos so that outm is one short strap
    latch_n = Row(h, c - 2.73, Y_LATCH_N, "n", 2.0, 0.15, ["top"] * 4)
    dm_a, outm_a, dm_b, outm_b, dm_c = latch_n.strips
    strip_bus(h, [dm_a, dm_b, dm_c], Y_LATCH_N, [c - 2.7])
    strip_bus(h, [outm_a, outm_b], Y_LATCH_N + 1.0)
    strip_via(h, outm_a, outm_a[3] - PAD)

    # inverter of outp and pull-down of q: setp [outp] VSS [setp] q [setp] VSS [setp] q
    set_n = Row(h, c - 5.5, Y_LATCH_N + 1.0, "n", 1.0, 0.15, ["top", "bottom", "bottom", "bottom"])
    setp_n, vss_a, q_a, vss_b, q_b = set_n.strips
    set_bar = set_n.bars["bottom"]
    h.box("m1", setp_n[0], set_bar[1], set_bar[2], set_bar[3])
    h.box("m1", setp_n[0], set_bar[1], setp_n[2], setp_n[1] + 0.1)
    strip_bus(h, [vss_a, vss_b], Y_LATCH_N + 1.0, [c - 5.85])
    drop(h, c - 5.85, Y_LATCH_N + 1.0)
    strip_bus(h, [q_a, q_b], Y_LATCH_N + 1.5, [c - 4.45])
    drop(h, c - 4.45, Y_LATCH_N + 1.5)
    strip_via(h, setp_n, setp_n[3] - PAD)

    # keeper of q: VSS [qb] q
    keep_n = Row(h, c - 5.9, 14.5, "n", 0.42, 0.3, ["bottom"])
    vss_k, q_k = keep_n.strips
    drop(h, c - 5.72, 14.55, "m1")
    strip_bus(h, [q_k], 14.55, [c - 4.45])
    drop(h, c - 4.45, 14.55)
    bar_drop(h, keep_n.bars["bottom"], c - 3.65)

    # substrate tap for the latch and set-reset rows, which are out of reach of the bottom tap
    tap_strip(h, "p", c - 6.1, 12.8, c - 4.7, 13.21)
    drop(h, c - 5.85, 12.89, "m1", "m3", 0.23)

    # latch pmos and precharge of outm: outm [clk] VDD [outp] outm [outp] VDD
    latch_p = Row(h, c - 2.22, Y_LATCH_P, "p", 3.0, 0.15, ["top", "bottom", "bottom"])
    outm_c, vdd_a, outm_d, vdd_b = latch_p.strips
    strip_bus(h, [outm_c, outm_d], Y_LATCH_P + 0.12, [c - 3.7])
    drop(h, c - 3.7, Y_LATCH_P + 0.12)
    strap(h, c - 2.04, outm_a[3] - PAD, Y_LATCH_P + 0.12 + PAD)

    # the gates of this side (both latch bars and the set-reset rows' outp fingers) are one m1 net in the gap
    n_bar, p_bar = latch_n.bars["top"], latch_p.bars["bottom"]
    h.box("m1", set_n.bars["top"][0], n_bar[1], n_bar[2], n_bar[3])
    h.box("m1", c - 1.13, n_bar[1], c - 0.87, p_bar[3])

    # precharge of dm: VDD [clk] dm as one 4 um finger, top level with the latch pmos
    pre = Row(h, c - 3.39, Y_LATCH_P - 1.0, "p", 4.0, 0.15, ["top"])
    vdd_pre, dm_pre = pre.strips
    strip_via(h, dm_pre, Y_LATCH_P - 0.89)
    strap(h, c - 2.7, Y_LATCH_N, Y_LATCH_P - 0.89 + PAD)

    # inverter of outp and pull-up of q: setp [outp] VDD [outm] q [outm] VDD
    set_p = Row(h, c - 5.59, Y_LATCH_P + 1.0, "p", 2.0, 0.15, ["bottom", "top", "top"])
    setp_p, vdd_c, q_p, vdd_d = set_p.strips
    strip_via(h, setp_p, Y_LATCH_P + 1.0)
    strap(h, c - 5.32, setp_n[3] - PAD, Y_LATCH_P + 1.0 + PAD)
    drop(h, (q_p[0] + q_p[2]) / 2, Y_LATCH_P + 2.0, "m1")
    h.box("m1", c - 5.08, n_bar[1], c - 4.82, set_p.bars["bottom"][3])
    bar_drop(h, set_p.bars["top"], c - 3.7)
    spine(h, c - 3.7, Y_LATCH_P + 0.12, set_p.bars["top"][3] + 0.1)

    # keeper of q: q [qb] VDD, its VDD from the precharge device's strip
    keep_p = Row(h, c - 4.7, Y_LATCH_P - 0.45, "p", 0.42, 0.3, ["bottom"])
    q_kp, vdd_kp = keep_p.strips
    drop(h, c - 4.52, Y_LATCH_P - 0.4, "m1")
    h.box("m1", vdd_kp[0], Y_LATCH_P - 0.4, vdd_pre[2], Y_LATCH_P - 0.1)
    h.box("m1", vdd_d[0], vdd_kp[3] - 0.1, vdd_d[2], vdd_d[1] + 0.1)
    bar_drop(h, keep_p.bars["bottom"], c - 3.65)
    h.box("npc", c - 4.9, set_n.bars["top"][1] - 0.07, c - 4.45, keep_p.bars["bottom"][3] + 0.07)

    # clock bars of both precharge devices run to the axis
    h.box("m1", pre.bars["top"][0], latch_p.bars["top"][1], c, latch_p.bars["top"][3])
    for strip in (vdd_a, vdd_b, vdd_pre, vdd_c):
        vdd_strap(h, strip)

    # spines: VSS from the bottom rail, q up to the top edge, qb to the keeper gates
    spine(h, c - 5.85, 0.2, Y_LATCH_N + 1.0 + PAD)
    drop(h, c - 5.85, 0.35)
    spine(h, c - 4.45, 14.55, height)
    spine(h, c - 3.65, keep_n.bars["bottom"][1] - 0.1, keep_p.bars["bottom"][3] + 0.1)


def slicer(layout):
    """StrongARM slicer of analog/slicer.sp, drawn about a vertical axis: minus side left, plus side right"""
    cell = layout.create_cell("slicer")
    d = Drawing(layout, cell)
    c = 6.45
    width, height = 2 * c, Y_RAIL + 1.0

    # rails, taps, well and implants joined across the gaps between neighbouring rows
    d.box("m2", 0, 0, width, 1.0)
    tap_strip(d, "p", 0.3, 0.3, width - 0.3, 0.71)
    d.via_stack(0.5, 0.39, width - 0.5, 0.62, "m1", "m2")
    d.box("m2", 0, Y_RAIL, width, height)
    tap_strip(d, "n", c - 5.6, Y_RAIL + 0.15, c + 5.6, Y_RAIL + 0.56)
    d.via_stack(c - 5.4, Y_RAIL + 0.24, c + 5.4, Y_RAIL + 0.47, "m1", "m2")
    d.box("nwell", c - 5.95, Y_LATCH_P - 1.5, c + 5.95, Y_RAIL + 0.75)
    d.box("nsdm", c - 4.025, Y_MAIN - 0.125, c + 4.025, Y_MAIN + 3.375)
    d.box("nsdm", c - 5.625, Y_LATCH_N - 0.125, c + 5.625, Y_LATCH_N + 2.125)
    d.box("psdm", c - 5.715, Y_LATCH_P - 1.125, c + 5.715, Y_LATCH_P + 3.125)

    # tail switch: tail on the even strips, VSS on the odd ones down to the tap
    tail = Row(d, c - 2.22, Y_TAIL, "n", 3.0, 0.15, ["top"] * 8)
    for x1, y1, x2, _ in tail.strips[1::2]:
        d.box("m1", x1, 0.5, x2, y1 + 0.1)
    strip_bus(d, tail.strips[0::2], Y_TAIL + 1.34)

    # main pair inp (A) and inn (B) as A A B B B B A A on t dm t dp t dp t dm t, threshold pair the same above
    # it with refn (A) and refp (B); the kickback devices sit at the main row's ends, dummy poly closes every end
    main = Row(d, c - 2.22, Y_MAIN, "n", 3.25, 0.15, INPUT_PAIR)
    neutral_n = Row(d, c - 3.9, Y_MAIN, "n", 3.25, 0.15, ["bottom"] * 2)
    neutral_p = Row(d, c + 2.52, Y_MAIN, "n", 3.25, 0.15, ["top"] * 2)
    ref = Row(d, c - 2.22, Y_REF, "n", 3.25, 0.15, INPUT_PAIR)
    for x in (c - 4.125, c - 2.445, c + 2.295, c + 3.975):
        dummy_poly(d, x, main)
    for x in (c - 2.445, c + 2.295):
        dummy_poly(d, x, ref)

    # rows joined by straps between aligned strips; dm and dp buses stretched to the same length
    strip_bus(d, neutral_n.strips + [main.strips[1], main.strips[7]], Y_MAIN + 0.55)
    strip_bus(d, main.strips[0::2], Y_MAIN + 1.45)
    strip_bus(d, [main.strips[3], main.strips[5]] + neutral_p.strips, Y_MAIN + 2.35, [c - 1.505])
    strip_bus(d, ref.strips[0::2], Y_REF + 1.5)
    for index in (0, 2, 6, 8):
        below, above = tail.strips[index], main.strips[index]
        strip_via(d, below, below[3] - PAD)
        strip_via(d, above, above[1])
        strap(d, (above[0] + above[2]) / 2, below[3] - PAD, above[1] + PAD)
    for index in (1, 2, 3, 5, 6, 7):
        below, above = main.strips[index], ref.strips[index]
        strip_via(d, below, below[3] - PAD)
        strip_via(d, above, above[1])
        strap(d, (above[0] + above[2]) / 2, below[3] - PAD, above[1] + PAD)
    for index in (1, 5):
        below = ref.strips[index]
        strip_via(d, below, below[3] - PAD)
        strap(d, (below[0] + below[2]) / 2, below[3] - PAD, Y_LATCH_N + PAD)

    # inputs: both bars run from the left kickback device to one column at the right edge, so inp and inn
    # have the same length, and meet there as a pair
    jog = c + 4.45
    left = neutral_n.bars["bottom"][0]
    inp_bar, inn_bar = main.bars["top"], main.bars["bottom"]
    middle = (inp_bar[1] + inn_bar[3]) / 2
    d.box("m1", left, inp_bar[1], jog + 0.13, inp_bar[3])
    d.box("m1", left, inn_bar[1], jog + 0.13, inn_bar[3])
    d.box("m1", jog - 0.13, middle + 0.15, jog + 0.13, inp_bar[3])
    d.box("m1", jog - 0.13, inn_bar[1], jog + 0.13, middle - 0.15)
    ports = {}
    for name, y in (("inp", middle + 0.15), ("inn", middle - 0.15 - PAD)):
        d.via_stack(jog - 0.13, y, jog + 0.13, y + PAD, "m1", "m2")
        ports[name] = ("m2", d.box("m2", jog - 0.16, y, width, y + PAD))

    # threshold inputs from the bottom edge
    bar_drop(d, ref.bars["bottom"], c - 2.2)
    bar_drop(d, ref.bars["top"], c - 2.85)
    for name, x, bar in (("refp", c - 2.2, ref.bars["bottom"]), ("refn", c - 2.85, ref.bars["top"])):
        spine(d, x, 0, bar[3] + 0.1)
        ports[name] = ("m3", (x - SPINE / 2, 0, x + SPINE / 2, 0.5))

    slicer_half(d, c, height)
    slicer_half(Mirrored(layout, cell, c), c, height)

    # latch cross on m4, over the clock: outm to the plus side's gates, outp to the minus side's
    track(d, c - 2.04, "m2", c + 1.0, "m1", 17.5)
    track(d, c + 2.04, "m2", c - 1.0, "m1", 18.15)

    # keeper gates: q to the plus side's keepers, qb to the minus side's
    track(d, c - 4.45, "m3", c + 3.65, "m3", 15.6)
    track(d, c + 4.45, "m3", c - 3.65, "m3", 16.25)

    # clock: from the bottom edge on the right to the axis, then up the axis to the tail and precharge bars
    d.box("m3", c - SPINE / 2, 0.15, c + 3.25 + SPINE / 2, 0.48)
    ports["clk"] = ("m3", (c + 3.25 - SPINE / 2, 0, c + 3.25 + SPINE / 2, 0.48))
    spine(d, c, 0.15, Y_LATCH_P + 3.73)
    drop(d, c, tail.bars["top"][1], "m1", "m3", 0.23)
    drop(d, c, Y_LATCH_P + 3.4, "m1", "m3", 0.23)

    ports["q"] = ("m3", (c - 4.45 - SPINE / 2, height - 0.5, c - 4.45 + SPINE / 2, height))
    ports["qb"] = ("m3", (c + 4.45 - SPINE / 2, height - 0.5, c + 4.45 + SPINE / 2, height))
    ports["VDD"] = ("m2", (0, Y_RAIL, width, height))
    ports["VSS"] = ("m2", (0, 0, width, 1.0))
    d.box("boundary", 0, 0, width, height)
    return cell, ports
