# ----------------------------------------------------------------------------
# inv_1.py : shade33_inv_1, Y = !A
# ----------------------------------------------------------------------------

from shade.draw import Slice, Stack

PITCHES = 3


def build(template):
    s = Slice("shade33_inv_1", PITCHES, template)
    t, r = template, template.rules

    # one gate column, centred
    stack = Stack(r, t.length_n, ["c", "g", "c"])
    left = (s.width - stack.width) // 2
    stack = Stack(r, t.length_n, ["c", "g", "c"], left)
    source, drain = stack.contacts()
    (gate,) = stack.gates()

    n_bottom, n_top = s.nmos_row(stack.left, stack.right)
    p_bottom, p_top = s.pmos_row(stack.left, stack.right)
    s.gate(gate, n_bottom, p_top)

    # sources to the rails
    strip = s.diffusion_contacts(source, n_bottom, n_top)
    s.metal1(strip[0], 0, strip[2], strip[3])
    strip = s.diffusion_contacts(source, p_bottom, p_top)
    s.metal1(strip[0], strip[1], strip[2], s.height)

    # output Y, drains joined through the gap
    low = s.diffusion_contacts(drain, n_bottom, n_top)
    high = s.diffusion_contacts(drain, p_bottom, p_top)
    y_track = t.tracks_x(PITCHES)[2]
    pad = s.landing(y_track, (n_top + p_bottom) // 2)
    s.metal1(low[0], low[1], high[2], high[3])
    s.pin("Y", min(low[0], pad[0]), pad[1], max(low[2], pad[2]), pad[3])

    # input A on the centre track
    a_track = t.tracks_x(PITCHES)[1]
    via = s.poly_contact(gate, (n_top + p_bottom) // 2)
    pad = s.landing(a_track, (n_top + p_bottom) // 2)
    s.pin("A", *area_pad(r, via, pad))
    return s


def area_pad(rules, *boxes):
    """Smallest box over all boxes, grown in y to the Metal1 area rule."""
    x1 = min(b[0] for b in boxes)
    y1 = min(b[1] for b in boxes)
    x2 = max(b[2] for b in boxes)
    y2 = max(b[3] for b in boxes)
    area = rules.um("M1.d") * 1e6
    grid = rules.nm("grid")
    need = -(-int(area) // (x2 - x1))
    need = -(-need // (2 * grid)) * 2 * grid
    if y2 - y1 < need:
        grow = (need - (y2 - y1)) // 2
        y1, y2 = y1 - grow, y2 + grow
    return x1, y1, x2, y2
