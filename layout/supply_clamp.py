# supply clamp layout on SKY130, drawn with klayout.db (all sizes in um)
from devices import (TAP, Drawing, Island, draw_to_gds, guard_ring, mim, poly_resistor, resistor_marks,
                     thick_oxide, via3)
from rows import Row, channel, nmos_group, pmos_group, pmos_line, widen_strips

# The strike's 1.33 A peak runs in two 20 um metal2 rails and in 2.6 um metal2 straps across the
# clamp's fingers, each strap taking a tenth of an island's share.
RAIL = 20.0
STRAP = 2.6
STRAP_PITCH = 5.2
TRUNK = 1.0
TRUNK_PITCH = 2.0
WIRE = 0.5
TRACK = 0.4
X0 = 1.0

# three islands of 16 fingers, 50 um wide, drain strips odd and source strips even
CLAMP_ISLANDS = 3
CLAMP_W, CLAMP_L, CLAMP_NF = 50.0, 0.5, 16
RING_LEFT, RING_RIGHT, RING_END = 1.56, 1.0, 1.0
ISLAND_GAP = 1.0

# (name, finger width, length, fingers, gate, odd strips, even strips)
ROW_NMOS = [
    ("xinv1_n", 4, 0.5, 1, "rc", "d1", "vss"),
    ("xinv2_n", 10, 0.5, 1, "d1", "d2", "vss"),
    ("xinv3_n", 20, 0.5, 2, "d2", "gate", "vss"),
]
ROW_PMOS = [
    ("xinv1_p", 4, 0.5, 1, "rc", "d1", "vdd"),
    ("xinv2_p", 20, 0.5, 1, "d1", "d2", "vdd"),
    ("xinv3_p", 20, 0.5, 10, "d2", "gate", "vdd"),
]

TRIGGER_W, TRIGGER_L = 0.69, 172.0
MIM_SIZE = 32.0


def stack(d, x0, y0, x1, y1, top="met3"):
    """Via stack from metal1 up to metal3 (or metal4) over one box."""
    d.box("met2", x0, y0, x1, y1)
    d.via1(x0, y0, x1, y1)
    d.box("met3", x0, y0, x1, y1)
    d.via2(x0, y0, x1, y1)
    if top == "met4":
        via3(d, x0, y0, x1, y1)
        d.box("met4", x0, y0, x1, y1)


def clamp_island(d, left, y0, vss_top, vdd_bottom):
    """One 800 um clamp device in a tap ring; returns the ring's right edge and the gate bar."""
    x0 = left + TAP + RING_LEFT
    island = Island(d, x0, y0, CLAMP_W, CLAMP_L, CLAMP_NF, "left", False)
    widen_strips(d, island)
    bar = island.gate_bar()
    ring = guard_ring(d, x0 - RING_LEFT, y0 - RING_END, island.x1 + RING_RIGHT, island.y1 + RING_END, ("bottom",))

    # Drain and source straps alternate along the fingers, the drains rising into the vdd rail
    # and the sources falling into the vss rail, so no strip carries current further than 5 um.
    straps = int((CLAMP_W - 2 * 0.3 + STRAP_PITCH - STRAP) / STRAP_PITCH + 1e-6)
    start = x0 + (CLAMP_W - (straps - 1) * STRAP_PITCH - STRAP) / 2
    for j in range(straps):
        sx0, sx1 = start + j * STRAP_PITCH, start + j * STRAP_PITCH + STRAP
        drain = j % 2 == 0
        for k in range(1 if drain else 0, CLAMP_NF + 1, 2):
            centre = island.strip_centre(k)
            d.cuts("via1", sx0, centre - 0.145, sx1, centre + 0.145, 0.085, 0.055)
        if drain:
            d.box("met2", sx0, island.y0, sx1, vdd_bottom + 1.0)
        else:
            d.box("met2", sx0, vss_top - 1.0, sx1, island.y1)
            d.via1(sx0, ring[1], sx1, ring[1] + TAP)
    return ring[2], bar, island


def draw(name="supply_clamp"):
    d = Drawing(name)
    trunk_x = {net: X0 + TRUNK / 2 + i * TRUNK_PITCH for i, net in enumerate(("vss", "vdd", "gate"))}
    left = X0 + 3 * TRUNK_PITCH + 1.0

    # clamp islands between the vss rail (below) and the vdd rail (above)
    vss_top = RAIL
    y0 = vss_top + TAP + RING_END
    island_height = CLAMP_NF * CLAMP_L + (CLAMP_NF + 1) * 0.29
    vdd_bottom = y0 + island_height + RING_END + TAP
    vdd_top = vdd_bottom + RAIL
    x = left
    bars = []
    for _ in range(CLAMP_ISLANDS):
        right, bar, island = clamp_island(d, x, y0, vss_top, vdd_bottom)
        bars.append(bar)
        x = right + ISLAND_GAP
    clamp_right = x - ISLAND_GAP

    # gate line in metal3 across the islands' gate bars
    gate_y = (island.y0 + island.y1) / 2
    for bar in bars:
        low, high = island.gate_y(0)[0], island.gate_y(CLAMP_NF - 1)[1]
        d.box("met2", bar[0], low, bar[1], high)
        d.via1(bar[0], low, bar[1], high)
        d.via2(bar[0], gate_y - 1.0, bar[1], gate_y + 1.0)
    d.box("met3", trunk_x["gate"] - TRUNK / 2, gate_y - 1.0, bars[-1][1], gate_y + 1.0)

    # inverters above the vdd rail, their tracks above them
    row = Row(d, vdd_top + 4.5)
    right = nmos_group(row, left, ROW_NMOS)
    right = pmos_group(row, right + 3.0, pmos_line(ROW_PMOS))
    top = channel(d, row)

    # trigger capacitor right of the inverters, its bottom plate falling in metal3 to the vss rail
    riser = max(clamp_right + 10.0, trunk_x["gate"] + 4.5 + TRIGGER_L)
    mim_x = riser - 3.0 - MIM_SIZE
    if mim_x < right + 3.0:
        raise ValueError("trigger capacitor meets the inverters")
    mim_y = row.y0
    mim(d, mim_x, mim_y, MIM_SIZE, MIM_SIZE)
    d.box("met3", mim_x - 0.5, 2.0, mim_x + MIM_SIZE + 0.5, mim_y)
    d.via2(mim_x - 0.5, 2.0, mim_x + MIM_SIZE + 0.5, vss_top - 2.0)

    # trigger resistor on top, vdd at its left end and rc at its right
    res_y = max(top, mim_y + MIM_SIZE + 0.5) + 3.0
    body = riser - TRIGGER_L - 0.1
    pads = poly_resistor(d, body, res_y, TRIGGER_L, TRIGGER_W)
    resistor_marks(d, body - 2.2, res_y - 0.3, body + TRIGGER_L + 2.2, res_y + TRIGGER_W + 0.3, extra_high=True)
    if body - 2.2 < trunk_x["gate"] + 2.0:
        raise ValueError("trigger resistor meets the trunks")

    # rc: resistor pad, capacitor top plate and the first inverter's gates on one metal2 riser
    pad = pads[1]
    rc_y, _, _ = row.tracks["rc"]
    d.box("met2", riser, rc_y - TRACK / 2, riser + WIRE, pad[3])
    d.via1(riser, pad[1], riser + WIRE, pad[3])
    d.via1(riser, rc_y - TRACK / 2, riser + WIRE, rc_y + TRACK / 2)
    row.tracks["rc"][2] = riser + WIRE
    plate_y = mim_y + MIM_SIZE - 1.2
    d.box("met4", mim_x + MIM_SIZE - 1.0, plate_y, riser + 0.75, plate_y + 1.0)
    d.box("met3", riser - 0.25, plate_y, riser + 0.75, plate_y + 1.0)
    via3(d, riser - 0.25, plate_y, riser + 0.75, plate_y + 1.0)
    d.via2(riser, plate_y, riser + WIRE, plate_y + 1.0)

    # tracks to their trunks
    extent = {net: [] for net in trunk_x}
    for net, (y, x0, x1) in row.tracks.items():
        if net in trunk_x:
            x0 = trunk_x[net] - TRUNK / 2
            stack(d, x0, y - TRACK / 2, x0 + TRUNK, y + TRACK / 2)
            extent[net].append(y)
        d.box("met1", x0, y - TRACK / 2, x1, y + TRACK / 2)

    # resistor's vdd end
    pad = pads[0]
    x0 = trunk_x["vdd"] - TRUNK / 2
    d.box("met1", x0, pad[1], pad[2], pad[3])
    stack(d, x0, pad[1], x0 + TRUNK, pad[3])
    extent["vdd"].append((pad[1] + pad[3]) / 2)

    # trunks onto the rails and the gate line
    extent["vss"] += [3.0, vss_top - 1.0]
    extent["vdd"] += [vdd_bottom + 3.0, vdd_top - 1.0]
    extent["gate"].append(gate_y)
    for net, x in trunk_x.items():
        low, high = min(extent[net]) - 1.0, max(extent[net]) + 0.5
        d.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)
    d.via2(trunk_x["vss"] - TRUNK / 2, 2.0, trunk_x["vss"] + TRUNK / 2, vss_top - 2.0)
    d.via2(trunk_x["vdd"] - TRUNK / 2, vdd_bottom + 2.0, trunk_x["vdd"] + TRUNK / 2, vdd_top - 2.0)

    # guard ring round the block, its bottom side under the vss rail
    box = d.cell.dbbox()
    ring = guard_ring(d, box.left - 2.0, -TAP - 0.5, max(box.right, riser + WIRE) + 2.0, box.top + 2.0, ("bottom",))
    rail_left, rail_right = ring[0], ring[2]
    d.box("met2", rail_left, ring[1], rail_right, vss_top)
    d.via1(rail_left, ring[1], rail_right, ring[1] + TAP)
    d.box("met2", rail_left, vdd_bottom, rail_right, vdd_top)
    d.label("met2", "vss", (rail_left + rail_right) / 2, vss_top / 2)
    d.label("met2", "vdd", (rail_left + rail_right) / 2, vdd_bottom + RAIL / 2)

    thick_oxide(d)
    return d


if __name__ == "__main__":
    draw_to_gds(draw, "supply_clamp")
