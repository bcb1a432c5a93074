# voltage-sense block layout on SKY130, drawn with klayout.db (all sizes in um)
import sys

from devices import Drawing, guard_ring, poly_resistor, resistor_marks, write_gds
from rows import ROW_GAP, TRACK, TRUNK_PITCH, WIRE, Row, channel, nmos_group, pmos_group, pmos_line

X0 = 2.0
ROWS_X = X0 + 4.0

PORTS = ["inner", "vsen", "en_hb", "vsense_h", "vsense_hb", "switch_on", "vdd", "vss"]

# the series resistor between two dummies tied to vss
SERIES_W, SERIES_L = 0.69, 50.04
RES_PITCH = 1.6

# (name, finger width, length, fingers, gate, odd strips, even strips)
# The gate's devices come first in each row, next to the trunks and so to inner.
ROW_NMOS = [
    ("xgate_n", 2, 1, 1, "gate_n", "mid", "vsen"),
    ("xgp_n", 1, 0.5, 1, "gate_n", "gate_p", "vss"),
    ("xgn_n1", 1, 0.5, 1, "vsense_hb", "gate_n", "vss"),
    ("xgn_n2", 1, 0.5, 1, "switch_on", "gate_n", "vss"),
    ("xon_n1", 2, 0.5, 1, "en_hb", "switch_on", "vss"),
    ("xon_n2", 2, 0.5, 1, "vsense_h", "switch_on", "vss"),
    ("xon_n3", 2, 0.5, 1, "gate_n", "switch_on", "vss"),
]
ROW_PMOS = [
    ("xgate_p", 4, 1, 1, "gate_p", "mid", "vsen"),
    ("xgp_p", 2, 0.5, 1, "gate_n", "gate_p", "vdd"),
    ("xgn_p1", 2, 0.5, 1, "vsense_hb", "gn_a", "vdd"),
    ("xgn_p2", 2, 0.5, 1, "switch_on", "gate_n", "gn_a"),
    ("xon_p1", 6, 0.5, 1, "en_hb", "on_a", "vdd"),
    ("xon_p2", 6, 0.5, 1, "vsense_h", "on_b", "on_a"),
    ("xon_p3", 6, 0.5, 1, "gate_n", "switch_on", "on_b"),
]


def resistors(row, x):
    """xseries between two dummies, every head rising in metal2 to the channel."""
    d = row.d
    body = x + 2.4
    heads = []
    for i in range(3):
        y = row.y0 + i * RES_PITCH
        heads.append(poly_resistor(d, body, y, SERIES_L, SERIES_W))
    resistor_marks(d, body - 2.2, row.y0, body + SERIES_L + 2.2, row.y0 + 2 * RES_PITCH + SERIES_W)

    # Risers step 0.8 um to the right from strip to strip, so each one clears the heads above it.
    # mid leaves at the left, next to the gate, because its wiring charge is dumped into vsen
    # as the gate closes.
    for i, nets in enumerate((("vss", "vss"), ("mid", "inner"), ("vss", "vss"))):
        for pad, net in zip(heads[i], nets):
            x0 = pad[0] + 0.8 * i
            d.via1(x0, pad[1], x0 + WIRE, pad[3])
            row.pin(net, x0, x0 + WIRE, pad[1])
    row.extend(row.y0 + 2 * RES_PITCH + SERIES_W)


def draw(name="voltage_sense"):
    d = Drawing(name)
    rows = []

    row = Row(d, 0.0)
    resistors(row, ROWS_X)
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP)
    nmos_group(row, ROWS_X, ROW_NMOS)
    rows.append(row)
    top = channel(d, row)

    row = Row(d, top + ROW_GAP + 1.5)
    pmos_group(row, ROWS_X, pmos_line(ROW_PMOS))
    rows.append(row)
    channel(d, row)

    # trunks: ports first, then every net that reaches more than one channel
    reach = {}
    for index, row in enumerate(rows):
        for net in row.tracks:
            reach.setdefault(net, []).append(index)
    # mid takes the innermost trunk, to keep its wiring short
    trunked = ["mid"] + PORTS + sorted(net for net in reach if len(reach[net]) > 1 and net not in PORTS + ["mid"])
    trunk_x = {net: X0 - 1.0 - i * TRUNK_PITCH for i, net in enumerate(trunked)}
    extent = {net: [] for net in trunked}
    for row in rows:
        for net, (y, x0, x1) in row.tracks.items():
            if net in trunk_x:
                x0 = trunk_x[net] - WIRE / 2
                d.via1(x0, y - TRACK / 2, x0 + WIRE, y + TRACK / 2)
                extent[net].append(y)
            d.box("met1", x0, y - TRACK / 2, x1, y + TRACK / 2)

    # guard ring round the block, tied to the vss trunk on its bottom side
    box = d.cell.dbbox()
    low_x = min(trunk_x.values()) - 2.0
    ring = guard_ring(d, low_x, box.bottom - 2.0, box.right + 2.0, box.top + 2.0, ("bottom",))
    extent["vss"].append(ring[1] + 0.25)
    d.via1(trunk_x["vss"] - WIRE / 2, ring[1], trunk_x["vss"] + WIRE / 2, ring[1] + 0.5)

    for net, x in trunk_x.items():
        ys = extent[net]
        if not ys:
            raise ValueError(f"trunk {net} reaches no track")
        low, high = min(ys) - 0.5, max(ys) + 0.5
        d.box("met2", x - WIRE / 2, low, x + WIRE / 2, high)
        if net in PORTS:
            d.label("met2", net, x, (low + high) / 2)

    # one thick-oxide marker over everything
    extent_box = d.cell.dbbox()
    d.box("hvi", extent_box.left - 0.5, extent_box.bottom - 0.5, extent_box.right + 0.5, extent_box.top + 0.5)
    return d


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/voltage_sense.gds"
    write_gds(draw(), output)


if __name__ == "__main__":
    main()
