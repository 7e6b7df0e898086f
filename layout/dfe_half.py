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


def cut_column(drawing, cut, x_centre, y1, y2, space):
    """0.17 µm cuts centred on x, as many as fit between y1 and y2 at the given spacing"""
    count = max(1, int((y2 - y1 + space) // (0.17 + space)))
    height = count * 0.17 + (count - 1) * space
    bottom = snap((y1 + y2 - height) / 2)
    for row in range(count):
        y = bottom + row * (0.17 + space)
        drawing.box(cut, x_centre - 0.085, y, x_centre + 0.085, y + 0.17)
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
            licon_bottom, licon_top = cut_column(drawing, "licon", centre, self.y1 + 0.06, self.y2 - 0.06, 0.17)
            drawing.box("li", centre - 0.085, licon_bottom - 0.08, centre + 0.085, licon_top + 0.08)
            cut_column(drawing, "mcon", centre, licon_bottom - 0.05, licon_top + 0.05, 0.19)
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



# summer


def _via(drawing, x, y, lower, upper, half=0.16):
    drawing.via_stack(x - half, y - half, x + half, y + half, lower, upper)


def _centre(box):
    return (box[0] + box[2]) / 2


def _middle(box):
    return (box[1] + box[3]) / 2


def _merge_implants(drawing, x1, y1, x2, y2):
    """one psdm and one npc over neighbouring resistor bodies (poly extent given), closing the gaps"""
    drawing.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    drawing.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def summer(layout):
    cell = layout.create_cell("dfe_summer")
    d = Drawing(layout, cell)
    width, height = 22.9, 39.3
    c = width / 2
    ports = {}

    # rails
    vss = d.box("m2", 0, 0, width, 3.0)
    vdd = d.box("m2", 0, height - 3.0, width, height)
    tap = tap_strip(d, "p", c - 7.4, 0.3, c + 7.4, 0.71)
    for x in range(int(tap[0]) + 1, int(tap[2])):
        _via(d, x + 0.5, _middle(tap), "m1", "m2")

    # tail units
    # Rows of ten alternate A and B drains (ABBAABBAAB) and the middle row is swapped, so each
    # side's fifteen units straddle the axis.
    tail_span = 10 * (0.5 + SD) + SD
    tail_x = c - tail_span / 2
    tails = [Row(d, tail_x, 1.0, "n", 4, 0.5, ["top"] * 10),
             Row(d, tail_x, 6.03, "n", 4, 0.5, ["bottom"] * 10),
             Row(d, tail_x, 10.5, "n", 4, 0.5, ["top"] * 10)]
    for row in tails:
        for x in (row.x1 - 0.575, row.x2 + 0.075):
            d.box("poly", x, row.y1 - 0.13, x + 0.5, row.y2 + 0.13)
    d.box("nsdm", tail_x - 0.125, tails[1].y2, tail_x + tail_span + 0.125, tails[2].y1)

    sp_x, sn_x = c - 5.3, c + 5.3
    tail_buses = [(3.45, 4.25), (8.4, 7.5), (11.6, 12.5)]
    for number, (row, (sp_y, sn_y)) in enumerate(zip(tails, tail_buses)):
        for x, y in ((sp_x, sp_y), (sn_x, sn_y)):
            d.box("m2", sp_x - 0.2, y - 0.16, sn_x + 0.2, y + 0.16)
            _via(d, x, y, "m2", "m3")
        for index, strip in enumerate(row.strips[::2]):
            is_a = (index % 2 == 0) != (number == 1)
            _via(d, _centre(strip), sp_y if is_a else sn_y, "m1", "m2")

    # VSS of the tail rows
    # The lowest row lands on the rail. The upper two share their source strips across the gap
    # and reach the rail through a bus of their own and two risers.
    for strip in tails[0].strips[1::2]:
        _via(d, _centre(strip), 2.0, "m1", "m2")
    for lower, upper in zip(tails[1].strips[1::2], tails[2].strips[1::2]):
        d.box("m1", lower[0], lower[3], lower[2], upper[1])
        _via(d, _centre(lower), 6.6, "m1", "m2")
    d.box("m2", tail_x, 6.35, tail_x + tail_span, 6.85)
    vss_x = (c - 2.0, c + 2.0)
    for x in vss_x:
        d.via_stack(x - 0.16, 6.2, x + 0.16, 7.0, "m2", "m3")
        d.via_stack(x - 0.16, 1.1, x + 0.16, 1.9, "m2", "m3")

    # vbn
    vbn_x = c + 4.1
    d.box("m3", vbn_x - 0.15, 0, vbn_x + 0.15, _middle(tails[2].bars["top"]))
    for row in (tails[0], tails[2]):
        bar = row.bars["top"]
        d.box("m1", bar[2] - 0.1, bar[1], vbn_x + 0.16, bar[3])
        _via(d, vbn_x, _middle(bar), "m1", "m3")
    ports["vbn"] = ("m3", (vbn_x - 0.15, 0, vbn_x + 0.15, 0.6))

    # degeneration
    # Drawn in a cell of its own and turned on its side, so that sourcep and sourcen take mirrored ends.
    degen = layout.create_cell("dfe_summer_degen")
    degen_y = 15.7
    resistor(Drawing(layout, degen), 0, 0, 2.85, 8.2)
    d.place(degen, c + 4.1, degen_y, rotate=90)
    for x in (sp_x, sn_x):
        _via(d, x, degen_y + 1.425, "m1", "m3")

    # input and tap pairs
    # Bt A B At | At B A Bt, all common-centroid. The main islands have two fingers about a
    # shared drain, and each tap drain faces the source of the other main device, so that outp
    # and outn see alike strips and no strip of the other output. Gate bars face down, and only
    # the drain strips reach up past both output buses.
    band_y = 20.6
    left_islands = [("fbn", ["itap", "outn"]), ("inp", ["sourcep", "outn", "sourcep"]),
                    ("inn", ["sourcen", "outp", "sourcen"]), ("fbp", ["outp", "itap"])]
    islands = left_islands + [(gate, nets[::-1]) for gate, nets in reversed(left_islands)]
    strips = {}
    bars = {}
    rows = []
    x = c - 5.55
    for gate, nets in islands:
        main = len(nets) == 3
        row = Row(d, x, band_y, "n", 2.5 if main else 1, 0.15, ["bottom"] * (len(nets) - 1),
                  "lvt" if main else "")
        rows.append(row)
        x = row.x2 + 0.3
        for net, strip in zip(nets, row.strips):
            strips.setdefault(net, []).append(_centre(strip))
            reach = {"outp": 24.96, "outn": 24.96, "itap": 22.11}.get(net)
            if reach:
                d.box("m1", strip[0], strip[3], strip[2], reach)
        bars.setdefault(gate, []).append(row.bars["bottom"])
    for left, right in zip(rows, rows[1:]):
        d.box("poly", left.x2 + 0.075, band_y - 0.13, left.x2 + 0.225, max(left.y2, right.y2) + 0.13)
    for x in (rows[0].x1 - 0.225, rows[-1].x2 + 0.075):
        d.box("poly", x, band_y - 0.13, x + 0.15, rows[0].y2 + 0.13)
    d.box("nsdm", rows[0].x1 - 0.125, band_y - 0.125, rows[-1].x2 + 0.125, band_y + 2.625)

    bus_y = {"sourcep": 20.85, "sourcen": 21.4, "itap": 21.95, "outn": 23.25, "outp": 24.8}
    for net, xs in strips.items():
        for x in xs:
            _via(d, x, bus_y[net], "m1", "m2")
    def bus(net, x1, x2, half=0.16):
        return d.box("m2", x1, bus_y[net] - half, x2, bus_y[net] + half)

    bus("sourcep", sp_x - 0.2, max(strips["sourcep"]) + 0.2)
    bus("sourcen", min(strips["sourcen"]) - 0.2, sn_x + 0.2)
    bus("itap", min(strips["itap"]) - 0.2, max(strips["itap"]) + 0.2)
    outn = bus("outn", 0, width, 0.2)
    outp = bus("outp", 0, width, 0.2)
    for x, bottom, net in ((sp_x, tail_buses[0][0], "sourcep"), (sn_x, tail_buses[0][1], "sourcen")):
        _via(d, x, bus_y[net], "m2", "m3")
        d.box("m3", x - 0.15, bottom, x + 0.15, bus_y[net])
    _via(d, c, bus_y["itap"], "m2", "m3")
    d.box("m3", c - 0.15, 0, c + 0.15, bus_y["itap"])
    ports["itap"] = ("m3", (c - 0.15, 0, c + 0.15, 0.6))

    # gate lines
    # fbp joins its bars directly; the other gates drop to lines nested from the inside out, so
    # that no stub crosses another line.
    bar_low, bar_high = bars["fbp"][0][1], bars["fbp"][0][3]
    d.box("m1", bars["fbp"][0][0], bar_low, bars["fbp"][1][2], bar_high)
    gate_y = {"fbp": (bar_low + bar_high) / 2}
    for level, gate in enumerate(("inn", "inp", "fbn"), start=1):
        middle = bar_low + 0.13 - 0.43 * level
        centres = [_centre(bar) for bar in bars[gate]]
        reach = 3.25 if gate == "inn" else 0.115
        d.box("m1", min(centres[0] - 0.115, c - reach), middle - 0.07, max(centres[1] + 0.115, c + reach),
              middle + 0.07)
        for x in centres:
            d.box("m1", x - 0.115, middle - 0.07, x + 0.115, bar_low)
        gate_y[gate] = middle
    for gate, x in (("inp", c - 3.1), ("fbp", c - 0.9), ("fbn", c + 0.9), ("inn", c + 3.1)):
        _via(d, x, gate_y[gate], "m1", "m3")
        d.box("m3", x - 0.15, 0, x + 0.15, gate_y[gate])
        ports[gate] = ("m3", (x - 0.15, 0, x + 0.15, 0.6))

    # substrate tie above the pairs
    # The VSS risers run between the feedback and input risers as shields, and step out above
    # the gate lines to cross the pairs between the A and B islands.
    tie = tap_strip(d, "p", c - 5.0, 26.6, c + 5.0, 27.01)
    for x, band_x in zip(vss_x, (c - 2.85, c + 2.85)):
        _via(d, band_x, _middle(tie), "m1", "m3")
        d.wire("m3", [(x, 1.1), (x, 20.3), (band_x, 20.3), (band_x, _middle(tie))])

    # loads
    # They sit beside the pairs, where each lower head lies under its own output bus.
    load_y = band_y + 4.4
    loads = {"outp": resistor(d, c - 8.55, load_y, 2.85, 4.0),
             "outn": resistor(d, c + 5.7, load_y, 2.85, 4.0)}
    for (net, (upper, lower)), x in zip(loads.items(), (c - 6.0, c + 6.0)):
        for via_x in (lower[0] + 0.6, _centre(lower), lower[2] - 0.6):
            _via(d, via_x, bus_y[net], "m1", "m2")
        _via(d, x, 30.5, "m1", "m2")
        d.box("m2", x - 0.2, 30.5, x + 0.2, 33.4)

    # header
    header_y = 32.3
    header = Row(d, c - 7.28, header_y, "p", 6, 0.35, ["bottom"] * 20, "lvt")
    d.box("m2", c - 6.6, 33.4, c + 6.6, 34.9)
    for strip in header.strips[1::2]:
        d.via_stack(_centre(strip) - 0.13, 33.5, _centre(strip) + 0.13, 34.8, "m1", "m2")
    for strip in header.strips[::2]:
        d.via_stack(_centre(strip) - 0.13, 36.5, _centre(strip) + 0.13, 38.0, "m1", "m2")
    well_low, well_high = 38.6, 39.01
    well_tap = tap_strip(d, "n", c - 7.2, well_low, c + 9.9, well_high)
    for x in range(int(well_tap[0]) + 1, int(well_tap[2])):
        _via(d, x + 0.5, _middle(well_tap), "m1", "m2")

    # miller capacitor over the header
    cap_top, cap_strip = mim(d, c - 5.95, 29.05, 10)
    d.via_stack(cap_strip[0] + 0.1, 33.5, cap_strip[2] - 0.1, 34.8, "m2", "m3")

    # common-mode pair and tail, beside the tail rows
    # The pair's strips are cmgate, cmtail and mirror from left to right.
    cm_x = c + 5.8
    cm_tail = Row(d, cm_x, 1.0, "n", 4, 0.5, ["top"])
    vbn_bar = tails[0].bars["top"]
    d.box("m1", vbn_bar[2] - 0.1, vbn_bar[1], cm_tail.bars["top"][0] + 0.1, vbn_bar[3])
    _via(d, _centre(cm_tail.strips[0]), 2.0, "m1", "m2")
    cm_pair = Row(d, cm_x, 6.7, "n", 2, 0.5, ["bottom", "top"])
    cmgate_x, cmtail_x, mirror_x = (_centre(strip) for strip in cm_pair.strips)
    _via(d, cmtail_x, 4.3, "m1", "m2")
    _via(d, cmtail_x, 7.7, "m1", "m2")
    d.box("m2", cmtail_x - 0.1, 4.3, cmtail_x + 0.1, 7.7)
    _via(d, cmgate_x, 7.7, "m1", "m3")
    _via(d, mirror_x, 7.7, "m1", "m3")

    # cmgate and mirror rise over the right column to the header and the pmos mirror
    gate_bar = header.bars["bottom"]
    d.box("m1", gate_bar[2] - 0.1, gate_bar[1], c + 7.65, gate_bar[3])
    _via(d, c + 7.4, _middle(gate_bar), "m1", "m4", 0.25)
    d.box("m4", cap_top[2] - 0.5, _middle(gate_bar) - 0.25, c + 7.65, _middle(gate_bar) + 0.25)
    d.wire("m3", [(cmgate_x, 7.7), (cmgate_x, 10.6), (c + 9.2, 10.6), (c + 9.2, _middle(gate_bar)),
                  (c + 7.4, _middle(gate_bar)), (c + 7.4, 34.8)])

    # pmos mirror, its strips cmgate, VDD and mirror, in the well of the header
    mirror = Row(d, c + 7.9, header_y + 2.0, "p", 4, 0.5, ["bottom", "bottom"], "lvt")
    d.box("nwell", header.x1 - 0.18, mirror.y1 - 0.18, mirror.x2 + 0.18, well_high + 0.18)
    d.box("lvtn", header.x2 + 0.18, mirror.y1 - 0.18, mirror.x1 - 0.18, mirror.y2 + 0.18)
    d.box("psdm", header.x2 + 0.12, mirror.y1 - 0.125, mirror.x1 - 0.12, mirror.y2 + 0.125)
    left, middle, right = (_centre(strip) for strip in mirror.strips)
    mirror_bar = _middle(mirror.bars["bottom"])
    d.wire("m3", [(mirror_x, 7.7), (c + 10.0, 7.7), (c + 10.0, mirror_bar), (c + 9.3, mirror_bar)])
    _via(d, middle, 37.0, "m1", "m2")
    _via(d, c + 7.4, 34.8, "m2", "m3")
    d.box("m2", c + 7.4, 34.7, left, 34.9)
    _via(d, left, 34.8, "m1", "m2")
    _via(d, c + 9.3, mirror_bar, "m1", "m3")
    d.wire("m2", [(c + 9.3, mirror_bar), (right, mirror_bar), (right, 34.8)], 0.2)
    _via(d, right, 34.8, "m1", "m2")

    # common-mode resistors
    # The 45 um leg of the reference is two 22.5 um pieces joined at their upper heads. The
    # extra head raises ref by 8 mV against one piece (ngspice, divider alone, tt, ss and ff).
    sense_x = (c - 10.95, c + 10.6)
    sense = [resistor(d, x, 3.05, 0.35, 20) for x in sense_x]
    refhigh = resistor(d, c - 9.75, 4.7, 0.35, 20)
    reflow = [resistor(d, x, 5.4, 0.35, 22.5) for x in (c + 9.4, c + 10.0)]
    _merge_implants(d, c + 9.4, 3.05 - 2.08, c + 10.95, 5.4 + 22.5 + 2.08)
    rpm_low = load_y - 2.28
    d.box("rpm", c - 8.94, rpm_low, c - 8.75, 4.7 + 20 + 2.28)
    d.box("rpm", c + 8.75, rpm_low, c + 8.94, 5.4 + 22.5 + 2.28)
    for x, net in zip(sense_x, ("outp", "outn")):
        _via(d, x + 0.175, bus_y[net], "m1", "m2")
    d.box("m1", reflow[0][0][0], reflow[0][0][1], reflow[1][0][2], reflow[0][0][3])

    # cm and ref cross on met4
    cm_y, ref_y = _middle(cm_pair.bars["top"]), _middle(cm_pair.bars["bottom"])
    for x, heads in zip(sense_x, sense):
        d.box("m1", heads[1][0], heads[1][1], heads[1][2], 3.75)
        _via(d, x + 0.175, 3.5, "m1", "m4", 0.25)
    d.box("m4", sense_x[0] - 0.075, 3.35, sense_x[1] + 0.425, 3.65)
    d.box("m4", cm_x + 1.15, 3.35, cm_x + 1.45, cm_y)
    _via(d, cm_x + 1.3, cm_y, "m1", "m4", 0.25)
    _via(d, _centre(refhigh[1]), 4.4, "m1", "m4", 0.25)
    d.box("m4", _centre(refhigh[1]), 4.25, cm_x + 0.65, 4.55)
    d.box("m4", cm_x + 0.35, 4.25, cm_x + 0.65, ref_y)
    _via(d, cm_x + 0.5, ref_y, "m1", "m4", 0.25)
    d.box("m1", reflow[0][1][0], reflow[0][1][1], reflow[0][1][2], ref_y + 0.115)
    d.box("m1", cm_x + 0.8, ref_y - 0.115, reflow[0][1][2], ref_y + 0.115)
    d.box("m1", reflow[1][1][0], 2.4, reflow[1][1][2], reflow[1][1][3])
    _via(d, _centre(reflow[1][1]), 2.6, "m1", "m2")

    # VDD for refhigh
    _via(d, _centre(refhigh[0]), 25.6, "m1", "m3")
    d.box("m3", _centre(refhigh[0]) - 0.15, 25.6, _centre(refhigh[0]) + 0.15, 37.8)
    _via(d, _centre(refhigh[0]), 37.8, "m2", "m3")

    ports.update({"outp": ("m2", outp), "outn": ("m2", outn), "VSS": ("m2", vss), "VDD": ("m2", vdd)})
    d.box("boundary", 0, 0, width, height)
    return cell, ports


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


def strip_via(drawing, strip, y):
    drawing.via_stack(strip[0], y, strip[2], y + PAD, "m1", "m2")


def strip_bus(drawing, strips, y, reach=()):
    """m2 bus at y with a via onto each strip, stretched over the x positions in reach"""
    edges = []
    for strip in strips:
        strip_via(drawing, strip, y)
        edges += [_centre(strip) - 0.16, _centre(strip) + 0.16]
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
        drop(h, _centre(strip), tap_rail, "m1", "m2", 0.23)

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
    drop(h, _centre(vdd_c), tap_rail, "m1", "m2", 0.23)

    # inverter of outm and pull-down of q: setm [outm] VSS [setp] q [setp] VSS [setp] q
    set_n = Row(h, c - 3.9, Y_SET_N, "n", 1.0, 0.15, ["bottom", "top", "top", "top"])
    setm_n, vss_a, q_a, vss_b, q_b = set_n.strips
    strip_via(h, setm_p, setm_p[3] - PAD)
    strip_via(h, setm_n, Y_SET_N)
    strap(h, _centre(setm_n), setm_p[3] - PAD, Y_SET_N + PAD)
    strip_via(h, q_p, q_p[3] - PAD)
    strap(h, _centre(q_p), q_p[3] - PAD, Y_SET_N + PAD)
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
        strap(d, _centre(above), below[3] - PAD, above[1] + PAD)
    for index in (2, 6):
        below, above = tail.strips[index], main.strips[index]
        strip_via(d, below, below[3] - PAD)
        strip_via(d, above, above[1])
        strap(d, _centre(above), below[3] - PAD, above[1] + PAD)
    # dm and dp stubs cross the inn bar as the straps above cross the inp bar, so that both inputs see the
    # same drains
    for index in (1, 3, 5, 7):
        above = main.strips[index]
        strip_via(d, above, above[1])
        strap(d, _centre(above), shield[1] + 0.08, above[1] + PAD)
    for index in (1, 5):
        below = ref.strips[index]
        strip_via(d, below, below[3] - PAD)
        strap(d, _centre(below), below[3] - PAD, Y_LATCH_N + PAD)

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
    for name, x in (("q", _centre(set_n.strips[2])), ("qb", 2 * c - _centre(set_n_r.strips[2]))):
        strap(d, x, Y_SET_N + 0.05, height, "m3")
        drop(d, x, Y_SET_N + 0.05)
        ports[name] = ("m3", (x - WIDE / 2, height - 0.5, x + WIDE / 2, height))
    ports["VDD"] = ("m2", (0, Y_RAIL, width, height))
    ports["VSS"] = ("m2", (0, 0, width, 1.0))
    d.box("boundary", 0, 0, width, height)
    return cell, {name: (metal, tuple(round(snap(v), 3) for v in box)) for name, (metal, box) in ports.items()}


# second tap of the summer, drawn above it: its pair beside the left gap, the sign mux and its inverter in the
# summer's well


def second_tap(layout, top):
    """second tap pair, sign mux and inverter of analog/dfe_summer.sp, in the frame of the summer's top edge;
    top is the block's top edge, where itap2 and sign leave"""
    cell = layout.create_cell("dfe_summer_tap2")
    d = Drawing(layout, cell)
    ports = {}

    # pair: outp [gate2p] itap2, then itap2 [gate2n] outn, gate bars up so that every strip leaves downwards
    pair_p = Row(d, 0.6, 2.0, "n", 1.0, 0.15, ["top"])
    pair_n = Row(d, 2.4, 2.0, "n", 1.0, 0.15, ["top"])
    outp, source_p = pair_p.strips
    source_n, outn = pair_n.strips
    d.box("m1", outp[0], 1.15, outp[2], outp[1] + 0.1)
    drop(d, _centre(outp), 1.2, "m1", "m3")
    ports["outp"] = ("m3", d.box("m3", -WIDE / 2, 1.2, _centre(outp), 1.2 + WIDE))
    d.box("m1", outn[0], 0.95, outn[2], outn[1] + 0.1)
    drop(d, _centre(outn), 1.0, "m1", "m4")
    ports["outn"] = ("m4", d.box("m4", -0.815, 1.0, _centre(outn) + WIDE / 2, 1.0 + WIDE))
    d.box("m1", source_p[0], 1.7, source_n[2], 1.93)
    for strip in (source_p, source_n):
        d.box("m1", strip[0], 1.7, strip[2], strip[1] + 0.1)
    itap2_x = (_centre(source_p) + _centre(source_n)) / 2
    drop(d, itap2_x, 1.7, "m1", "m3", 0.23)
    ports["itap2"] = ("m3", d.box("m3", itap2_x - WIDE / 2, 1.7, itap2_x + WIDE / 2, top))

    # substrate tie of the pair on VSS, which comes along the bottom on met4
    tie = tap_strip(d, "p", 0.4, 0.3, 3.4, 0.71)
    drop(d, 1.5, tie[1], "m1", "m4", tie[3] - tie[1])
    vss_y = (tie[1] + tie[3]) / 2

    # mux: f2p [sign] gate2p [signb] f2n [sign] gate2n [signb] f2p as pmos, the same strips with the gates
    # swapped as nmos above it; the signb bars of both rows face each other
    mux_x = 5.0
    mux_p = Row(d, mux_x, 1.0, "p", 0.42, 0.15, ["bottom", "top", "bottom", "top"])
    mux_n = Row(d, mux_x, 3.05, "n", 0.42, 0.15, ["bottom", "top", "bottom", "top"])

    # inverter for signb: signb [sign] VDD over signb [sign] VSS, gate bars outside like the mux's sign bars
    invert_x = 8.8
    invert_p = Row(d, invert_x, 1.0, "p", 0.42, 0.15, ["bottom"])
    invert_n = Row(d, invert_x, 3.05, "n", 0.42, 0.15, ["top"])
    d.box("nwell", mux_x - 0.4, -0.3, invert_p.x2 + 0.18, 1.6)

    # sign on the outer bars, signb on the inner bars and the inverter's output strips
    for mux_bar, invert_bar in ((mux_p.bars["bottom"], invert_p.bars["bottom"]),
                                (mux_n.bars["top"], invert_n.bars["top"])):
        d.box("m1", mux_bar[0], mux_bar[1], invert_bar[2], mux_bar[3])
    sign_x = 8.0
    sign_bar = mux_n.bars["top"]
    drop(d, sign_x, sign_bar[1], "m1", "m3", sign_bar[3] - sign_bar[1])
    # the lower bars come up on met2 first, because met3 must keep 1.34 um from the summer's capacitor
    low_bar, sign_low = mux_p.bars["bottom"], 1.3
    drop(d, sign_x, low_bar[1], "m1", "m2", low_bar[3] - low_bar[1])
    strap(d, sign_x, low_bar[1], sign_low + PAD)
    drop(d, sign_x, sign_low)
    ports["sign"] = ("m3", d.box("m3", sign_x - WIDE / 2, sign_low, sign_x + WIDE / 2, top))
    inner_low, inner_high = mux_p.bars["top"][1], mux_n.bars["bottom"][3]
    d.box("npc", mux_p.x1 - 0.1, inner_low - 0.07, mux_p.x2 + 0.1, inner_high + 0.07)
    signb = invert_p.strips[0]
    d.box("m1", mux_n.bars["bottom"][0], inner_low, signb[2], inner_high)
    d.box("m1", signb[0], signb[1], signb[2], invert_n.strips[0][3])

    # VDD from the summer's rail below, VSS from the met4 along the bottom, with a tie beside the nmos
    vdd = invert_p.strips[1]
    strip_via(d, vdd, vdd[1] + 0.05)
    d.box("m2", vdd[0] - 0.03, -0.5, vdd[2] + 0.03, vdd[1] + 0.05 + PAD)
    vss = invert_n.strips[1]
    nmos_tie = tap_strip(d, "p", invert_n.x2 + 0.35, 3.05, invert_n.x2 + 1.15, 3.46)
    d.box("m1", vss[0], nmos_tie[1], nmos_tie[0] + 0.1, nmos_tie[3])
    vss_x = _centre(vss)
    drop(d, vss_x, vss[1] + 0.05, "m1", "m4")
    d.box("m4", vss_x - WIDE / 2, vss_y - 0.15, vss_x + WIDE / 2, vss[1] + 0.05 + PAD)
    ports["VSS"] = ("m4", d.box("m4", -1.45, vss_y - 0.15, vss_x + WIDE / 2, vss_y + 0.15))

    # mux columns: each pmos strip strapped on met2 to the nmos strip above it and on up to its track
    tracks = {0: 5.15, 1: 4.45, 2: 5.9, 3: 6.95, 4: 5.15}
    columns = []
    for index, (low, high) in enumerate(zip(mux_p.strips, mux_n.strips)):
        x = _centre(low)
        columns.append(x)
        strip_via(d, low, low[3] - PAD)
        strip_via(d, high, high[1])
        strap(d, x, low[3] - PAD, tracks[index] + PAD)

    # f2p joins its two columns on met3, where its met4 from the data slicer lands; f2n lands on met4 directly
    d.box("m3", columns[0] - 0.19, tracks[0], columns[4] + 0.19, tracks[0] + WIDE)
    for index in (0, 4):
        drop(d, columns[index], tracks[0], "m2", "m3", WIDE)
    riser_via(d, (columns[0] - WIDE / 2, 0, columns[0] + WIDE / 2, 0), tracks[0] + WIDE / 2)
    ports["f2p"] = ("m4", (columns[0] - 0.15, tracks[0], columns[0] + 0.15, tracks[0] + WIDE))
    d.via_stack(columns[2] - 0.15, tracks[2], columns[2] + 0.15, tracks[2] + WIDE, "m2", "m4")
    d.box("m3", columns[2] - 0.32, tracks[2] - 0.03, columns[2] + 0.32, tracks[2] + 0.39)
    ports["f2n"] = ("m4", (columns[2] - 0.15, tracks[2], columns[2] + 0.15, tracks[2] + WIDE))

    # gate2p to the left pair device on met4, over the itap2 riser; gate2n on met3, right of it
    gate_p = pair_p.bars["top"]
    d.via_stack(columns[1] - 0.15, tracks[1], columns[1] + 0.15, tracks[1] + WIDE, "m2", "m4")
    d.box("m3", columns[1] - 0.2, tracks[1] - 0.03, columns[1] + 0.45, tracks[1] + 0.35)
    gate_p_x = _centre(gate_p)
    drop(d, gate_p_x, gate_p[1], "m1", "m4", gate_p[3] - gate_p[1])
    d.box("m4", gate_p_x - WIDE / 2, gate_p[1], gate_p_x + WIDE / 2, tracks[1] + WIDE)
    d.box("m4", gate_p_x - WIDE / 2, tracks[1], columns[1] + WIDE / 2, tracks[1] + WIDE)
    gate_n = pair_n.bars["top"]
    drop(d, columns[3], tracks[3], "m2", "m3", WIDE)
    gate_n_x = _centre(gate_n)
    drop(d, gate_n_x, gate_n[1], "m1", "m3", gate_n[3] - gate_n[1])
    d.box("m3", gate_n_x - WIDE / 2, gate_n[1], gate_n_x + WIDE / 2, tracks[3] + WIDE)
    d.box("m3", gate_n_x - WIDE / 2, tracks[3], columns[3] + 0.19, tracks[3] + WIDE)
    return cell, ports


# dfe_half: data slicer, summer, error slicer mirrored, clock and thresholds in a channel along the bottom

GAP = 1.5           # between the summer and each slicer, room for the output jogs and the rail straps
CHANNEL = 3.0       # below the summer: clock and dlevn on met4 across the block
CLOCK_TRACK = 1.0
DLEVN_TRACK = 2.2
TOP_CHANNEL = 1.5   # above the slicers: d and db across to the second tap on met4
GAP_VSS, GAP_OUTN = 12.0, 12.65     # met4 and met3 risers in the left gap; outp rises on the summer's edge


def riser_via(drawing, riser, y):
    """one via3 centred on a 0.33 met3 riser, the riser's own width enclosing it, so its neighbours keep 0.3"""
    x = _centre(riser)
    drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box("m3", riser[0], y - 0.19, riser[2], y + 0.19)
    drawing.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def dfe_half(layout):
    top = layout.create_cell("dfe_half")
    drawing = Drawing(layout, top)
    slicer_cell, slicer_ports = slicer(layout)
    summer_cell, summer_ports = summer(layout)
    slicer_width, slicer_height = slicer_cell.dbbox().right, slicer_cell.dbbox().top
    summer_width, summer_height = summer_cell.dbbox().right, summer_cell.dbbox().top

    # slicer input pair centred on the summer output pair, so both jogs are equally long
    summer_x, summer_y = slicer_width + GAP, CHANNEL
    pair_summer = (_middle(summer_ports["outp"][1]) + _middle(summer_ports["outn"][1])) / 2
    pair_slicer = (_middle(slicer_ports["inp"][1]) + _middle(slicer_ports["inn"][1])) / 2
    slicer_y = snap(summer_y + pair_summer - pair_slicer)
    right_x = summer_x + summer_width + GAP + slicer_width
    drawing.place(slicer_cell, 0, slicer_y)
    drawing.place(summer_cell, summer_x, summer_y)
    drawing.place(slicer_cell, right_x, slicer_y, mirror=True, rotate=180)
    width = right_x
    height = max(slicer_y + slicer_height, summer_y + summer_height) + TOP_CHANNEL
    drawing.box("boundary", 0, 0, width, height)
    tap2_y = summer_y + summer_height
    tap2_cell, tap2_ports = second_tap(layout, height - tap2_y)
    drawing.place(tap2_cell, summer_x, tap2_y)

    def on_left(box, dx=0.0, dy=0.0):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    def on_right(box, dy=0.0):
        return (right_x - box[2], box[1] + dy, right_x - box[0], box[3] + dy)

    sides = {"left": lambda box: on_left(box, 0, slicer_y), "right": lambda box: on_right(box, slicer_y)}
    summer_at = lambda box: on_left(box, summer_x, summer_y)

    # summer outputs to both slicers, mirrored jogs of equal length in the gaps
    for side, edge, inner in (("left", slicer_width, summer_x), ("right", right_x - slicer_width, summer_x + summer_width)):
        middle = (edge + inner) / 2
        for net, pin in (("outp", "inp"), ("outn", "inn")):
            start = sides[side](slicer_ports[pin][1])
            end = summer_at(summer_ports[net][1])
            y_start, y_end = _middle(start), _middle(end)
            drawing.wire("m2", [(edge, y_start), (middle, y_start), (middle, y_end), (inner, y_end)], width=0.3)
            drawing.label("m2", net, middle, y_start if net == "outp" else y_end)

    # rails: straps in the gaps join each slicer's rails to the summer's
    for edge, inner in ((slicer_width, summer_x), (right_x - slicer_width, summer_x + summer_width)):
        left, right = sorted((edge, inner))
        drawing.box("m2", left, summer_y, right, slicer_y + slicer_ports["VSS"][1][3])
        drawing.box("m2", left, summer_y + summer_ports["VDD"][1][1], right, slicer_y + slicer_ports["VDD"][1][3])
    vss = summer_at(summer_ports["VSS"][1])
    vdd = summer_at(summer_ports["VDD"][1])
    drawing.label("m2", "VSS", _centre(vss), _middle(vss), vss)
    drawing.label("m2", "VDD", _centre(vdd), _middle(vdd), vdd)

    # clock from the bottom centre to both slicers along one met4 track, risers mirrored
    risers = []
    for side in ("left", "right"):
        pin = sides[side](slicer_ports["clk"][1])
        x = _centre(pin)
        drawing.box("m3", pin[0], CLOCK_TRACK - 0.25, pin[2], pin[3])
        riser_via(drawing, pin, CLOCK_TRACK)
        risers.append(x)
    drawing.box("m4", risers[0] - 0.165, CLOCK_TRACK - 0.25, risers[1] + 0.165, CLOCK_TRACK + 0.25)
    centre = width / 2
    drawing.box("m4", centre - 0.25, 0, centre + 0.25, CLOCK_TRACK + 0.25)
    drawing.label("m4", "clk", centre, 0.25, (centre - 0.25, 0, centre + 0.25, 0.5))

    # thresholds: the data slicer takes dlevn on both inputs, the error slicer dlevp against dlevn
    ends = []
    for side, nets in (("left", {"refp": "dlevn", "refn": "dlevn"}), ("right", {"refp": "dlevp", "refn": "dlevn"})):
        for pin, net in nets.items():
            box = sides[side](slicer_ports[pin][1])
            if net == "dlevp":
                drawing.box("m3", box[0], 0, box[2], box[3])
                drawing.label("m3", "dlevp", _centre(box), 0.25, (box[0], 0, box[2], 0.5))
                continue
            drawing.box("m3", box[0], DLEVN_TRACK - 0.25, box[2], box[3])
            ends.append(box)
    left_pair = [box for box in ends if box[2] < centre]
    right_pair = [box for box in ends if box[0] > centre]
    drawing.box("m3", min(b[0] for b in left_pair), DLEVN_TRACK - 0.25, max(b[2] for b in left_pair), DLEVN_TRACK + 0.25)
    for box in (left_pair[0], right_pair[0]):
        riser_via(drawing, box, DLEVN_TRACK)
    drawing.box("m4", left_pair[0][0], DLEVN_TRACK - 0.25, right_pair[0][2], DLEVN_TRACK + 0.25)
    port = left_pair[-1]
    drawing.box("m3", port[0], 0, port[2], DLEVN_TRACK)
    drawing.label("m3", "dlevn", _centre(port), 0.25, (port[0], 0, port[2], 0.5))

    # summer inputs straight down to the bottom edge
    for net in ("inp", "inn", "fbp", "fbn", "vbn", "itap"):
        box = summer_at(summer_ports[net][1])
        drawing.box("m3", box[0], 0, box[2], box[3])
        drawing.label("m3", net, _centre(box), 0.25, (box[0], 0, box[2], 0.5))

    # second tap: outputs up the left gap, VSS up it from the gap's rail strap, d and db over the top
    tap2_at = lambda box: on_left(box, summer_x, tap2_y)
    outp_y = _middle(summer_at(summer_ports["outp"][1]))
    outn_y = _middle(summer_at(summer_ports["outn"][1]))
    port = tap2_at(tap2_ports["outp"][1])
    drawing.via_stack(summer_x - 0.15, outp_y - 0.15, summer_x + 0.15, outp_y + 0.15, "m2", "m3")
    drawing.box("m3", summer_x - WIDE / 2, outp_y - 0.165, summer_x + WIDE / 2, port[3])
    port = tap2_at(tap2_ports["outn"][1])
    drawing.via_stack(GAP_OUTN - 0.15, outn_y - 0.15, GAP_OUTN + 0.15, outn_y + 0.15, "m2", "m3")
    riser = drawing.box("m3", GAP_OUTN - WIDE / 2, outn_y - 0.165, GAP_OUTN + WIDE / 2, port[3])
    riser_via(drawing, riser, _middle(port))
    port = tap2_at(tap2_ports["VSS"][1])
    drawing.via_stack(GAP_VSS - 0.18, 9.6, GAP_VSS + 0.18, 10.4, "m2", "m4")
    drawing.box("m4", GAP_VSS - 0.15, 9.6, GAP_VSS + 0.15, port[3])
    channel = height - TOP_CHANNEL
    for pin, net, y in (("q", "f2p", channel + 0.4), ("qb", "f2n", channel + 1.1)):
        strap_box = sides["left"](slicer_ports[pin][1])
        riser_via(drawing, strap_box, y)
        port = tap2_at(tap2_ports[net][1])
        drawing.box("m4", _centre(strap_box) - 0.165, y - 0.15, port[2], y + 0.15)
        drawing.box("m4", port[0], port[1], port[2], y + 0.15)
    for net in ("itap2", "sign"):
        box = tap2_at(tap2_ports[net][1])
        drawing.label("m3", net, _centre(box), height - 0.25, (box[0], height - 0.5, box[2], height))

    # decisions straight up to the top edge
    for side, names in (("left", {"q": "d", "qb": "db"}), ("right", {"q": "e", "qb": "eb"})):
        for pin, net in names.items():
            box = sides[side](slicer_ports[pin][1])
            drawing.box("m3", box[0], box[1], box[2], height)
            drawing.label("m3", net, _centre(box), height - 0.25, (box[0], height - 0.5, box[2], height))
    return top


def write_png(gds, png):
    """picture of the drawn block with the kit's layer colours"""
    import os
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), 900, 700, 0, 0, 0, db.DBox(), False)


def main(arguments):
    gds = Path(arguments[0]) if arguments else ROOT / "build" / "gds" / "dfe_half.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    dfe_half(layout)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    if len(arguments) > 2 and arguments[1] == "--png":
        write_png(gds, arguments[2])


if __name__ == "__main__":
    main(sys.argv[1:])
