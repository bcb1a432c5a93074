# pad ESD path: primary diode fingers round a pad bar, the series resistor and the secondary pair at inner
from devices import TAP, Drawing, draw_to_gds, guard_ring, poly_resistor, resistor_marks, tap_strip
from rows import ntap_strip

FINGER = 0.8
PRIMARY_L = 12.5
SECONDARY_L = 8.2
FINGERS = 4
GAP = 0.6             # diode diffusion to its tap
SERIES_W, SERIES_L = 5.73, 2.4
SLOT_PITCH = 0.6      # licon slots across the resistor's heads
BAR = 1.4             # vdd and vss bars in metal1
CLEAR = 1.0           # diffusion, well and resistor marks apart


def diode(d, x0, y0, length, p_type):
    """One diode finger, FINGER wide, with its diode marker and a metal1 strip over it."""
    x1, y1 = x0 + FINGER, y0 + length
    d.box("diff", x0, y0, x1, y1)
    d.box("psdm" if p_type else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.box("diode", x0, y0, x1, y1)
    d.cuts("licon", x0, y0, x1, y1, 0.12, 0.12)
    d.box("li", x0, y0, x1, y1)
    d.cuts("mcon", x0, y0, x1, y1, 0.06, 0.06)
    d.box("met1", x0, y0, x1, y1)
    return x0, x1


def tap(d, x0, y0, y1, n_type):
    # a tap column with metal1 over it, n taps in the well for vdd, p taps for vss
    (ntap_strip if n_type else tap_strip)(d, x0, y0, x0 + TAP, y1)
    d.cuts("mcon", x0, y0, x0 + TAP, y1, 0.06, 0.06)
    d.box("met1", x0, y0, x0 + TAP, y1)


def column(d, x, y0, length, fingers, p_type, strap_y, rail_y):
    """Taps and diode fingers in turn from x, the fingers strapped to strap_y and the taps to rail_y."""
    for k in range(fingers + 1):
        tap(d, x, y0, y0 + length, p_type)
        d.box("met1", x, min(rail_y, y0), x + TAP, max(rail_y, y0 + length))
        if k == fingers:
            return x + TAP
        finger = diode(d, x + TAP + GAP, y0, length, p_type)
        d.box("met1", finger[0], min(strap_y, y0), finger[1], max(strap_y, y0 + length))
        x = finger[1] + GAP


def series_resistor(d, body, y):
    """The series resistor along x, with more licon slots across its wide heads."""
    pads = poly_resistor(d, body, y, SERIES_L, SERIES_W)
    resistor_marks(d, body - 2.2, y, body + SERIES_L + 2.2, y + SERIES_W)
    middle = y + SERIES_W / 2
    for pad in pads:
        start = pad[0] + 0.08
        for k in range(1, 5):
            for sign in (-1, 1):
                centre = middle + sign * k * SLOT_PITCH
                d.box("licon", start, centre - 0.095, start + 2.0, centre + 0.095)
    return pads


def draw():
    d = Drawing("pad_esd")
    # diode identification marker
    d.index["diode"] = d.layout.layer(81, 23)

    # lower primaries (n+ in the substrate) and the pad bar above them
    low_top = PRIMARY_L
    pad_y0 = low_top + 0.5
    res_y = pad_y0 + 0.5
    pad_y1 = res_y + SERIES_W + 0.5
    up_y0 = pad_y1 + 0.8
    up_top = up_y0 + PRIMARY_L
    vss_y = -0.6
    vdd_y = up_top + 0.6

    right = column(d, 0.0, 0.0, PRIMARY_L, FINGERS, False, pad_y0 + 0.5, vss_y)
    column(d, 0.0, up_y0, PRIMARY_L, FINGERS, True, pad_y1 - 0.5, vdd_y)

    # series resistor from the pad bar to inner
    body = right + CLEAR + 2.2
    pad_head, inner_head = series_resistor(d, body, res_y)
    d.box("met1", 0.0, pad_y0, pad_head[2], pad_y1)

    # secondary pair on one column right of the resistor, inner strapped between them
    second_x = body + SERIES_L + 2.2 + CLEAR + TAP + GAP
    low_second = low_top - SECONDARY_L
    second_right = column(d, second_x - GAP - TAP, low_second, SECONDARY_L, 1, False, res_y + 0.5, vss_y)
    column(d, second_x - GAP - TAP, up_y0, SECONDARY_L, 1, True, res_y + SERIES_W - 0.5, vdd_y)
    d.box("met1", inner_head[0], inner_head[1], second_x + FINGER, inner_head[3])

    # one well over the upper diodes and their taps
    d.box("nwell", -0.33, up_y0 - 0.4, second_right + 0.33, up_top + 0.4)

    # rails, substrate ring tied to vss along the bottom
    d.box("met1", 0.0, vss_y - BAR, second_right, vss_y)
    d.box("met1", 0.0, vdd_y, second_right, vdd_y + BAR)
    ring = guard_ring(d, -0.33 - CLEAR, vss_y - BAR, second_right + 0.33 + CLEAR, vdd_y + BAR + 0.5, ("bottom",))
    d.box("met1", ring[0] + TAP, vss_y - BAR, ring[2] - TAP, vss_y)

    # ports
    d.label("met1", "pad", 1.0, (pad_y0 + pad_y1) / 2)
    d.label("met1", "inner", second_x + FINGER / 2, (res_y + res_y + SERIES_W) / 2)
    d.label("met1", "vdd", second_right / 2, vdd_y + BAR / 2)
    d.label("met1", "vss", second_right / 2, vss_y - BAR / 2)
    return d


if __name__ == "__main__":
    draw_to_gds(draw, "pad_esd")
