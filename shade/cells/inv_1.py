# ----------------------------------------------------------------------------
# inv_1.py : shade33_inv_1, Y = !A
# ----------------------------------------------------------------------------

from shade.draw import Slice

PITCHES = 3


def build(template):
    s = Slice("shade33_inv_1", PITCHES, template)
    t = template
    tracks = t.tracks_x(PITCHES)
    middle = (t.n_top + t.p_bottom) // 2

    # one gate column, centred
    stack = s.stack(["c", "g", "c"])
    source, drain = stack.contacts()
    (gate,) = stack.gates()
    n_bottom, n_top = s.nmos_row(stack.left, stack.right)
    p_bottom, p_top = s.pmos_row(stack.left, stack.right)
    s.gate(gate, n_bottom, p_top)

    # sources to the rails
    s.to_rail(s.diffusion_contacts(source, n_bottom, n_top))
    s.to_rail(s.diffusion_contacts(source, p_bottom, p_top))

    # output Y, drains joined through the gap
    low = s.diffusion_contacts(drain, n_bottom, n_top)
    high = s.diffusion_contacts(drain, p_bottom, p_top)
    s.metal1(low[0], low[1], high[2], high[3])
    landing = s.landing(tracks[2], middle)
    s.pin("Y", min(low[0], landing[0]), landing[1], max(low[2], landing[2]), landing[3])

    # input A
    s.pin("A", *s.pad(s.poly_contact(gate, middle), s.landing(tracks[1], middle)))
    return s
