# voltage-sense block layout on SKY130, drawn with klayout.db (all sizes in um)
from devices import Drawing, draw_to_gds, poly_resistor, resistor_marks, thick_oxide
from rows import (ROW_GAP, WIRE, Row, channel, nmos_group, pmos_group, pmos_line, ring_and_trunks,
                  tracks_to_trunks, trunk_nets)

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
    # mid takes the innermost trunk, to keep its wiring short
    trunk_x, extent = tracks_to_trunks(d, rows, trunk_nets(rows, ["mid"] + PORTS), X0)

    ring_and_trunks(d, trunk_x, extent, PORTS)

    thick_oxide(d)
    return d


if __name__ == "__main__":
    draw_to_gds(draw, "voltage_sense")
