# DRCCM core layout on SKY130, drawn with klayout.db (all sizes in um)
from devices import STRIP, TAP, Drawing, Island, draw_to_gds, guard_ring, tap_strip, thick_oxide


# Every mirror device is one island of two fingers (source, gate, drain, gate, source in y).
# The islands sit in three rows of 39 columns, and a gate net runs along a row in poly from one
# island to the next, so most of g2 needs no metal at all.
FINGER_W = 3.8
FINGER_L = 14.0
ISLAND_H = 2 * FINGER_L + 3 * STRIP
DUMMY_L = 1.0
COLUMNS = 39
ROWS = 3

# Tap rows between the island rows keep every finger within 15 um of a tap contact. The middle
# of an island is 14.89 um from the nearest contact, so the rows are as thin as the thick-oxide
# tip implant allows (0.7 um between its edges, which stand 0.185 um off the tap).
TAP_ROW = 0.33
TAP_SPACE = 0.37
ROW_PITCH = ISLAND_H + 2 * TAP_SPACE + TAP_ROW

# column gaps: plain, a poly break, a gate contact beside a break
GAP = 0.3
GAP_BREAK = 0.5
GAP_CONTACT = 0.8

# poly contact in a gap, measured from the diffusion edge
PC_NEAR, PC_FAR = 0.19, 0.36
POLY_END = 0.13

# centre of the array, rows top down; a N1a, b N1b, 5 N5, 3 N3, 2 N2, d dummy.
# The centroids of N1, N5 and N3 all fall on N1a, and N2 takes every other place. The dummy
# over N1a fills the 117th place, which moves N2's centroid by a hundredth of a row.
CENTRE = [
    "2bbdbb3",
    "5b3a552",
    "23bbbb2",
]
ROLE = {"a": "n1a", "b": "n1b", "5": "n5", "3": "n3", "2": "n2", "d": "dummy"}
GATE_NET = {"n2": "g2", "n5": "g2", "n1a": "nin", "n1b": "g1b", "n3": "x", "dummy": "vss"}
DRAIN_NET = {"n2": "x", "n5": "bias", "n1a": "nin", "n1b": "nin", "n3": "reg", "dummy": "vss"}

# metal2 track of each net over a column of the centre, offset from the island's left edge
SLOT = {"nin": 0.45, "g1b": 1.05, "x": 1.65, "reg": 2.25, "bias": 2.85, "vss": 3.45}
TRACK = 0.3

# metal3 buses above the array, bottom up, g2 kept a micron from the rest
BUS = 0.4
BUS_ORDER = ["g2", "x", "vss", "nin", "g1b", "reg", "bias"]

# N1b gate switches, two fingers on one island
SWITCH_W = 1.0
SWITCH_L = 2.0


def roles():
    grid = [["n2"] * COLUMNS for _ in range(ROWS)]
    first = COLUMNS // 2 - len(CENTRE[0]) // 2
    for index, line in enumerate(CENTRE):
        row = ROWS - 1 - index
        for offset, key in enumerate(line):
            grid[row][first + offset] = ROLE[key]
    return grid


def runs(nets):
    out = []
    for column, net in enumerate(nets):
        if out and out[-1][0] == net:
            out[-1][2] = column
        else:
            out.append([net, column, column])
    return out


class Array:
    def __init__(self, d):
        self.d = d
        self.bottom_dummy = 0.0
        self.grid = roles()
        self.plan_gates()
        self.plan_columns()
        self.tracks = {}

    def plan_gates(self):
        # a gate run that does not reach the array's edge gets its contact in the gap on its left
        self.gate_runs = []
        self.contact_gaps = set()
        self.break_gaps = set()
        for row in range(ROWS):
            nets = [GATE_NET[role] for role in self.grid[row]]
            row_runs = runs(nets)
            for net, first, last in row_runs:
                edge = net == "g2" and (first == 0 or last == COLUMNS - 1)
                if not edge:
                    self.contact_gaps.add(first)
                if first > 0:
                    self.break_gaps.add(first)
            self.gate_runs.append(row_runs)

    def plan_columns(self):
        # x of every island, edge dummies at -1 and COLUMNS
        self.x0 = {-1: 0.0}
        x = FINGER_W + GAP_CONTACT
        for column in range(COLUMNS):
            if column > 0:
                if column in self.contact_gaps:
                    x += GAP_CONTACT
                elif column in self.break_gaps:
                    x += GAP_BREAK
                else:
                    x += GAP
            self.x0[column] = x
            x += FINGER_W
        self.x0[COLUMNS] = x + GAP_CONTACT
        self.x1 = {column: x0 + FINGER_W for column, x0 in self.x0.items()}
        self.left = self.x0[-1] - 0.6
        self.right = self.x1[COLUMNS] + 0.6

    def row_y(self, row):
        return self.bottom_dummy + STRIP + DUMMY_L + STRIP + TAP_SPACE + TAP_ROW + TAP_SPACE + row * ROW_PITCH

    def finger_y(self, row, finger):
        bottom = self.row_y(row) + STRIP + finger * (FINGER_L + STRIP)
        return bottom, bottom + FINGER_L

    def drain_y(self, row):
        bottom = self.row_y(row) + STRIP + FINGER_L
        return bottom, bottom + STRIP

    def draw(self):
        d = self.d
        self.top_dummy = self.row_y(ROWS)
        self.top = self.top_dummy + 2 * STRIP + DUMMY_L
        columns = range(-1, COLUMNS + 1)

        # implants, one box per row
        for row in range(ROWS):
            y0 = self.row_y(row)
            self.implant(y0, y0 + ISLAND_H)
        for y0 in (self.bottom_dummy, self.top_dummy):
            self.implant(y0, y0 + 2 * STRIP + DUMMY_L)

        # islands and their strips
        for row in range(ROWS):
            y0 = self.row_y(row)
            for column in columns:
                d.box("diff", self.x0[column], y0, self.x1[column], y0 + ISLAND_H)
                for strip in range(3):
                    bottom = y0 + strip * (FINGER_L + STRIP)
                    edge = column in (-1, COLUMNS)
                    self.strip(column, bottom, mcon=not (strip == 1 and edge), few=edge)
        # Each dummy row is one island across the array, its strips on local interconnect to the
        # edge bars. An island a column gave 82 dummies whose terminals the extraction's network
        # reduction meshed with the source bands into 6,000 more vss resistors.
        for y0 in (self.bottom_dummy, self.top_dummy):
            d.box("diff", self.x0[-1], y0, self.x1[COLUMNS], y0 + 2 * STRIP + DUMMY_L)
            for bottom in (y0, y0 + STRIP + DUMMY_L):
                x = self.x0[-1] + 1.0
                while x < self.x1[COLUMNS] - 1.0:
                    d.box("licon", x - 0.085, bottom + 0.06, x + 0.085, bottom + 0.23)
                    x += 6.0
                d.box("li", self.left, bottom + 0.06, self.right, bottom + 0.23)
            d.box("poly", self.x0[-1] - PC_FAR - 0.05, y0 + STRIP, self.x1[COLUMNS] + PC_FAR + 0.05, y0 + STRIP + DUMMY_L)
            self.poly_contact(self.x0[-1], "left", y0 + STRIP + DUMMY_L / 2)
            self.poly_contact(self.x1[COLUMNS], "right", y0 + STRIP + DUMMY_L / 2)

        # tap rows and the source bands over them
        for index in range(ROWS + 1):
            bottom = self.row_y(index) - TAP_SPACE - TAP_ROW
            top = bottom + TAP_ROW
            d.box("tap", self.left, bottom, self.right, top)
            d.box("psdm", self.left, bottom - 0.125, self.right, top + 0.125)
            d.box("li", self.left, bottom + 0.04, self.right, top - 0.04)
            self.tap_contacts(bottom + TAP_ROW / 2)
            low = bottom - TAP_SPACE - STRIP
            high = bottom + TAP_ROW + TAP_SPACE + STRIP
            d.box("met1", self.left - TAP, low, self.right + TAP, high)

        # edge dummies: gates and drains on a local-interconnect bar joined to the ring
        for column, side in ((-1, "left"), (COLUMNS, "right")):
            for row in range(ROWS):
                for finger in range(2):
                    low, high = self.finger_y(row, finger)
                    if side == "left":
                        d.box("poly", self.x0[column] - PC_FAR - 0.05, low, self.x1[column] + POLY_END, high)
                        self.poly_contact(self.x0[column], "left", (low + high) / 2)
                    else:
                        d.box("poly", self.x0[column] - POLY_END, low, self.x1[column] + PC_FAR + 0.05, high)
                        self.poly_contact(self.x1[column], "right", (low + high) / 2)
                drain = self.drain_y(row)
                if side == "left":
                    d.box("li", self.left, drain[0] + 0.06, self.x1[column] - 0.04, drain[1] - 0.06)
                else:
                    d.box("li", self.x0[column] + 0.04, drain[0] + 0.06, self.right, drain[1] - 0.06)
            if side == "left":
                d.box("li", self.left, self.bottom_dummy, self.x0[column] - PC_NEAR, self.top)
            else:
                d.box("li", self.x1[column] + PC_NEAR, self.bottom_dummy, self.right, self.top)

        # gates, run by run
        self.g2_contacts = {"left": [], "right": []}
        for row in range(ROWS):
            for net, first, last in self.gate_runs[row]:
                edge_left = net == "g2" and first == 0
                edge_right = net == "g2" and last == COLUMNS - 1 and not edge_left
                for finger in range(2):
                    low, high = self.finger_y(row, finger)
                    middle = (low + high) / 2
                    x_left = self.x0[first] - POLY_END
                    x_right = self.x1[last] + POLY_END
                    if edge_right:
                        x_right = self.x1[last] + PC_FAR + 0.05
                        self.poly_contact(self.x1[last], "right", middle)
                        self.g2_contacts["right"].append(middle)
                    else:
                        x_left = self.x0[first] - PC_FAR - 0.05
                        self.poly_contact(self.x0[first], "left", middle)
                        if edge_left:
                            self.g2_contacts["left"].append(middle)
                        else:
                            self.gate_stub(net, first, middle)
                    d.box("poly", x_left, low, x_right, high)

        # drains, run by run
        self.x_runs = []
        for row in range(ROWS):
            nets = [DRAIN_NET[role] for role in self.grid[row]]
            low, high = self.drain_y(row)
            for net, first, last in runs(nets):
                x0, x1 = self.x0[first], self.x1[last]
                if net == "x" and first == 0:
                    x0 = self.x0[-1] + 0.5
                    self.x_runs.append(("left", (low + high) / 2))
                elif net == "x" and last == COLUMNS - 1:
                    x1 = self.x1[COLUMNS] - 0.5
                    self.x_runs.append(("right", (low + high) / 2))
                else:
                    self.track_via(net, first, (low + high) / 2)
                d.box("met1", x0, low, x1, high)

    def implant(self, y0, y1):
        d = self.d
        x0, x1 = self.x0[-1], self.x1[COLUMNS]
        d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        d.box("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    def tap_contacts(self, y):
        # A tap row carries no current, so it has a contact every 3 um and reaches metal through
        # the ring alone. Contacts every 0.34 um added tens of thousands of resistors to the
        # extracted vss net, and contacts up to the source bands another 2,000.
        x = self.left + 0.5
        while x < self.right - 0.5:
            self.d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            x += 3.0

    def strip(self, column, bottom, mcon=True, few=False):
        d = self.d
        x0, x1 = self.x0[column], self.x1[column]
        top = bottom + STRIP
        centre = bottom + STRIP / 2
        d.cuts("licon", x0, bottom, x1, top, 1.5 if few else 0.12, 0.06)
        d.box("li", x0 + 0.04, centre - 0.085, x1 - 0.04, centre + 0.085)
        if mcon:
            d.cuts("mcon", x0 + 0.04, centre - 0.085, x1 - 0.04, centre + 0.085, 0.06, 0)

    def poly_contact(self, edge, side, y):
        # one poly contact in a gap, on the given side of the diffusion edge
        d = self.d
        if side == "left":
            x0, x1 = edge - PC_FAR, edge - PC_NEAR
        else:
            x0, x1 = edge + PC_NEAR, edge + PC_FAR
        d.box("licon", x0, y - 0.085, x1, y + 0.085)
        d.box("npc", x0 - 0.1, y - 0.185, x1 + 0.1, y + 0.185)
        d.box("li", x0, y - 0.165, x1, y + 0.165)

    def gate_stub(self, net, column, y):
        # metal1 from the contact left of the island across its own gate to the net's track
        d = self.d
        edge = self.x0[column]
        d.box("mcon", edge - PC_FAR, y - 0.085, edge - PC_NEAR, y + 0.085)
        slot = edge + SLOT[net]
        d.box("met1", edge - PC_FAR - 0.06, y - 0.16, slot + 0.16, y + 0.16)
        self.track_via(net, column, y)

    def track_via(self, net, column, y):
        slot = self.x0[column] + SLOT[net]
        self.d.box("via1", slot - 0.075, y - 0.075, slot + 0.075, y + 0.075)
        self.tracks.setdefault((net, column), []).append(y)


def draw(name="drccm_core"):
    d = Drawing(name)
    array = Array(d)
    array.draw()
    left, right = array.left, array.right

    # edge trunks: g2 over the poly contacts of the edge gaps, x over the edge dummies
    trunks = {}
    for side in ("left", "right"):
        if side == "left":
            centre = array.x0[0] - (PC_NEAR + PC_FAR) / 2
            x_centre = array.x0[-1] + 1.9
        else:
            centre = array.x1[COLUMNS - 1] + (PC_NEAR + PC_FAR) / 2
            x_centre = array.x1[COLUMNS] - 1.9
        for y in array.g2_contacts[side]:
            d.box("mcon", centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
            d.box("met1", centre - 0.16, y - 0.16, centre + 0.16, y + 0.16)
            d.box("via1", centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
        trunks[("g2", side)] = (centre, min(array.g2_contacts[side]))
        for run_side, y in array.x_runs:
            if run_side == side:
                d.box("via1", x_centre - 0.075, y - 0.075, x_centre + 0.075, y + 0.075)
        trunks[("x", side)] = (x_centre, min(y for run_side, y in array.x_runs if run_side == side))

    # metal3 buses above the array
    bus_y = {}
    y = array.top - 1.2
    for net in BUS_ORDER:
        bus_y[net] = (y, y + BUS)
        y += BUS + (1.0 if net == "g2" else 0.4)
    channel_top = y

    bus_x = {net: [] for net in BUS_ORDER}

    def riser(x, width, net, y):
        # metal2 between y and the net's bus, with a via2 on the bus
        low, high = bus_y[net]
        d.box("met2", x - width / 2, min(y, low), x + width / 2, max(y, high))
        if width < 0.6:
            d.box("via2", x - 0.1, (low + high) / 2 - 0.1, x + 0.1, (low + high) / 2 + 0.1)
        else:
            d.via2(x - width / 2, low, x + width / 2, high)
        bus_x[net] += [x - width / 2, x + width / 2]

    for (net, side), (x, y) in trunks.items():
        riser(x, TRACK, net, y - 0.16)
    for (net, column), ys in array.tracks.items():
        riser(array.x0[column] + SLOT[net], TRACK, net, min(ys) - 0.16)

    periphery_y = channel_top + 1.0
    middle = array.x0[COLUMNS // 2] + FINGER_W / 2

    # N1b gate switches right of the centre: strips vss, g1b, nin from the bottom
    switch = Island(d, array.x1[COLUMNS // 2 + 3] + 3.0, periphery_y + 1.0, SWITCH_W, SWITCH_L, 2)
    for finger, port in ((0, "range_h"), (1, "rangeb_h")):
        low, high = switch.gate_y(finger)
        bar = switch.gate_bar(low, high)
        d.label("met1", port, (bar[0] + bar[1]) / 2, (low + high) / 2)
    switch.tie_strip(0, "collector")
    centre = switch.strip_centre(0)
    tap = (switch.x1 + 1.0, centre - 0.6, switch.x1 + 3.2, centre + 0.6)
    tap_strip(d, *tap)
    d.cuts("mcon", *tap, 0.06, 0.06)
    d.box("met1", *tap)
    d.via1(tap[2] - 0.8, tap[1], tap[2], tap[3])
    riser(tap[2] - 0.4, 0.8, "vss", tap[3])
    for strip, net, x in ((1, "g1b", switch.x1 + 0.8), (2, "nin", switch.x1 + 1.6)):
        centre = switch.strip_centre(strip)
        d.box("met1", switch.x1, centre - 0.16, x + 0.16, centre + 0.16)
        d.box("via1", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
        riser(x, TRACK, net, centre + 0.16)

    # N4 right of the switches, gate contacts outward, source collector facing the centre
    n4_nf, n4_w, n4_l = 16, 25.0, 1.0
    n4 = Island(d, switch.x1 + 8.0, periphery_y + 1.0, n4_w, n4_l, n4_nf, gate_side="right")
    for k in range(0, n4_nf + 1, 2):
        n4.tie_strip(k, "collector")
    spine = (n4.x0 + 4.0, n4.x1 - 4.0)
    for k in range(1, n4_nf + 1, 2):
        n4.strip_via1(k, *spine)
    d.box("met2", spine[0], n4.y0, spine[1], n4.y1)
    d.label("met2", "out", (spine[0] + spine[1]) / 2, (n4.y0 + n4.y1) / 2)
    n4_bar = n4.gate_bar()
    d.label("met1", "g4", (n4_bar[0] + n4_bar[1]) / 2, (n4.y0 + n4.y1) / 2)
    collector = n4.collector_x()
    d.box("met1", collector[0], n4.strip_centre(0) - 0.4, collector[1], n4.strip_centre(n4_nf) + 0.4)
    d.via1(collector[0], n4.strip_centre(0) - 0.4, collector[1], n4.strip_centre(2) + 0.4)
    riser((collector[0] + collector[1]) / 2, collector[1] - collector[0], "x", n4.strip_centre(2) + 0.4)
    tap_strip(d, collector[1] + 0.4, periphery_y - 0.1, n4_bar[1] + 1.0, periphery_y + 0.6)

    # P1 and P2 left of the centre in their own well, AABB along y
    p_nf, p_w, p_l = 8, 15.0, 2.0
    p_x1 = array.x0[COLUMNS // 2 - 3] - 6.0
    pmos = Island(d, p_x1 - p_w, periphery_y + 2.5, p_w, p_l, p_nf, gate_side="right", pmos=True)
    bias_strips, reg_strips = (1, 7), (3, 5)
    for k in range(0, p_nf + 1, 2):
        pmos.tie_strip(k, "collector")
    for k in bias_strips:
        pmos.tie_strip(k, "gate")
    p_bar = pmos.gate_bar()
    p_spine = (pmos.x0 + 4.0, pmos.x1 - 4.0)
    for k in reg_strips:
        pmos.strip_via1(k, *p_spine)
    riser((p_spine[0] + p_spine[1]) / 2, p_spine[1] - p_spine[0], "reg", pmos.strip_centre(reg_strips[-1]) + 0.4)
    d.via1(p_bar[0], pmos.y0 + STRIP, p_bar[1], pmos.y0 + STRIP + 1.0)
    riser((p_bar[0] + p_bar[1]) / 2, p_bar[1] - p_bar[0], "bias", pmos.y0 + STRIP + 1.0)
    p_collector = pmos.collector_x()
    d.box("met1", p_collector[0], pmos.y0 - 0.6, p_collector[1], pmos.y1 + 0.6)
    well = guard_ring(d, p_collector[0] - 0.6, pmos.y0 - 0.6, p_bar[1] + 0.6, pmos.y1 + 0.6,
                      ("left", "top"), n_type=True)
    d.box("met1", p_collector[0] - 0.6, pmos.y0 - 0.6, p_collector[0], pmos.y1 + 0.6 + TAP)
    d.box("nwell", well[0] - 0.33, well[1] - 0.33, well[2] + 0.33, well[3] + 0.33)
    d.label("met1", "vdd", (p_collector[0] + p_collector[1]) / 2, (pmos.y0 + pmos.y1) / 2)

    # buses, each from its leftmost to its rightmost connection
    for net in BUS_ORDER:
        low, high = bus_y[net]
        d.box("met3", min(bus_x[net]) - 0.5, low, max(bus_x[net]) + 0.5, high)

    # guard ring round everything; the source bands land on its metal1 sides
    top = max(n4.y1, well[3] + 0.33, switch.y1) + 1.0
    ring = guard_ring(d, left, array.bottom_dummy - 0.6, right, top, ("left", "right"))

    # vss bus to the ring on both sides
    low, high = bus_y["vss"]
    for x0, x1 in ((ring[0], ring[0] + TAP), (ring[2] - TAP, ring[2])):
        d.box("met2", x0, low, x1, high)
        d.via1(x0, low, x1, high)
        d.via2(x0, low, x1, high)
    d.box("met3", ring[0], low, ring[2], high)

    for net in ("g2", "x", "nin", "reg", "vss"):
        low, high = bus_y[net]
        d.label("met3", net, middle, (low + high) / 2)

    thick_oxide(d)
    return d


if __name__ == "__main__":
    draw_to_gds(draw, "drccm_core")
