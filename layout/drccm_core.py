# DRCCM core layout on SKY130, drawn with klayout.db (all sizes in um)
import sys

from devices import BAR, GATE_CONTACT, STRIP, TAP, Drawing, Island, guard_ring, tap_strip, write_gds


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
    write_gds(draw(), output)


if __name__ == "__main__":
    main()
