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
    stack = s.columns(["c", "g", "c", "g", "c"], left=t.activ_side)
    inner, source, outer = stack.contacts()
    gate_a, gate_inner = stack.gates()
    s.to_rails(source)

    # input A low in the gap, the inner net high in it
    contact_low = t.n_top + r.nm("Cnt.e") + r.nm("Cnt.a") // 2
    contact_high = t.p_bottom - r.nm("Cnt.e") - r.nm("Cnt.a") // 2
    s.pin("A", *s.pad(s.poly_contact(gate_a, contact_low), s.landing(tracks[1], contact_low)))

    # inner net: first drains, across the gap to the second gate
    low, _ = s.joined(inner)
    via = s.poly_contact(gate_inner, contact_high)
    cap = r.nm("M1.c1")
    s.metal1(low[0], via[1] + cap, via[2] + cap, via[3] - cap)

    # output X
    low, _ = s.joined(outer)
    landing = s.landing(tracks[4], (t.n_top + t.p_bottom) // 2)
    s.pin("X", low[0], landing[1], landing[2], landing[3])
    return s
