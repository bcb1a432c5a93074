# precharge block layout on SKY130, drawn with klayout.db (all sizes in um)
from devices import (BAR, STRIP, TAP, Drawing, Island, SplitIsland, draw_to_gds, mim, poly_resistor,
                     resistor_marks, tap_strip, thick_oxide, via3)
from rows import (ROW_GAP, WIRE, Row, channel, mos, nmos_group, ntap_strip, pmos_group, pmos_line,
                  ring_and_trunks, spine_x, start_of, strip_half, tracks_to_trunks, trunk_nets, via1_strip)


X0 = 2.0
ROWS_X = X0 + 4.0
RDET_X = X0 + 1.0

PORTS = ["nin", "g2", "x", "g4", "out", "cout", "follow", "pre_h", "preb_h", "en_h", "en_hb", "vdd", "vss"]

# input pair: columns of xplus (A) and xminus (B) finger pairs, common centroid along x
PAIR_COLUMNS = [("A", 4), ("B", 4), ("B", 5), ("A", 4), ("A", 5), ("B", 4), ("B", 4), ("A", 4)]
PAIR_W, PAIR_L = 10.0, 10.0

# load mirror columns, two pairs each, and the cascode halves in a row, both common centroid
LOAD_COLUMNS = ["AB", "BA", "BA", "AB"]
CASCODE_HALVES = "ABBA"

# (name, finger width, length, fingers, gate, odd strips, even strips)
ROW_TAIL = [
    ("xtail_a", 10, 4, 4, "biasp", "tail", "vdd"),
    ("xtail_b", 10, 4, 4, "biasp", "tail", "vdd"),
    ("xpcas_diode", 4, 4, 1, "pcas", "pcas", "tail"),
    ("xpcas_a", 10, 2, 4, "pcas", "top", "plus_drain"),
    ("xpcas_b", 10, 2, 4, "pcas", "cout", "minus_drain"),
]
ROW_PMOS = [
    ("xboost_ref", 10, 1, 2, "cout", "vss", "boost_tail"),
    ("xboost_x", 1, 8, 1, "x", "g4", "boost_tail"),
    ("xboost_tail", 10, 4, 1, "biasp", "boost_tail", "vdd"),
    ("xref_pa", 10, 4, 1, "biasp", "biasp", "vdd"),
    ("xref_pb", 10, 4, 1, "biasp", "ref_gate", "vdd"),
    ("xcas_src_a", 10, 4, 1, "biasp", "vcas", "vdd"),
    ("xcas_src_b", 10, 4, 1, "biasp", "vcas", "vdd"),
    ("xoff_a", 1, 0.5, 1, "pre_h", "off_mid", "vdd"),
    ("xoff_b", 1, 0.5, 1, "en_h", "biasp", "off_mid"),
    ("xstart_en", 1, 0.5, 1, "en_hb", "start_source", "vdd"),
    ("xstart_pre", 1, 0.5, 1, "preb_h", "start_source", "vdd"),
    ("xstart_inject", 1, 4, 1, "start_gate", "ref_gate", "start_source"),
    ("xstart_pull", 1, 4, 1, "biasp", "start_gate", "vdd"),
    ("xsense_src", 1, 4, 1, "biasp", "sensed", "vdd"),
    ("xsinv_p", 1, 0.5, 1, "sensed", "sensedb", "vdd"),
    ("xdet_up", 1, 20, 1, "sensedb", "det", "vdd"),
    ("xphinv_src", 1, 4, 1, "biasp", "pholdb", "vdd"),
    ("xphinv_off", 1, 0.5, 1, "en_h", "pholdb", "vdd"),
    ("xphbuf_p", 2, 0.5, 1, "pholdb", "phold", "vdd"),
    ("xjoin_pa", 0.42, 8, 1, "pre_h", "join_mid", "vdd"),
    ("xjoin_pc", 0.42, 8, 1, "phold", "join_mid2", "join_mid"),
    ("xjoin_pb", 0.42, 8, 1, "en_hb", "join", "join_mid2"),
]
# The lift's PMOS sit in a well of their own after the rest of the PMOS row, the NOR first, so that
# the track beside the join's is the NOR's own short node. Beside xjoin_pb, lift_gate's track ran
# along the join's and took 9.3 fF from it, which slowed the join's rise at the end of a pad hold.
ROW_LIFT_PMOS = [
    ("xlift_nor_pa", 2, 0.5, 1, "preb_h", "lift_pmid", "vdd"),
    ("xlift_nor_pb", 2, 0.5, 1, "en_hb", "lift_pmid2", "lift_pmid"),
    ("xlift_nor_pc", 2, 0.5, 1, "lift_done", "lift", "lift_pmid2"),
    ("xlift_set", 1, 0.5, 1, "pre_h", "lift_time", "vdd"),
    ("xlift_trip", 1, 1, 1, "lift_time", "lift_done", "vdd"),
    ("xlift_rep_src", 1, 4, 1, "biasp", "lift_gate", "vdd"),
    ("xlift_bias_p", 1, 4, 1, "biasp", "lift_bias", "vdd"),
]
ROW_BIAS = [
    ("xref_na", 10, 1, 4, "ref_gate", "ref_gate", "vss"),
    ("xref_nb1", 10, 1, 4, "ref_gate", "biasp", "ref_source"),
    ("xref_nb2", 10, 1, 4, "ref_gate", "biasp", "ref_source"),
    ("xref_nb3", 10, 1, 4, "ref_gate", "biasp", "ref_source"),
    ("xref_nb4", 10, 1, 4, "ref_gate", "biasp", "ref_source"),
    ("xcas_diode", 12, 10, 1, "vcas", "vcas", "vss"),
    ("xpcas_sink", 12, 10, 1, "vcas", "pcas", "vss"),
    ("xclamp_a", 10, 1, 1, "det", "det", "clamp_a"),
    ("xclamp_b", 10, 1, 1, "clamp_a", "clamp_a", "clamp_b"),
    ("xclamp_c", 10, 1, 1, "clamp_b", "clamp_b", "vss"),
]
# The join gate rises at the handover by the whole supply. Its riser beside the nin spine gave
# 2.2 fF to the line and a 0.2 mV kick (0.7% at 200 nA), so it rises 2 um further out.
JOIN_JOG = 2.0
ROW_LINE = [
    ("xjoin", 1, 0.5, 1, "join", "nin", "g2"),
    ("xhold", 1, 2, 1, "en_hb", "g2", "vss"),
    ("xout_pre", 2, 0.5, 1, "pre_h", "out_mid", "g2"),
    ("xout_hold", 2, 0.5, 1, "phold", "out_mid", "g2"),
    ("xout_en", 2, 0.5, 1, "en_h", "out_mid", "cout"),
    ("xcout_park", 1, 0.5, 1, "en_hb", "cout", "nin"),
    ("xlift_join", 1, 0.5, 1, "lift", "nin", "cout"),
    ("xlift_on", 4, 0.5, 1, "lift", "lift_source", "cout"),
]
ROW_NMOS = [
    ("xjoin_na", 1, 0.5, 1, "pre_h", "join", "vss"),
    ("xjoin_nb", 1, 0.5, 1, "en_hb", "join", "vss"),
    ("xjoin_nc", 1, 0.5, 1, "phold", "join", "vss"),
    ("xoff_c", 1, 0.5, 1, "en_hb", "ref_gate", "off_low"),
    ("xoff_d", 1, 0.5, 1, "preb_h", "off_low", "vss"),
    ("xstart_sink", 1, 4, 1, "ref_gate", "start_gate", "vss"),
    ("xstart_reset_a", 1, 0.5, 1, "en_hb", "start_gate", "start_mid"),
    ("xstart_reset_b", 1, 0.5, 1, "preb_h", "start_mid", "vss"),
    ("xclear_a", 1, 0.5, 1, "preb_h", "top", "clear_mid"),
    ("xclear_b", 1, 0.5, 1, "en_hb", "clear_mid", "vss"),
    ("xsense_n", 1, 1, 1, "out", "sensed", "vss"),
    ("xsense_off", 1, 0.5, 1, "en_hb", "sensed", "vss"),
    ("xsinv_n", 1, 0.5, 1, "sensed", "sensedb", "vss"),
    ("xdet_reset", 1, 0.5, 1, "en_hb", "det", "vss"),
    ("xphinv_n", 1, 0.5, 1, "det", "pholdb", "vss"),
    ("xphbuf_n", 1, 0.5, 1, "pholdb", "phold", "vss"),
    ("xg4_off", 1, 0.5, 1, "en_hb", "g4", "vss"),
    ("xtail_off", 1, 0.5, 1, "en_hb", "tail", "vss"),
    # The lift's NMOS follow in the order that puts lift, held low as pre falls, beside the tail's
    # track, and the timer's nodes, which swing then, furthest from it. With lift_bias beside the
    # tail, pre_h's fall reached the tail through it and moved the line at the handover.
    ("xlift_nor_nb", 1, 0.5, 1, "en_hb", "lift", "vss"),
    ("xlift_nor_na", 1, 0.5, 1, "preb_h", "lift", "vss"),
    ("xlift_f", 10, 1, 1, "lift_gate", "vdd", "lift_source"),
    ("xlift_rep_f", 10, 1, 1, "lift_gate", "lift_gate", "lift_rep"),
    ("xlift_bias_n", 1, 4, 1, "lift_bias", "lift_bias", "vss"),
    ("xlift_nor_nc", 1, 0.5, 1, "lift_done", "lift", "vss"),
    ("xlift_load", 1, 4, 1, "lift_bias", "lift_done", "vss"),
    ("xlift_clear", 1, 0.5, 1, "preb_h", "lift_done", "vss"),
    ("xlift_sink", 1, 4, 1, "lift_bias", "lift_time", "vss"),
]

# the lift's copy of one N1 instance, beside the load mirror, where the rows have room for its height
ROW_REPLICA = [
    ("xlift_rep_n", 3.8, 14, 2, "lift_rep", "lift_rep", "vss"),
]

# poly resistors: the reference's res_high_po between two dummies, and rdet in one straight piece
RREF_W, RREF_L = 0.69, 54.865
RDET_W, RDET_L = 0.35, 230.0
RES_PITCH = 1.6
DUMMY_GAP = 1.0


def pair_column(row, x, role, pairs, group):
    """One column of input pair fingers, all of xplus (A) or all of xminus (B), between two dummies tied to vdd."""
    d = row.d
    gate, drain = ("nin", "plus_drain") if role == "A" else ("follow", "minus_drain")
    x0 = x + start_of(True) + BAR
    dummy_height = PAIR_L + 2 * STRIP
    bottom = Island(d, x0, row.y0, PAIR_W, PAIR_L, 1, "left", True)
    island = SplitIsland(d, x0, row.y0 + dummy_height + DUMMY_GAP, PAIR_W, PAIR_L, ["left"] * (2 * pairs), pmos=True)
    top = Island(d, x0, island.y1 + DUMMY_GAP, PAIR_W, PAIR_L, 1, "left", True)
    for dummy, direction in ((bottom, "down"), (top, "up")):
        dummy.tie_strip(0, "gate")
        dummy.tie_strip(1, "gate")
        bar = dummy.gate_bar()
        group["dummies"].append((bar[0], bar[1], dummy.gate_y(0)[0] if direction == "down" else dummy.gate_y(0)[1], direction))

    bar = island.side_bar("left")
    d.via1(bar[0], bar[3] - 0.5, bar[1], bar[3])
    row.pin(gate, bar[0], bar[1], bar[3] - 0.5)

    # Tail and drain leave on metal2 collectors to the right. A spine over the diffusion would
    # cross every gate and add about 30 fF to nin.
    half = strip_half(island)
    tail = (island.x1 + 0.3, island.x1 + 0.3 + WIRE)
    collector = (tail[1] + 0.3, tail[1] + 0.3 + WIRE)
    for k in range(island.nf + 1):
        centre = island.strip_centre(k)
        end = tail if k % 2 == 0 else collector
        d.box("met1", island.x1, centre - half, end[1], centre + half)
        via1_strip(d, island, k, *end)
    row.pin("tail", tail[0], tail[1], island.strip_centre(0) - half)
    row.pin(drain, collector[0], collector[1], island.strip_centre(1) - half)
    row.extend(top.y1)
    return collector[1]


def load_column(row, x, pattern):
    """Two pairs of load fingers, gates on top, sources on vss, drains to load_a and load_b."""
    d = row.d
    x0 = x + start_of(False) + BAR
    island = Island(d, x0, row.y0, PAIR_W, 20.0, 4, "left", False)
    bar = island.gate_bar()
    top = island.gate_y(3)[1]
    d.via1(bar[0], top - 0.5, bar[1], top)
    row.pin("top", bar[0], bar[1], top - 0.5)

    half = strip_half(island)
    collector = (island.x1 + 0.3, island.x1 + 0.3 + WIRE)
    for k in (0, 2, 4):
        centre = island.strip_centre(k)
        d.box("met1", island.x1, centre - half, collector[1], centre + half)
    high = island.strip_centre(4) + half
    d.box("met1", collector[0], island.y0, collector[1], high)
    d.via1(collector[0], high - 0.5, collector[1], high)
    row.pin("vss", collector[0], collector[1], high - 0.5)

    spines = {"A": spine_x(island, island.x0 + 2.5), "B": spine_x(island, island.x1 - 2.5)}
    for pair, role in enumerate(pattern):
        k = 2 * pair + 1
        via1_strip(d, island, k, *spines[role])
        row.pin("load_a" if role == "A" else "load_b", *spines[role], island.strip_centre(k) - half)
    row.extend(island.y1)
    return collector[1], island


def pair_block(row, x, group):
    # well taps between the columns keep every finger within 15 um of one
    height = 2 * (PAIR_L + 2 * STRIP + DUMMY_GAP) + max(2 * pairs * (PAIR_L + STRIP) + STRIP for _, pairs in PAIR_COLUMNS)
    for index, (role, pairs) in enumerate(PAIR_COLUMNS):
        x = pair_column(row, x, role, pairs, group)
        if index < len(PAIR_COLUMNS) - 1:
            ntap_strip(row.d, x + 0.6, row.y0 - 0.6, x + 0.6 + TAP, row.y0 + height + 0.6)
            x += 1.7
    return x


def loads(row, x):
    d = row.d
    for pattern in LOAD_COLUMNS:
        tap_strip(d, x, row.y0, x + TAP, row.y0 + 81.0)
        right, _ = load_column(row, x + TAP + 0.9, pattern)
        x = right + 0.6
    tap_strip(d, x, row.y0, x + TAP, row.y0 + 81.0)
    return x + TAP


def cascodes(row, x):
    d = row.d
    for role in CASCODE_HALVES:
        tap_strip(d, x, row.y0, x + TAP, row.y0 + 17.0)
        source, drain = ("load_a", "top") if role == "A" else ("load_b", "cout")
        right, _ = mos(row, x + TAP + 0.9, 10, 4, 4, "vcas", source, drain, False)
        x = right + 0.6
    tap_strip(d, x, row.y0, x + TAP, row.y0 + 17.0)
    return x + TAP


def resistors(row, x):
    """xrref between its two dummies, under one marker."""
    d = row.d
    body = x + 2.4
    strips = []
    for i in range(3):
        y = row.y0 + i * RES_PITCH
        strips.append(poly_resistor(d, body, y, RREF_L, RREF_W))
    resistor_marks(d, body - 2.2, row.y0, body + RREF_L + 2.2, row.y0 + 2 * RES_PITCH + RREF_W)
    for i, net in enumerate(("vss", "ref_source", "vss")):
        pad = strips[i][0]
        x0 = pad[0] + 0.8 * i
        d.via1(x0, pad[1], x0 + WIRE, pad[3])
        row.pin(net, x0, x0 + WIRE, pad[1])
    right = [pads[1] for pads in strips]
    d.box("met1", right[0][0], right[0][1], right[0][0] + WIRE, right[2][3])
    d.via1(right[2][0], right[2][1], right[2][0] + WIRE, right[2][3])
    row.pin("vss", right[2][0], right[2][0] + WIRE, right[2][1])

    row.extend(row.y0 + 2 * RES_PITCH + RREF_W)
    return body + RREF_L + 2.2


def draw(name="precharge"):
    d = Drawing(name)
    rows = []

    # resistors at the bottom, then the small NMOS, bias NMOS and PMOS under the three capacitors,
    # the line switches, tail and cascodes, and the input pair with the load mirror on top
    # rdet runs up the left side of the rows in one piece. Four segments joined on metal left
    # nodes between them that the extracted netlist failed to solve at ss_cold.
    row = Row(d, 0.0)
    resistors(row, ROWS_X)
    low = row.y0 + 2.4
    rdet = poly_resistor(d, RDET_X, low, RDET_L, RDET_W, vertical=True)
    resistor_marks(d, RDET_X - 0.3, low - 2.2, RDET_X + RDET_W + 0.3, low + RDET_L + 2.2, extra_high=True)
    pad = rdet[0]
    d.via1(pad[0], pad[1], pad[2], pad[3])
    row.pin("vss", pad[0], pad[2], pad[1])
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP)
    nmos_group(row, ROWS_X, ROW_NMOS, {"xjoin": JOIN_JOG})
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP)
    nmos_group(row, ROWS_X, ROW_BIAS, {"xjoin": JOIN_JOG})
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP + 1.5)
    right = pmos_group(row, ROWS_X, pmos_line(ROW_PMOS))
    pmos_group(row, right + 3.0, pmos_line(ROW_LIFT_PMOS))
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP + 1.5)
    # the line switches sit next to the pair, to keep nin and g2 short
    right = nmos_group(row, ROWS_X, ROW_LINE, {"xjoin": JOIN_JOG})
    right = pmos_group(row, right + 3.0, pmos_line(ROW_TAIL))
    cascodes(row, right + 3.0)
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP + 1.5)
    right = pmos_group(row, ROWS_X, pair_block, ("left", "top", "bottom"))
    right = loads(row, right + 3.0)
    nmos_group(row, right + 3.0, ROW_REPLICA)
    pad = rdet[1]
    d.via1(pad[0], pad[1], pad[2], pad[3])
    row.pin("det", pad[0], pad[2], pad[1])
    rows.append(row)
    channel(d, row)

    # trunks: ports first, then every net that reaches more than one channel
    # The lift's trunks go outside the rest, with lift (held low as pre falls) innermost and the
    # timer's swinging nodes outermost. In alphabetical order they sat beside the join's.
    trunked = trunk_nets(rows, list(PORTS))
    lift = ["lift", "lift_source", "lift_gate", "lift_rep", "lift_bias", "lift_done", "lift_time"]
    trunked = [net for net in trunked if net not in lift] + [net for net in lift if net in trunked]
    trunk_x, extent = tracks_to_trunks(d, rows, trunked, X0)

    # capacitors over the small devices, away from the pair's gates: bottom plates to the vss trunk
    # in metal3, top plates to their trunks in metal4
    # The top plate of xdet_cap leaves upwards and runs left above xcomp.
    y0 = rows[1].y0
    for net, x0, y, size, strip in (("cout", ROWS_X + 1.0, y0, 80.0, y0 + 77.0), ("det", ROWS_X + 84.0, y0, 45.0, y0 + 83.0),
                                    ("lift_time", ROWS_X + 133.0, y0, 12.0, y0 + 90.0)):
        mim(d, x0, y, size, size)
        vss_x, top_x = trunk_x["vss"], trunk_x[net]
        d.box("met3", vss_x - 0.5, y + 2.0, x0, y + 3.0)
        d.via2(vss_x - WIRE / 2, y + 2.0, vss_x + WIRE / 2, y + 3.0)
        extent["vss"].append(y + 2.5)
        strip = (strip, strip + 1.0)
        d.box("met4", top_x - 0.5, strip[0], x0 + 1.0, strip[1])
        d.box("met4", x0 + 0.1, y + size - 1.0, x0 + 1.0, strip[1])
        d.box("met3", top_x - 0.5, strip[0], top_x + 0.5, strip[1])
        via3(d, top_x - 0.5, strip[0], top_x + 0.5, strip[1])
        d.via2(top_x - WIRE / 2, strip[0], top_x + WIRE / 2, strip[1])
        extent[net].append(sum(strip) / 2)

    ring_and_trunks(d, trunk_x, extent, PORTS)

    thick_oxide(d)
    return d


if __name__ == "__main__":
    draw_to_gds(draw, "precharge")
