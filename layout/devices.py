# device and wiring drawing shared by the layout scripts (sizes in um)
import os
import sys

import klayout.db as db


DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# cut size, spacing and the least margin inside the shape it sits on
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
}

STRIP = 0.29          # source/drain strip between gates, one licon wide
GATE_CONTACT = {False: 0.19, True: 0.235}   # poly licon to n or p diffusion
BAR = 0.5             # gate bar width in metal1, the least that holds a via1, to keep g2 light
COLLECTOR = 2.0       # source collector and strap width in metal1
TAP = 0.5             # guard ring width


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.text_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cuts(self, layer, x0, y0, x1, y1, margin_x, margin_y):
        size, space = CUTS[layer]
        x0, x1 = min(x0, x1) + margin_x, max(x0, x1) - margin_x
        y0, y1 = min(y0, y1) + margin_y, max(y0, y1) - margin_y
        columns = int((x1 - x0 + space) / (size + space) + 1e-6)
        rows = int((y1 - y0 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        left = snap(x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2)
        bottom = snap(y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x0, y0, x1, y1):
        self.cuts("via1", x0, y0, x1, y1, 0.085, 0.085)

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0, y0, x1, y1, 0.085, 0.085)


def snap(value):
    return round(value / 0.005) * 0.005


class Island:
    """One diffusion island of nf gates stacked in y, gates running along x.

    Strip k sits below gate k. Gate contacts are on the side named by gate_side,
    the far side is left for the source collector."""

    def __init__(self, drawing, x0, y0, width, length, nf, gate_side="left", pmos=False):
        self.drawing = drawing
        self.x0, self.y0 = x0, y0
        self.width, self.length, self.nf = width, length, nf
        self.gate_side = gate_side
        self.pmos = pmos
        self.height = nf * length + (nf + 1) * STRIP
        self.x1 = x0 + width
        self.y1 = y0 + self.height
        self.strip_width = min(0.8, length + STRIP - 0.6)
        self.draw()

    def strip_y(self, k):
        bottom = self.y0 + k * (self.length + STRIP)
        return bottom, bottom + STRIP

    def strip_centre(self, k):
        bottom, top = self.strip_y(k)
        return (bottom + top) / 2

    def gate_y(self, k):
        bottom = self.y0 + k * (self.length + STRIP) + STRIP
        return bottom, bottom + self.length

    def gate_edge(self):
        # x of the diffusion edge on the gate contact side and the outward sign
        return (self.x0, -1) if self.gate_side == "left" else (self.x1, 1)

    def draw(self):
        d = self.drawing
        d.box("diff", self.x0, self.y0, self.x1, self.y1)
        if self.pmos:
            d.box("psdm", self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        else:
            d.box("nsdm", self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
            d.box("hvntm", self.x0 - 0.185, self.y0 - 0.185, self.x1 + 0.185, self.y1 + 0.185)

        # strips: licon, li, mcon, metal1 over the diffusion only
        for k in range(self.nf + 1):
            bottom, top = self.strip_y(k)
            centre = (bottom + top) / 2
            d.cuts("licon", self.x0, bottom, self.x1, top, 0.12, 0.06)
            d.box("li", self.x0 + 0.04, centre - 0.085, self.x1 - 0.04, centre + 0.085)
            d.cuts("mcon", self.x0 + 0.04, centre - 0.085, self.x1 - 0.04, centre + 0.085, 0.06, 0)
            half = self.strip_width / 2
            d.box("met1", self.x0, centre - half, self.x1, centre + half)

        # gates, contacted along the gate side
        edge, sign = self.gate_edge()
        far = self.x1 + 0.3 if sign < 0 else self.x0 - 0.3
        for k in range(self.nf):
            bottom, top = self.gate_y(k)
            d.box("poly", edge + sign * (GATE_CONTACT[self.pmos] + 0.25), bottom, far, top)
            offset = GATE_CONTACT[self.pmos]
            inner = edge + sign * offset
            outer = edge + sign * (offset + 0.17)
            d.cuts("licon", inner, bottom, outer, top, 0, 0.1)
            d.box("npc", edge + sign * (offset - 0.1), bottom + 0.015, edge + sign * (offset + 0.27), top - 0.015)
            d.box("li", inner, bottom + 0.02, outer, top - 0.02)
            d.cuts("mcon", inner, bottom + 0.02, outer, top - 0.02, 0, 0.1)

    def gate_bar(self, y_low=None, y_high=None):
        edge, sign = self.gate_edge()
        y_low = self.gate_y(0)[0] if y_low is None else y_low
        y_high = self.gate_y(self.nf - 1)[1] if y_high is None else y_high
        start = GATE_CONTACT[self.pmos] - 0.03
        x_inner, x_outer = edge + sign * start, edge + sign * (start + BAR)
        self.drawing.box("met1", x_inner, y_low, x_outer, y_high)
        return min(x_inner, x_outer), max(x_inner, x_outer)

    def collector_x(self):
        if self.gate_side == "left":
            return self.x1 + 0.4, self.x1 + 0.4 + COLLECTOR
        return self.x0 - 0.4 - COLLECTOR, self.x0 - 0.4

    def tie_strip(self, k, side):
        # extend strip k in metal1 to the gate bar ("gate") or the collector ("collector")
        centre, half = self.strip_centre(k), self.strip_width / 2
        edge, sign = self.gate_edge()
        if side == "gate":
            end = edge + sign * (GATE_CONTACT[self.pmos] - 0.03 + BAR)
        else:
            collector = self.collector_x()
            end = collector[1] if self.gate_side == "left" else collector[0]
        self.drawing.box("met1", edge if side == "gate" else (self.x1 if self.gate_side == "left" else self.x0),
                         centre - half, end, centre + half)

    def strip_via1(self, k, x0=None, x1=None):
        centre, half = self.strip_centre(k), self.strip_width / 2
        x0 = self.x0 if x0 is None else x0
        x1 = self.x1 if x1 is None else x1
        self.drawing.via1(x0, centre - half, x1, centre + half)


def tap_strip(d, x0, y0, x1, y1):
    d.box("tap", x0, y0, x1, y1)
    d.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0, y0, x1, y1, 0.12, 0.12)
    d.box("li", x0, y0, x1, y1)


def guard_ring(d, x0, y0, x1, y1, metal_sides, n_type=False):
    """Tap ring with its inner edge on the given box; metal1 only on the listed sides."""
    sides = {
        "bottom": (x0 - TAP, y0 - TAP, x1 + TAP, y0),
        "top": (x0 - TAP, y1, x1 + TAP, y1 + TAP),
        "left": (x0 - TAP, y0, x0, y1),
        "right": (x1, y0, x1 + TAP, y1),
    }
    implant = "nsdm" if n_type else "psdm"
    for name, (a, b, c, e) in sides.items():
        d.box("tap", a, b, c, e)
        d.box(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        d.cuts("licon", a, b, c, e, 0.12, 0.12)
        d.box("li", a, b, c, e)
        if name in metal_sides:
            d.cuts("mcon", a, b, c, e, 0.06, 0.06)
            d.box("met1", a, b, c, e)
    return x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP


def thick_oxide(d):
    # one marker over everything
    box = d.cell.dbbox()
    d.box("hvi", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)


def draw_to_gds(draw, name):
    path = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds"
    write_gds(draw(), path)


def write_gds(d, path):
    # the outline starts at the origin, as the LEF abstract does
    box = d.cell.bbox()
    d.cell.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)
    outline = d.cell.dbbox()
    print(f"{path}: {outline.width():.2f} x {outline.height():.2f} um")


# upper metals, poly resistors and the MIM capacitor
LAYERS.update({
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "poly_rs": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
})
LABELS.update({"met4": (71, 5)})
CUTS.update({"via3": (0.20, 0.20)})

RES_HEAD = 2.2        # poly beyond the resistor body, room for one 2.0 um licon slot
MIM_MARGIN = 0.3      # capm enclosure of its via3 array


class SplitIsland(Island):
    """An Island whose gates are contacted on either side, one side for each finger."""

    def __init__(self, drawing, x0, y0, width, length, sides, pmos=False):
        self.sides = sides
        super().__init__(drawing, x0, y0, width, length, len(sides), "left", pmos)

    def draw(self):
        d = self.drawing
        self.strip_width = STRIP
        d.box("diff", self.x0, self.y0, self.x1, self.y1)
        implant = "psdm" if self.pmos else "nsdm"
        d.box(implant, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if not self.pmos:
            d.box("hvntm", self.x0 - 0.185, self.y0 - 0.185, self.x1 + 0.185, self.y1 + 0.185)
        for k in range(self.nf + 1):
            bottom, top = self.strip_y(k)
            centre = (bottom + top) / 2
            d.cuts("licon", self.x0, bottom, self.x1, top, 0.12, 0.06)
            d.box("li", self.x0 + 0.04, centre - 0.085, self.x1 - 0.04, centre + 0.085)
            d.cuts("mcon", self.x0 + 0.04, centre - 0.085, self.x1 - 0.04, centre + 0.085, 0.06, 0)
            # metal1 kept off the gates, to keep the gate nets light
            d.box("met1", self.x0, bottom, self.x1, top)
        offset = GATE_CONTACT[self.pmos]
        # Each gate is contacted through a short neck at its middle, not along its whole length,
        # to keep the poly over the well small.
        neck = min(self.length, 0.6) / 2
        for k, side in enumerate(self.sides):
            bottom, top = self.gate_y(k)
            middle = (bottom + top) / 2
            edge, sign = (self.x0, -1) if side == "left" else (self.x1, 1)
            d.box("poly", self.x0 - 0.2, bottom, self.x1 + 0.2, top)
            d.box("poly", edge + sign * (offset + 0.25), middle - neck, edge, middle + neck)
            inner, outer = edge + sign * offset, edge + sign * (offset + 0.17)
            d.cuts("licon", inner, middle - neck, outer, middle + neck, 0, 0.1)
            d.box("npc", edge + sign * (offset - 0.1), middle - neck + 0.015, edge + sign * (offset + 0.27),
                  middle + neck - 0.015)
            d.box("li", inner, middle - neck + 0.02, outer, middle + neck - 0.02)
            d.cuts("mcon", inner, middle - neck + 0.02, outer, middle + neck - 0.02, 0, 0.1)

    def side_bar(self, side):
        # metal1 bar over the contacts of every gate on one side
        fingers = [k for k, s in enumerate(self.sides) if s == side]
        low, high = self.gate_y(fingers[0])[0], self.gate_y(fingers[-1])[1]
        start = GATE_CONTACT[self.pmos] - 0.03
        if side == "left":
            x0, x1 = self.x0 - start - BAR, self.x0 - start
        else:
            x0, x1 = self.x1 + start, self.x1 + start + BAR
        self.drawing.box("met1", x0, low, x1, high)
        return x0, x1, low, high


def via3(d, x0, y0, x1, y1):
    d.cuts("via3", x0, y0, x1, y1, 0.09, 0.09)


def poly_resistor(d, x0, y0, length, width, vertical=False):
    """Straight poly resistor with its body from (x0, y0), along x or along y; returns its two metal1 head pads.

    The implant and resistor markers are left to resistor_marks, which covers a whole group."""
    def place(a0, c0, a1, c1):
        # along and across the resistor to x and y
        return (c0, a0, c1, a1) if vertical else (a0, c0, a1, c1)

    along, across = (y0, x0) if vertical else (x0, y0)
    d.box("poly", *place(along - RES_HEAD, across, along + length + RES_HEAD, across + width))
    d.box("poly_rs", *place(along, across, along + length, across + width))
    pads = []
    for start in (along - RES_HEAD + 0.1, along + length + 0.1):
        middle = across + width / 2
        d.box("licon", *place(start, middle - 0.095, start + 2.0, middle + 0.095))
        pad = place(start - 0.08, min(across, middle - 0.175), start + 2.08, max(across + width, middle + 0.175))
        d.box("li", *pad)
        d.cuts("mcon", *pad, *((0.0, 0.06) if vertical else (0.06, 0.0)))
        d.box("met1", *pad)
        pads.append(pad)
    return pads


def resistor_marks(d, x0, y0, x1, y1, extra_high=False):
    # one implant, NPC and resistor marker over a group of poly resistors (the poly's extent)
    d.box("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    d.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    d.box("urpm" if extra_high else "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def mim(d, x0, y0, width, length):
    """cap_mim_m3_1 of capm width x length at (x0, y0): metal3 bottom plate, metal4 top plate."""
    d.box("met3", x0 - 0.5, y0 - 0.5, x0 + width + 0.5, y0 + length + 0.5)
    d.box("capm", x0, y0, x0 + width, y0 + length)
    # Metal4 and via3 only in a frame along the plate's edges. Magic extracts metal4 over the
    # plate as coupling to the bottom plate, which the capm between them shields in fact.
    m = MIM_MARGIN
    for box in ((x0 + m, y0 + m, x0 + width - m, y0 + m + 1.0),
                (x0 + m, y0 + length - m - 1.0, x0 + width - m, y0 + length - m),
                (x0 + m, y0 + m + 1.4, x0 + m + 1.0, y0 + length - m - 1.4),
                (x0 + width - m - 1.0, y0 + m + 1.4, x0 + width - m, y0 + length - m - 1.4)):
        via3(d, *box)
    for box in ((x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + m + 1.2),
                (x0 + 0.1, y0 + length - m - 1.2, x0 + width - 0.1, y0 + length - 0.1),
                (x0 + 0.1, y0 + 0.1, x0 + m + 1.2, y0 + length - 0.1),
                (x0 + width - m - 1.2, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)):
        d.box("met4", *box)
