# ----------------------------------------------------------------------------
# tie.py : constant cells shade33_tiehi and shade33_tielo
# ----------------------------------------------------------------------------

from shade.draw import Slice

PITCHES = 3


def build_tie(template, high):
    """One gate column: a diode-connected device holds the gate of the other.

    tiehi: the NMOS diode pulls the gate low and the PMOS drives L_HI.
    tielo: the PMOS diode pulls the gate high and the NMOS drives L_LO.
    """
    name, pin = ("shade33_tiehi", "L_HI") if high else ("shade33_tielo", "L_LO")
    s = Slice(name, PITCHES, template)
    t, r = template, template.rules
    tracks = t.tracks_x(PITCHES)

    stack = s.columns(["c", "g", "c"])
    source, drain = stack.contacts()
    (gate,) = stack.gates()
    s.to_rails(source)

    # diode: gate contact beside the diode's own row, joined to its drain
    low = s.n_contacts(drain)
    high_strip = s.p_contacts(drain)
    offset = r.nm("Cnt.e") + r.nm("Cnt.a") // 2
    cap = r.nm("M1.c1")
    if high:
        via = s.poly_contact(gate, t.n_top + offset)
        s.metal1(via[0] - cap, via[1] + cap, low[2], via[3] - cap)
        s.metal1(low[0], low[1], low[2], via[3] - cap)
        driver = high_strip
    else:
        via = s.poly_contact(gate, t.p_bottom - offset)
        s.metal1(via[0] - cap, via[1] + cap, high_strip[2], via[3] - cap)
        s.metal1(high_strip[0], via[1] + cap, high_strip[2], high_strip[3])
        driver = low

    # output on the driver's drain strip
    landing = s.landing(tracks[2], (driver[1] + driver[3]) // 2)
    s.pin(pin, driver[0], landing[1], landing[2], landing[3])
    return s
