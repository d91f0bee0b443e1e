# ----------------------------------------------------------------------------
# buf_1.py : shade33_buf_1, X = A
# ----------------------------------------------------------------------------

from shade.draw import Slice

PITCHES = 5


def build(template):
    s = Slice("shade33_buf_1", PITCHES, template)
    t, r = template, template.rules
    tracks = t.tracks_x(PITCHES)

    # two inverters sharing their sources, pushed to the left edge
    stack = s.stack(["c", "g", "c", "g", "c"], left=t.activ_side)
    inner, source, outer = stack.contacts()
    gate_a, gate_inner = stack.gates()
    n_bottom, n_top = s.nmos_row(stack.left, stack.right)
    p_bottom, p_top = s.pmos_row(stack.left, stack.right)
    s.gate(gate_a, n_bottom, p_top)
    s.gate(gate_inner, n_bottom, p_top)

    # shared sources to the rails
    s.to_rail(s.diffusion_contacts(source, n_bottom, n_top))
    s.to_rail(s.diffusion_contacts(source, p_bottom, p_top))

    # input A low in the gap, the inner net high in it
    contact_low = n_top + r.nm("Cnt.e") + r.nm("Cnt.a") // 2
    contact_high = p_bottom - r.nm("Cnt.e") - r.nm("Cnt.a") // 2
    s.pin("A", *s.pad(s.poly_contact(gate_a, contact_low), s.landing(tracks[1], contact_low)))

    # inner net: first drains, across the gap to the second gate
    low = s.diffusion_contacts(inner, n_bottom, n_top)
    high = s.diffusion_contacts(inner, p_bottom, p_top)
    s.metal1(low[0], low[1], high[2], high[3])
    via = s.poly_contact(gate_inner, contact_high)
    cap = r.nm("M1.c1")
    s.metal1(low[0], via[1] + cap, via[2] + cap, via[3] - cap)

    # output X
    low = s.diffusion_contacts(outer, n_bottom, n_top)
    high = s.diffusion_contacts(outer, p_bottom, p_top)
    s.metal1(low[0], low[1], high[2], high[3])
    landing = s.landing(tracks[4], (n_top + p_bottom) // 2)
    s.pin("X", low[0], landing[1], landing[2], landing[3])
    return s
