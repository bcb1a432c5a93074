# DRCCM core layout on SKY130, drawn with klayout.db (all sizes in um)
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

# mirror array: every column is one unit of ten two-finger instances
FINGER_W = 3.8
FINGER_L = 14.0
PAIRS = 10
UNIT_NF = 2 * PAIRS
PITCH = FINGER_W + 5.0
COLUMNS = ["dummy", "n5"] + ["n2"] * 5 + ["n1"] + ["n2"] * 5 + ["n3", "dummy"]

# role of each pair in a column, bottom up. Ten pairs have no middle one, so N1a
# is pair 4, half a pair pitch below the array's centre, with N5 and N3 round it.
PAIR_ROLES = {
    "n2": ["n2"] * PAIRS,
    "n1": ["n1b"] * 4 + ["n1a"] + ["n1b"] * 5,
    "n5": ["dummy"] * 3 + ["n5"] * 3 + ["dummy"] * 4,
    "n3": ["dummy"] * 3 + ["n3"] * 3 + ["dummy"] * 4,
    "dummy": ["dummy"] * PAIRS,
}
GATE_NET = {"n2": "g2", "n5": "g2", "n1b": "g1b", "n1a": "nin", "n3": "x", "dummy": "vss"}

# N1b gate switches, two fingers on one island
SWITCH_W = 1.0
SWITCH_L = 2.0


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


def gate_runs(roles):
    # neighbouring pairs on one gate net share a stretch of gate bar
    runs = []
    for pair, role in enumerate(roles):
        net = GATE_NET[role]
        if runs and runs[-1][0] == net:
            runs[-1][2] = pair
        else:
            runs.append([net, pair, pair])
    return runs


def draw(name="drccm_core"):
    d = Drawing(name)
    height = UNIT_NF * FINGER_L + (UNIT_NF + 1) * STRIP
    bus_y = (height / 2 - 3.0, height / 2 + 3.0)
    x_y = (height + 1.0, height + 3.0)
    g2_y = (height + 4.0, height + 6.0)
    bias_y = (-15.6, -14.6)
    reg_y = (-17.0, -16.0)
    units = []
    by_role = {}

    # mirror array
    for index, role in enumerate(COLUMNS):
        unit = Island(d, index * PITCH, 0.0, FINGER_W, FINGER_L, UNIT_NF)
        unit.roles = PAIR_ROLES[role]
        unit.spine = (unit.x0 + 0.3, unit.x1 - 0.3)
        units.append(unit)
        by_role.setdefault(role, []).append(unit)

        for k in range(0, UNIT_NF + 1, 2):
            unit.tie_strip(k, "collector")
        unit.drains = []
        for pair, kind in enumerate(unit.roles):
            strip = 2 * pair + 1
            if kind == "dummy":
                unit.tie_strip(strip, "collector")
                unit.tie_strip(strip, "gate")
                continue
            unit.strip_via1(strip, *unit.spine)
            unit.drains.append(strip)
            if kind == "n1a":
                unit.tie_strip(strip, "gate")

        unit.bars = {}
        for net, first, last in gate_runs(unit.roles):
            low, high = unit.gate_y(2 * first)[0], unit.gate_y(2 * last + 1)[1]
            if role == "n2":
                high = g2_y[1]
            bar = unit.gate_bar(low, high)
            unit.bars.setdefault(net, []).append((bar[0], low, bar[1], high))

        # substrate taps between the columns keep every finger within 15 um of a tap
        tap_strip(d, unit.x1 + 1.5, -0.5, unit.x1 + 1.5 + TAP, height + 0.5)

        # source collector, metal1 under metal2, strapped to the bus at mid-height
        collector = unit.collector_x()
        bottom = unit.strip_centre(0) - unit.strip_width / 2
        top = unit.strip_centre(UNIT_NF) + unit.strip_width / 2
        d.box("met1", collector[0], bottom, collector[1], top)
        d.box("met2", collector[0], bottom, collector[1], top)
        for k in range(0, UNIT_NF + 1, 2):
            centre = unit.strip_centre(k)
            d.via1(collector[0], centre - 0.4, collector[1], centre + 0.4)
        d.via2(collector[0], bus_y[0], collector[1], bus_y[1])

    n1, n5, n3 = by_role["n1"][0], by_role["n5"][0], by_role["n3"][0]
    array_right = units[-1].collector_x()[1]

    # N2 drains up to x, gates up to g2
    for unit in by_role["n2"]:
        d.box("met2", unit.spine[0], unit.strip_centre(unit.drains[0]) - 0.4, unit.spine[1], x_y[1])
        d.via2(unit.spine[0], x_y[0], unit.spine[1], x_y[1])
        bar = unit.bars["g2"][0]
        d.via1(bar[0], g2_y[0], bar[2], g2_y[1])

    # N5 gate riser to g2
    bar = n5.bars["g2"][0]
    middle = (bar[1] + bar[3]) / 2
    d.via1(bar[0], middle - 1.0, bar[2], middle + 1.0)
    d.box("met2", bar[0], middle - 1.0, bar[2], g2_y[1])
    g2_left, g2_right = bar[0] - 0.5, by_role["n2"][-1].bars["g2"][0][2] + 0.5
    d.box("met2", g2_left, g2_y[0], g2_right, g2_y[1])
    d.label("met2", "g2", (n1.x0 + n1.x1) / 2, (g2_y[0] + g2_y[1]) / 2)

    # N3 gate riser to x
    bar = n3.bars["x"][0]
    middle = (bar[1] + bar[3]) / 2
    d.via1(bar[0], middle - 1.0, bar[2], middle + 1.0)
    d.box("met2", bar[0], middle - 1.0, bar[2], x_y[1])
    d.via2(bar[0], x_y[0], bar[2], x_y[1])
    n3_riser_right = bar[2]

    # N1b gate switches under N1: strips vss, g1b, nin from the bottom
    switch_height = 2 * SWITCH_L + 3 * STRIP
    switch = Island(d, n1.x0 + 1.6, -3.0 - switch_height, SWITCH_W, SWITCH_L, 2)
    for finger, port in ((0, "range_h"), (1, "rangeb_h")):
        low, high = switch.gate_y(finger)
        bar = switch.gate_bar(low, high)
        d.label("met1", port, (bar[0] + bar[1]) / 2, (low + high) / 2)

    # xg1b_off's source on a local tap and on N1's collector
    switch.tie_strip(0, "collector")
    centre = switch.strip_centre(0)
    tap = (switch.x1 + 1.0, centre - 0.6, switch.x1 + 2.2, centre + 0.6)
    tap_strip(d, *tap)
    d.cuts("mcon", *tap, 0.06, 0.06)
    d.box("met1", *tap)
    collector = n1.collector_x()
    d.box("met1", tap[0], tap[1], collector[0] + 1.0, tap[3])
    d.box("met1", collector[0], tap[1], collector[0] + 1.0, n1.strip_centre(0))

    switch.strip_via1(1)
    switch.strip_via1(2)

    # nin: N1 drains down to the switch
    d.box("met2", n1.spine[0], switch.strip_centre(2) - 0.4, n1.spine[1], n1.strip_centre(n1.drains[-1]) + 0.4)
    d.label("met2", "nin", (n1.spine[0] + n1.spine[1]) / 2, -1.5)

    # g1b: both stretches of N1b gate bar down to the switch
    bars = n1.bars["g1b"]
    for bar in bars:
        middle = (bar[1] + bar[3]) / 2
        d.via1(bar[0], middle - 1.0, bar[2], middle + 1.0)
    top = max((bar[1] + bar[3]) / 2 for bar in bars) + 1.0
    low = switch.strip_centre(1) - 0.4
    d.box("met2", bars[0][0], low, bars[0][2], top)
    d.box("met2", bars[0][0], low, switch.x1, low + 0.8)

    # N4 above the tracks, gate contacts outward, source collector facing the array
    n4_nf, n4_w, n4_l = 16, 25.0, 1.0
    n4_x1 = array_right - (GATE_CONTACT[False] - 0.03 + BAR)
    n4 = Island(d, n4_x1 - n4_w, g2_y[1] + 2.0, n4_w, n4_l, n4_nf, gate_side="right")
    for k in range(0, n4_nf + 1, 2):
        n4.tie_strip(k, "collector")
    spine = (n4.x0 + 4.0, n4.x1 - 4.0)
    for k in range(1, n4_nf + 1, 2):
        n4.strip_via1(k, *spine)
    d.box("met2", spine[0], n4.y0, spine[1], n4.y1)
    d.label("met2", "out", (spine[0] + spine[1]) / 2, (n4.y0 + n4.y1) / 2)
    bar = n4.gate_bar()
    d.label("met1", "g4", (bar[0] + bar[1]) / 2, (n4.y0 + n4.y1) / 2)
    n4_collector = n4.collector_x()
    d.box("met1", n4_collector[0], x_y[0], n4_collector[1], n4.strip_centre(n4_nf) + 0.4)
    d.box("met2", n4_collector[0], x_y[0], n4_collector[1], x_y[1])
    d.via1(n4_collector[0], x_y[0], n4_collector[1], x_y[1])
    d.via2(n4_collector[0], x_y[0], n4_collector[1], x_y[1])
    tap_strip(d, n4_collector[0], n4.y0 - 0.4 - TAP, bar[1] + 1.0, n4.y0 - 0.4)

    # x track over the array, from the first N2 to N3's gate
    x_left = by_role["n2"][0].spine[0]
    x_right = max(n3_riser_right, n4_collector[1])
    d.box("met3", x_left, x_y[0], x_right, x_y[1])
    d.label("met3", "x", (n1.x0 + n1.x1) / 2, (x_y[0] + x_y[1]) / 2)

    # guard ring round the array and N4; metal1 on its sides only
    ring = guard_ring(d, units[0].x0 - 6.0, reg_y[0] - 1.5, array_right + 1.0, n4.y1 + 0.4, ("left", "right"))
    for x0, x1 in ((ring[0], ring[0] + TAP), (ring[2] - TAP, ring[2])):
        d.box("met1", x0 - 0.5, bus_y[0], x1 + 0.5, bus_y[1])
        d.box("met2", x0 - 0.5, bus_y[0], x1 + 0.5, bus_y[1])
        d.via1(x0 - 0.5, bus_y[0], x1 + 0.5, bus_y[1])
        d.via2(x0 - 0.5, bus_y[0], x1 + 0.5, bus_y[1])

    # vss bus across the array at mid-height
    d.box("met3", ring[0] - 0.5, bus_y[0], ring[2] + 0.5, bus_y[1])
    collector = n1.collector_x()
    d.label("met3", "vss", (collector[0] + collector[1]) / 2, (bus_y[0] + bus_y[1]) / 2)

    # P1 and P2 in their own well left of the ring, AABB along y
    p_nf, p_w, p_l = 8, 15.0, 2.0
    p_x0 = ring[0] - 6.0 - 1.0 - BAR - p_w
    pmos = Island(d, p_x0, reg_y[0] - 1.0, p_w, p_l, p_nf, gate_side="right", pmos=True)
    bias_strips, reg_strips = (1, 7), (3, 5)
    for k in range(0, p_nf + 1, 2):
        pmos.tie_strip(k, "collector")
    for k in bias_strips:
        pmos.tie_strip(k, "gate")
    p_bar = pmos.gate_bar()
    p_spine = (pmos.x0 + 4.0, pmos.x1 - 4.0)
    for k in reg_strips:
        pmos.strip_via1(k, *p_spine)
    d.box("met2", p_spine[0], reg_y[0], p_spine[1], pmos.strip_centre(reg_strips[-1]) + 0.4)
    p_collector = pmos.collector_x()
    d.box("met1", p_collector[0], pmos.y0 - 0.6, p_collector[1], pmos.y1 + 0.6)
    well = guard_ring(d, p_collector[0] - 0.6, pmos.y0 - 0.6, p_bar[1] + 0.6, pmos.y1 + 0.6,
                      ("left", "top", "bottom"), n_type=True)
    d.box("met1", p_collector[0] - 0.6, pmos.y0 - 0.6 - TAP, p_collector[0], pmos.y1 + 0.6 + TAP)
    d.box("nwell", well[0] - 0.33, well[1] - 0.33, well[2] + 0.33, well[3] + 0.33)
    d.label("met1", "vdd", (p_collector[0] + p_collector[1]) / 2, (pmos.y0 + pmos.y1) / 2)

    # bias: N5 drains down to the P gate bar
    d.box("met2", n5.spine[0], bias_y[0], n5.spine[1], n5.strip_centre(n5.drains[-1]) + 0.4)
    d.box("met2", p_bar[0], bias_y[0], n5.spine[1], bias_y[1])
    d.via1(p_bar[0], bias_y[0], p_bar[1], bias_y[1])

    # reg: N3 drains down and under the array to the P2 drains
    d.box("met2", n3.spine[0], reg_y[0], n3.spine[1], n3.strip_centre(n3.drains[-1]) + 0.4)
    d.box("met3", p_spine[0], reg_y[0], n3.spine[1], reg_y[1])
    d.via2(n3.spine[0], reg_y[0], n3.spine[1], reg_y[1])
    d.via2(p_spine[0], reg_y[0], p_spine[1], reg_y[1])
    d.label("met3", "reg", (p_spine[1] + ring[0]) / 2, (reg_y[0] + reg_y[1]) / 2)

    # one thick-oxide marker over everything
    extent = d.cell.dbbox()
    d.box("hvi", extent.left - 0.5, extent.bottom - 0.5, extent.right + 0.5, extent.top + 0.5)
    return d


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/drccm_core.gds"
    d = draw()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    d.layout.write(output)
    box = d.cell.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
