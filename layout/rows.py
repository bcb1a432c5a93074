# rows of devices rising to metal1 tracks, shared by the block scripts (sizes in um)
from devices import BAR, GATE_CONTACT, STRIP, TAP, Island, guard_ring, tap_strip


# Every device terminal rises in metal2 to a metal1 track in the channel above its row. Nets that
# reach more than one channel, and every port, run on a metal2 trunk left of the rows.
WIRE = 0.5
TRACK = 0.4
TRACK_PITCH = 0.9
TRUNK_PITCH = 1.0
ROW_GAP = 3.0
DEVICE_GAP = 1.2


class Row:
    def __init__(self, d, y0):
        self.d = d
        self.y0 = y0
        self.top = y0
        self.pins = []

    def pin(self, net, x0, x1, y):
        self.pins.append((net, x0, x1, y))

    def extend(self, top):
        self.top = max(self.top, top)


def start_of(pmos):
    return GATE_CONTACT[pmos] - 0.03


def widen_strips(d, island):
    # metal1 over short strips, to enclose their mcon
    for k in range(island.nf + 1):
        centre = island.strip_centre(k)
        d.box("met1", island.x0, centre - 0.145, island.x1, centre + 0.145)


def strip_half(island):
    return max(island.strip_width, 0.29) / 2


def via1_strip(d, island, k, x0, x1):
    centre, half = island.strip_centre(k), strip_half(island)
    d.cuts("via1", x0, centre - half, x1, centre + half, 0.085, 0.055)


def spine_x(island, centre):
    half = min(WIRE, island.width - 0.1) / 2
    return centre - half, centre + half


def mos(row, x, width, length, nf, gate, odd, even, pmos, jog=0.0):
    """Plain device from x: gate bar on the left, odd strips on a metal2 spine, even strips on a collector.

    jog moves the gate's riser that far left of its bar, on metal1."""
    d = row.d
    x0 = x + jog + start_of(pmos) + BAR
    island = Island(d, x0, row.y0, width, length, nf, "left", pmos)
    widen_strips(d, island)

    bar = island.gate_bar()
    top = island.gate_y(nf - 1)[1]
    riser = (bar[0] - jog, bar[1] - jog)
    d.box("met1", riser[0], top - 0.5, bar[1], top)
    d.via1(riser[0], top - 0.5, riser[1], top)
    row.pin(gate, riser[0], riser[1], top - 0.5)

    half = strip_half(island)
    collector = (island.x1 + 0.3, island.x1 + 0.3 + WIRE)
    evens = list(range(0, nf + 1, 2))
    for k in evens:
        centre = island.strip_centre(k)
        d.box("met1", island.x1, centre - half, collector[1], centre + half)
    low = island.strip_y(0)[0]
    high = max(island.strip_centre(evens[-1]) + half, low + 0.5)
    d.box("met1", collector[0], low, collector[1], high)
    d.via1(collector[0], high - 0.5, collector[1], high)
    row.pin(even, collector[0], collector[1], high - 0.5)

    spine = spine_x(island, (island.x0 + island.x1) / 2)
    odds = list(range(1, nf + 1, 2))
    for k in odds:
        via1_strip(d, island, k, *spine)
    row.pin(odd, spine[0], spine[1], island.strip_centre(odds[0]) - half)
    row.extend(island.y1)
    return collector[1], island


def pmos_group(row, x, place, sides=("left",)):
    """PMOS devices in one n-well with an n-tap ring, the ring rising to vdd at its top left."""
    d = row.d
    group = {"dummies": []}
    inner_x0 = x + 1.5
    right = place(row, inner_x0 + 0.6, group)
    ring_box = (inner_x0, row.y0 - 0.6, right + 0.6, row.top + 0.6)
    outer = guard_ring(d, *ring_box, sides, n_type=True)
    d.box("nwell", outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)
    for x0, x1, y, direction in group["dummies"]:
        end = ring_box[3] + TAP / 2 if direction == "up" else ring_box[1] - TAP / 2
        d.box("met1", x0, min(y, end), x1, max(y, end))
    d.via1(inner_x0 - TAP, ring_box[3] - 0.5, inner_x0, ring_box[3])
    row.pin("vdd", inner_x0 - TAP, inner_x0, ring_box[3] - 0.5)
    row.extend(outer[3] + 0.33)
    return outer[2] + 0.33


def nmos_group(row, x, devices, jogs=None):
    """NMOS devices in a line, a substrate tap strip before each; jogs moves named gate risers left."""
    d = row.d
    for name, width, length, nf, gate, odd, even in devices:
        height = nf * length + (nf + 1) * STRIP
        tap_strip(d, x, row.y0, x + TAP, row.y0 + max(height, 2.0))
        jog = (jogs or {}).get(name, 0.0)
        right, _ = mos(row, x + TAP + 0.9, width, length, nf, gate, odd, even, False, jog)
        x = right + 0.6
    tap_strip(d, x, row.y0, x + TAP, row.y0 + 2.0)
    return x + TAP


def pmos_line(devices):
    def place(row, x, group):
        for name, width, length, nf, gate, odd, even in devices:
            right, _ = mos(row, x, width, length, nf, gate, odd, even, True)
            x = right + DEVICE_GAP
        return x - DEVICE_GAP
    return place


def ntap_strip(d, x0, y0, x1, y1):
    d.box("tap", x0, y0, x1, y1)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0, y0, x1, y1, 0.12, 0.12)
    d.box("li", x0, y0, x1, y1)


def channel(d, row):
    """Metal1 tracks above the row, one for each net its pins reach."""
    nets = []
    for net, *_ in sorted(row.pins, key=lambda pin: pin[1]):
        if net not in nets:
            nets.append(net)
    for a, (net_a, a0, a1, _) in enumerate(row.pins):
        for net_b, b0, b1, _ in row.pins[a + 1:]:
            if net_a != net_b and a0 < b1 + 0.14 and b0 < a1 + 0.14:
                raise ValueError(f"risers of {net_a} and {net_b} meet at x {a0:.2f}")
    base = row.top + 1.2
    row.tracks = {}
    for i, net in enumerate(nets):
        y = base + i * TRACK_PITCH
        pins = [pin for pin in row.pins if pin[0] == net]
        for _, x0, x1, y0 in pins:
            d.box("met2", x0, y0, x1, y + TRACK / 2)
            d.via1(x0, y - TRACK / 2, x1, y + TRACK / 2)
        row.tracks[net] = [y, min(pin[1] for pin in pins), max(pin[2] for pin in pins)]
    return base + len(nets) * TRACK_PITCH


def trunk_nets(rows, first):
    # the given nets first, then every net that reaches more than one channel
    reach = {}
    for index, row in enumerate(rows):
        for net in row.tracks:
            reach.setdefault(net, []).append(index)
    return first + sorted(net for net in reach if len(reach[net]) > 1 and net not in first)


def tracks_to_trunks(d, rows, trunked, x0):
    # metal1 tracks, each via1 onto its trunk left of x0
    trunk_x = {net: x0 - 1.0 - i * TRUNK_PITCH for i, net in enumerate(trunked)}
    extent = {net: [] for net in trunked}
    for row in rows:
        for net, (y, track_x0, track_x1) in row.tracks.items():
            if net in trunk_x:
                track_x0 = trunk_x[net] - WIRE / 2
                d.via1(track_x0, y - TRACK / 2, track_x0 + WIRE, y + TRACK / 2)
                extent[net].append(y)
            d.box("met1", track_x0, y - TRACK / 2, track_x1, y + TRACK / 2)
    return trunk_x, extent


def ring_and_trunks(d, trunk_x, extent, ports):
    # guard ring round the block, tied to the vss trunk on its bottom side
    box = d.cell.dbbox()
    low_x = min(trunk_x.values()) - 2.0
    ring = guard_ring(d, low_x, box.bottom - 2.0, box.right + 2.0, box.top + 2.0, ("bottom",))
    extent["vss"].append(ring[1] + TAP / 2)
    d.via1(trunk_x["vss"] - WIRE / 2, ring[1], trunk_x["vss"] + WIRE / 2, ring[1] + TAP)

    for net, x in trunk_x.items():
        ys = extent[net]
        if not ys:
            raise ValueError(f"trunk {net} reaches no track")
        low, high = min(ys) - 0.5, max(ys) + 0.5
        d.box("met2", x - WIRE / 2, low, x + WIRE / 2, high)
        if net in ports:
            d.label("met2", net, x, (low + high) / 2)
