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
WIDE = 0.33         # m3 and m4 width, as wide as a via2 landing
INPUT_PAIR = ["top", "top", "bottom", "bottom", "bottom", "bottom", "top", "top"]
Y_TAIL, Y_MAIN, Y_REF = 1.9, 5.95, 10.87
Y_LATCH_N, Y_LATCH_P, Y_TAP = 15.15, 19.8, 23.8
Y_SET_P, Y_SET_N, Y_RAIL = 25.23, 28.26, 31.0


class Mirrored(Drawing):
    """draws the mirror image about x = axis, and answers in the caller's frame"""

    def __init__(self, layout, cell, axis):
        super().__init__(layout, cell)
        self.axis = axis

    def box(self, layer, x1, y1, x2, y2):
        left, bottom, right, top = super().box(layer, 2 * self.axis - x1, y1, 2 * self.axis - x2, y2)
        return (2 * self.axis - right, bottom, 2 * self.axis - left, top)


def centre(strip):
    return (strip[0] + strip[2]) / 2


def strip_via(drawing, strip, y):
    drawing.via_stack(strip[0], y, strip[2], y + PAD, "m1", "m2")


def strip_bus(drawing, strips, y, reach=()):
    """m2 bus at y with a via onto each strip, stretched over the x positions in reach"""
    edges = []
    for strip in strips:
        strip_via(drawing, strip, y)
        edges += [centre(strip) - 0.16, centre(strip) + 0.16]
    edges += [x + sign * 0.185 for x in reach for sign in (-1, 1)]
    return drawing.box("m2", min(edges), y, max(edges), y + PAD)


def strap(drawing, x, y1, y2, metal="m2"):
    """vertical between rows"""
    half = 0.16 if metal == "m2" else WIDE / 2
    return drawing.box(metal, x - half, y1, x + half, y2)


def drop(drawing, x, y, lower="m2", upper="m3", height=PAD):
    """via stack from lower to upper centred on x, over y .. y + height"""
    drawing.via_stack(x - 0.15, y, x + 0.15, y + height, lower, upper)
    if upper == "m4" and lower != "m3":
        drawing.box("m3", x - 0.19, y - 0.03, x + 0.19, y + 0.62)


def bar_drop(drawing, bar, x, upper="m3"):
    """gate bar stretched on m1 to x and taken up there"""
    drawing.box("m1", min(bar[0], x - 0.16), bar[1], max(bar[2], x + 0.16), bar[3])
    drop(drawing, x, bar[1], "m1", upper, bar[3] - bar[1])


def dummy_poly(drawing, x, row):
    drawing.box("poly", x, row.y1 - ENDCAP, x + 0.15, row.y2 + ENDCAP)


def riser(drawing, x, y1, y2):
    return drawing.box("m1", x - 0.16, y1, x + 0.16, y2)


def slicer_half(h, c):
    """latch, set-reset and keeper devices of the minus side (dm, outm, setm, q); drawn through Mirrored, the
    same code makes the plus side (dp, outp, setp, qb)"""
    # latch nmos, dm outm dm outm dm, under the latch pmos so that outm is one short strap
    latch_n = Row(h, c - 2.73, Y_LATCH_N, "n", 2.0, 0.15, ["top"] * 4)
    dm_a, outm_a, dm_b, outm_b, dm_c = latch_n.strips
    strip_bus(h, [dm_a, dm_b, dm_c], Y_LATCH_N, [c - 3.21])
    strip_bus(h, [outm_a, outm_b], Y_LATCH_N + 1.0)
    strip_via(h, outm_a, outm_a[3] - PAD)

    # latch pmos and precharge of outm: outm [clk] VDD [outp] outm [outp] VDD
    latch_p = Row(h, c - 2.22, Y_LATCH_P, "p", 3.0, 0.15, ["top", "bottom", "bottom"])
    outm_c, vdd_a, outm_d, vdd_b = latch_p.strips
    strip_bus(h, [outm_c, outm_d], Y_LATCH_P + 0.12)
    strap(h, c - 2.04, outm_a[3] - PAD, Y_LATCH_P + 0.12 + PAD)

    # latch gates of this side
    n_bar, p_bar = latch_n.bars["top"], latch_p.bars["bottom"]
    h.box("m1", c - 1.13, n_bar[1], c - 0.87, p_bar[3])

    # precharge of dm: VDD [clk] dm [clk] VDD beside the latch pmos, dm shared by both fingers
    pre = Row(h, c - 3.9, Y_LATCH_P - 1.0, "p", 2.0, 0.15, ["top"] * 2)
    vdd_pre, dm_pre, vdd_pre_b = pre.strips
    strip_via(h, dm_pre, Y_LATCH_P - 1.0)
    strap(h, c - 3.21, Y_LATCH_N, Y_LATCH_P - 1.0 + PAD)
    clk_bar = latch_p.bars["top"]
    h.box("m1", c - 3.36, pre.bars["top"][1], c - 3.06, clk_bar[3])
    h.box("m1", c - 3.36, clk_bar[1], c, clk_bar[3])

    # VDD straps to the well tap
    tap_rail = Y_TAP + 0.09
    for strip in (vdd_a, vdd_b, vdd_pre, vdd_pre_b):
        strip_via(h, strip, strip[3] - PAD)
        h.box("m2", strip[0] - 0.03, strip[3] - PAD, strip[2] + 0.03, tap_rail + 0.23)
        drop(h, centre(strip), tap_rail, "m1", "m2", 0.23)

    # substrate tap, the bottom one being out of latch-up reach
    tap_strip(h, "p", c - 5.05, Y_LATCH_N + 0.45, c - 3.75, Y_LATCH_N + 0.86)
    drop(h, c - 4.65, Y_LATCH_N + 0.54, "m1", "m3", 0.23)

    # inverter and pull-up of q, all on outm: setm [outm] VDD [outm] q [outm] VDD
    set_p = Row(h, c - 3.9, Y_SET_P, "p", 2.0, 0.15, ["bottom"] * 3)
    setm_p, vdd_c, q_p, vdd_d = set_p.strips
    out_bar = set_p.bars["bottom"]
    h.box("m1", c - 4.63, out_bar[1], c - 1.88, out_bar[3])
    drop(h, c - 2.04, out_bar[1], "m1", "m3", out_bar[3] - out_bar[1])
    drop(h, c - 2.04, outm_c[3] - PAD, "m1", "m3")
    strap(h, c - 2.04, outm_c[3] - PAD, out_bar[3], "m3")
    strip_via(h, vdd_c, Y_SET_P)
    h.box("m2", vdd_c[0] - 0.03, tap_rail, vdd_c[2] + 0.03, Y_SET_P + PAD)
    drop(h, centre(vdd_c), tap_rail, "m1", "m2", 0.23)

    # inverter of outm and pull-down of q: setm [outm] VSS [setp] q [setp] VSS [setp] q
    set_n = Row(h, c - 3.9, Y_SET_N, "n", 1.0, 0.15, ["bottom", "top", "top", "top"])
    setm_n, vss_a, q_a, vss_b, q_b = set_n.strips
    strip_via(h, setm_p, setm_p[3] - PAD)
    strip_via(h, setm_n, Y_SET_N)
    strap(h, centre(setm_n), setm_p[3] - PAD, Y_SET_N + PAD)
    strip_via(h, q_p, q_p[3] - PAD)
    strap(h, centre(q_p), q_p[3] - PAD, Y_SET_N + PAD)
    strip_bus(h, [q_a, q_b], Y_SET_N, [c - 0.36])
    strip_bus(h, [vss_a, vss_b], Y_SET_N + 0.55, [c - 4.65, c - 1.02])
    drop(h, c - 4.65, Y_SET_N + 0.55)
    # outm round the pull-up row to the inverter finger
    in_bar = set_n.bars["bottom"]
    h.box("m1", c - 4.63, out_bar[1], c - 4.37, in_bar[3])
    h.box("m1", c - 4.63, in_bar[1], in_bar[2], in_bar[3])

    # keeper inverter from qb to q, gate bars merged across the well edge
    keep_p = Row(h, c - 1.2, Y_SET_P + 2.0 - 0.42, "p", 0.42, 0.3, ["top"])
    keep_n = Row(h, c - 1.2, Y_SET_N, "n", 0.42, 0.3, ["bottom"])
    vdd_k, q_kp = keep_p.strips
    vss_k, q_kn = keep_n.strips
    h.box("m1", vdd_k[0], tap_rail, vdd_k[2], vdd_k[1] + 0.1)
    h.box("m1", vdd_d[0], Y_SET_P + 0.3, vdd_k[2], Y_SET_P + 0.6)
    h.box("m1", vss_k[0], vss_k[3] - 0.1, vss_k[2], Y_SET_N + 0.55 + PAD)
    strip_via(h, vss_k, Y_SET_N + 0.55)
    strip_via(h, q_kp, q_kp[1] + 0.035)
    strip_via(h, q_kn, q_kn[1] + 0.035)
    strap(h, c - 0.36, q_kp[1] + 0.035, Y_SET_N + PAD)

    # VSS up the outer edge, VDD down it to the well tap
    strap(h, c - 4.65, 0.2, Y_SET_N + 0.55 + PAD, "m3")
    drop(h, c - 4.65, 0.35)
    tap_strip(h, "p", c - 5.3, Y_SET_N + 0.1, c - 4.7, Y_SET_N + 0.51)
    h.box("m1", c - 5.1, Y_SET_N + 0.19, c - 4.49, Y_SET_N + 0.42)
    drop(h, c - 4.65, Y_SET_N + 0.19, "m1", "m2", 0.23)
    h.box("m2", c - 4.835, Y_SET_N + 0.14, c - 4.465, Y_SET_N + 0.55 + PAD)
    h.box("m1", c - 5.45, tap_rail, c - 3.8, tap_rail + 0.23)
    strap(h, c - 5.35, tap_rail - 0.05, Y_RAIL + 0.8, "m3")
    drop(h, c - 5.35, tap_rail, "m1", "m3", 0.23)
    drop(h, c - 5.35, Y_RAIL + 0.35)
    return keep_p, set_n


def slicer(layout):
    """StrongARM slicer of analog/slicer.sp, drawn about a vertical axis: minus side left, plus side right"""
    cell = layout.create_cell("slicer")
    d = Drawing(layout, cell)
    c = 5.9
    width, height = 2 * c, Y_RAIL + 1.0

    # rails, taps, well; implants joined across the gaps between rows
    d.box("m2", 0, 0, width, 1.0)
    tap_strip(d, "p", 0.3, 0.3, width - 0.3, 0.71)
    d.via_stack(0.5, 0.39, width - 0.5, 0.62, "m1", "m2")
    d.box("m2", 0, Y_RAIL, width, height)
    tap_strip(d, "n", c - 4.0, Y_TAP, c + 4.0, Y_TAP + 0.41)
    d.box("nwell", c - 4.18, Y_LATCH_P - 1.8, c + 4.18, Y_SET_P + 2.37)
    d.box("nsdm", c - 4.025, Y_MAIN - 0.125, c + 4.025, Y_MAIN + 3.375)
    d.box("nsdm", c - 2.855, Y_LATCH_N - 0.125, c + 2.855, Y_LATCH_N + 2.125)
    d.box("nsdm", c - 4.025, Y_SET_N - 0.125, c + 4.025, Y_SET_N + 1.125)
    d.box("psdm", c - 3.515, Y_LATCH_P - 1.125, c + 3.515, Y_LATCH_P + 3.125)
    d.box("psdm", c - 4.025, Y_SET_P - 0.125, c + 4.025, Y_SET_P + 2.125)

    # tail switch with its clock bar at the bottom: tail on the even strips, VSS on the odd ones, which
    # rise to a VSS line that keeps the clock bar away from inn
    tail = Row(d, c - 2.22, Y_TAIL, "n", 3.0, 0.15, ["bottom"] * 8)
    shield = (4.93, 5.16)
    for x1, _, x2, y2 in tail.strips[1::2]:
        d.box("m1", x1, y2 - 0.1, x2, shield[1])
    d.box("m1", c - 3.73, shield[0], c + 3.73, shield[1])
    for x in (c - 3.6, c + 3.6):
        d.box("m1", x - 0.13, 0.5, x + 0.13, shield[1])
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

    # buses and straps between aligned strips, dm and dp buses of one length
    strip_bus(d, neutral_n.strips + [main.strips[1], main.strips[7]], Y_MAIN + 0.55)
    strip_bus(d, main.strips[0::2], Y_MAIN + 1.45)
    strip_bus(d, [main.strips[3], main.strips[5]] + neutral_p.strips, Y_MAIN + 2.35, [c - 1.505])
    strip_bus(d, ref.strips[0::2], Y_REF + 1.5)
    for index in (1, 2, 3, 5, 6, 7):
        below, above = main.strips[index], ref.strips[index]
        strip_via(d, below, below[3] - PAD)
        strip_via(d, above, above[1])
        strap(d, centre(above), below[3] - PAD, above[1] + PAD)
    for index in (2, 6):
        below, above = tail.strips[index], main.strips[index]
        strip_via(d, below, below[3] - PAD)
        strip_via(d, above, above[1])
        strap(d, centre(above), below[3] - PAD, above[1] + PAD)
    # dm and dp stubs cross the inn bar as the straps above cross the inp bar, so that both inputs see the
    # same drains
    for index in (1, 3, 5, 7):
        above = main.strips[index]
        strip_via(d, above, above[1])
        strap(d, centre(above), shield[1] + 0.08, above[1] + PAD)
    for index in (1, 5):
        below = ref.strips[index]
        strip_via(d, below, below[3] - PAD)
        strap(d, centre(below), below[3] - PAD, Y_LATCH_N + PAD)

    # inputs: both bars run from the left kickback device to one column at the right edge, so inp and inn
    # have the same length, and meet there as a pair
    jog = c + 5.0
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

    # threshold inputs, one over each kickback device
    bar_drop(d, ref.bars["bottom"], c - 2.95)
    bar_drop(d, ref.bars["top"], c + 2.95)
    for name, x, bar in (("refp", c - 2.95, ref.bars["bottom"]), ("refn", c + 2.95, ref.bars["top"])):
        strap(d, x, 0, bar[3] + 0.1, "m3")
        ports[name] = ("m3", (x - WIDE / 2, 0, x + WIDE / 2, 0.5))

    halves = slicer_half(d, c), slicer_half(Mirrored(layout, cell, c), c)

    # latch cross on m4: outm to the plus side's gates, outp to the minus side's
    for x1, x2, y in ((c - 2.04, c + 1.0, 18.0), (c + 2.04, c - 1.0, 18.93)):
        drop(d, x1, y, "m2", "m4", WIDE)
        drop(d, x2, y, "m1", "m4", WIDE)
        d.box("m4", min(x1, x2) - WIDE / 2, y, max(x1, x2) + WIDE / 2, y + WIDE)

    # keepers cross-coupled; the plus side's rows answer in the minus side's frame
    (keep_p, set_n), (keep_p_r, set_n_r) = halves
    gate, gate_r = keep_p.bars["top"], keep_p_r.bars["top"]
    gate_r = (2 * c - gate_r[2], gate_r[1], 2 * c - gate_r[0], gate_r[3])
    bar_drop(d, gate, c - 1.15)
    d.box("m3", c - 1.15 - WIDE / 2, gate[1] - 0.03, c + 0.36 + WIDE / 2, gate[1] - 0.03 + WIDE)
    drop(d, c + 0.36, gate[1] - 0.03)
    link = gate[1] - 0.68
    d.box("m1", gate_r[0], gate_r[1], c + 1.31, gate_r[3])
    drop(d, c - 0.36, link)
    d.box("m3", c - 0.36 - WIDE / 2, link, c + 1.15 + WIDE / 2, link + WIDE)
    strap(d, c + 1.15, link, gate_r[3] + 0.03, "m3")
    drop(d, c + 1.15, gate_r[1], "m1", "m3", gate_r[3] - gate_r[1])

    # set nodes cross above the set-reset rows, setm on m2 and setp on m4 a track higher, because side by
    # side on one metal their coupling slowed the set-reset stage
    bar, strip_top = set_n.bars["top"], set_n.strips[0][3] - 0.1
    setm_y, setp_y = bar[3] + 0.11, bar[3] + 0.61
    for x, y in ((c - 3.72, strip_top), (c + 1.95, bar[1])):
        riser(d, x, y, setm_y + PAD)
        d.via_stack(x - 0.16, setm_y, x + 0.16, setm_y + PAD, "m1", "m2")
    d.box("m2", c - 3.88, setm_y, c + 2.11, setm_y + PAD)
    for x, y in ((c + 3.72, strip_top), (c - 1.95, bar[1])):
        riser(d, x, y, setp_y + PAD)
        drop(d, x, setp_y, "m1", "m4")
    d.box("m4", c - 2.11, setp_y, c + 3.88, setp_y + WIDE)

    # clock to the tail bar, and up both outer edges to the precharge bars so that it passes the halves alike
    d.box("m1", c - 1.8, tail.bars["bottom"][1], c + 1.66, tail.bars["bottom"][3])
    drop(d, c + 1.5, tail.bars["bottom"][1], "m1", "m4", 0.23)
    d.box("m4", c - 5.35 - WIDE / 2, 1.2, c + 5.35 + WIDE / 2, 1.2 + WIDE)
    ports["clk"] = ("m3", d.box("m3", c + 3.75 - WIDE / 2, 0, c + 3.75 + WIDE / 2, 1.2 + WIDE))
    drop(d, c + 3.75, 1.2, "m3", "m4", WIDE)
    clk_top = Y_LATCH_P + 3.4
    for x in (c - 5.35, c + 5.35):
        strap(d, x, 1.2, clk_top + WIDE, "m4")
    d.box("m4", c - 5.35 - WIDE / 2, clk_top, c + 5.35 + WIDE / 2, clk_top + WIDE)
    drop(d, c, clk_top, "m1", "m4", 0.23)

    # outputs
    for name, x in (("q", centre(set_n.strips[2])), ("qb", 2 * c - centre(set_n_r.strips[2]))):
        strap(d, x, Y_SET_N + 0.05, height, "m3")
        drop(d, x, Y_SET_N + 0.05)
        ports[name] = ("m3", (x - WIDE / 2, height - 0.5, x + WIDE / 2, height))
    ports["VDD"] = ("m2", (0, Y_RAIL, width, height))
    ports["VSS"] = ("m2", (0, 0, width, 1.0))
    d.box("boundary", 0, 0, width, height)
    return cell, {name: (metal, tuple(round(snap(v), 3) for v in box)) for name, (metal, box) in ports.items()}
