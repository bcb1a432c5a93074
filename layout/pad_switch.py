# pad switch: one 10-finger NMOS, drain (inner) strips out to the left in metal2, source (out) strips to the right in metal1
from devices import TAP, Drawing, Island, draw_to_gds, guard_ring, thick_oxide

WIDTH = 20.0
LENGTH = 0.5
FINGERS = 10
STRAP = 0.5           # metal over each strip, as wide as the gate pitch allows
COLLECTOR = 2.0


def draw():
    d = Drawing("pad_switch")
    device = Island(d, 0.0, 0.0, WIDTH, LENGTH, FINGERS, gate_side="left")

    # gate bar
    bar_x0, bar_x1 = device.gate_bar()
    d.label("met1", "en_h", (bar_x0 + bar_x1) / 2, device.height / 2)

    # source strips to the right-hand collector
    out_x0 = device.x1 + 0.4
    out_x1 = out_x0 + COLLECTOR
    d.box("met1", out_x0, 0.0, out_x1, device.height)
    d.label("met1", "out", (out_x0 + out_x1) / 2, device.height / 2)

    # drain strips through via1 to metal2 and the left-hand collector
    inner_x1 = bar_x0 - 1.0
    inner_x0 = inner_x1 - COLLECTOR
    d.box("met2", inner_x0, 0.0, inner_x1, device.height)
    d.label("met2", "inner", (inner_x0 + inner_x1) / 2, device.height / 2)

    for k in range(FINGERS + 1):
        centre = device.strip_centre(k)
        low, high = centre - STRAP / 2, centre + STRAP / 2
        if k % 2 == 0:
            d.box("met1", device.x0, low, out_x0, high)
        else:
            d.box("met1", device.x0, low, device.x1, high)
            d.via1(device.x0 + 0.5, low, device.x1 - 0.5, high)
            d.box("met2", inner_x0, low, device.x1, high)

    # substrate ring, tied to vss along its bottom
    ring = guard_ring(d, inner_x0 - 1.0, -1.5, out_x1 + 1.0, device.height + 1.5, ("bottom",))
    d.label("met1", "vss", (ring[0] + ring[2]) / 2, ring[1] + TAP / 2)

    thick_oxide(d)
    return d


if __name__ == "__main__":
    draw_to_gds(draw, "pad_switch")
