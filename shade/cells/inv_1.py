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
    stack = s.columns(["c", "g", "c"])
    source, drain = stack.contacts()
    (gate,) = stack.gates()
    s.to_rails(source)

    # output Y
    low, _ = s.joined(drain)
    landing = s.landing(tracks[2], middle)
    s.pin("Y", min(low[0], landing[0]), landing[1], max(low[2], landing[2]), landing[3])

    # input A
    s.pin("A", *s.pad(s.poly_contact(gate, middle), s.landing(tracks[1], middle)))
    return s
