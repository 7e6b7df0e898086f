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
