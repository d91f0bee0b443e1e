# ----------------------------------------------------------------------------
# nand2_1.py : shade33_nand2_1, Y = !(A & B)
# ----------------------------------------------------------------------------

from shade.draw import Slice

PITCHES = 5


def build(template):
    s = Slice("shade33_nand2_1", PITCHES, template)
    t, r = template, template.rules
    tracks = t.tracks_x(PITCHES)
    middle = (t.n_top + t.p_bottom) // 2

    # two gate columns; the NMOS middle node has no contact
    stack = s.columns(["c", "g", "c", "g", "c"])
    left, centre, right = stack.contacts()
    gate_a, gate_b = stack.gates()

    # pull-down stack ends on VSS, pull-ups on VDD
    s.to_rails(right)
    s.to_rail(s.p_contacts(left))

    # output Y: NMOS drain runs along the bottom of the gap to the PMOS drain
    low = s.n_contacts(left)
    high = s.p_contacts(centre)
    landing = s.landing(tracks[2], middle)
    run_bottom = t.n_top + r.nm("M1.b") // 2
    run_top = run_bottom + r.nm("M1.a")
    s.metal1(low[0], low[1], low[2], run_top)
    s.metal1(low[0], run_bottom, landing[2], run_top)
    s.metal1(landing[0], run_bottom, landing[2], high[3])
    s.pin("Y", *landing)

    # inputs A and B on the tracks beside Y
    s.pin("A", *s.pad(s.poly_contact(gate_a, middle), s.landing(tracks[1], middle)))
    s.pin("B", *s.pad(s.poly_contact(gate_b, middle), s.landing(tracks[3], middle)))
    return s
