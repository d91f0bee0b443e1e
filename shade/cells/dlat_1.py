# ----------------------------------------------------------------------------
# dlat_1.py : shade33_dlat_1, D latch transparent while GATE is high
# ----------------------------------------------------------------------------

from shade.draw import Slice

PITCHES = 14


def build(template):
    s = Slice("shade33_dlat_1", PITCHES, template)
    t, r = template, template.rules
    tracks = t.tracks_x(PITCHES)
    wire, space = r.nm("M1.a"), r.nm("M1.b")
    half_wire = wire // 2
    contact = r.nm("Cnt.a") // 2
    grid = r.nm("grid")
    landing_end = r.nm("V1.a") // 2 + r.nm("V1.c1")

    # ---------------------------------------------------------------- levels
    # A track under the NMOS row carries gate_n, so NMOS contacts that it
    # passes sit high enough to clear both it and a Via1 landing.
    bottom_low = t.rail_width // 2 + r.nm("M1.e")
    bottom_high = bottom_low + wire
    n_single = bottom_high + space + landing_end
    low = t.n_top + r.nm("Cnt.e") + contact
    high = t.p_bottom - r.nm("Cnt.e") - contact
    middle = (low + high) // 2
    p_single = t.p_bottom + r.nm("Cnt.c") + contact
    p_strip_top = p_single + contact + r.nm("M1.c1")
    track_1 = p_strip_top + space + half_wire
    track_2 = track_1 + wire + space

    def run(x1, x2, y):
        s.metal1(min(x1, x2) - half_wire, y - half_wire, max(x1, x2) + half_wire, y + half_wire)

    def rise(x, y1, y2):
        s.metal1(x - half_wire, min(y1, y2), x + half_wire, max(y1, y2))

    # ---------------------------------------------------------------- diffusion
    # GATE inverter, then transmission gate and keeper sharing one strip, then
    # the forward and output inverters; every column carries one gate net.
    inverter = s.columns(["c", "g", "c"], left=t.activ_side)
    source, gate_n = inverter.contacts()
    (gate_a,) = inverter.gates()

    core_left = inverter.right + r.nm("Act.b")
    core = s.columns(["c", "g", "c", "g", "c", "g", "c"], left=core_left)
    end_left, store_n_side, store_p_side, end_right = core.contacts()
    gate_1, gate_2, gate_3 = core.gates()

    # store reaches the forward inverter through a Metal1 drop between the strips
    drop = end_right + contact + space + half_wire
    drain_x = drop + half_wire + space + contact
    output = s.columns(["c", "g", "c", "g", "c"], left=drain_x - r.nm("Cnt.c") - contact)
    store_n_drain, rail, q_drain = output.contacts()
    gate_e, gate_f = output.gates()

    # ---------------------------------------------------------------- supplies
    s.to_rails(source)
    s.to_rail(s.p_contacts(end_left))
    s.to_rail(s.n_contacts(end_right))
    s.to_rails(rail)

    # ---------------------------------------------------------------- gate_n
    # Drains joined through the gap, then along the bottom track to the keeper
    # clock and transmission-gate column.
    s.n_contacts(gate_n)
    rise(gate_n, bottom_low, s.p_contacts(gate_n)[3])
    run(gate_n, gate_3, bottom_low + half_wire)
    rise(gate_3, bottom_low, low)
    s.metal1(*s.poly_contact(gate_3, low))

    # ---------------------------------------------------------------- GATE
    # Poly bridge from the inverter input to the latch's GATE column, under
    # the gate_n drains; the pin sits on the inverter input.
    bridge_top = t.p_bottom - r.nm("Gat.d")
    bridge_bottom = high - contact - r.nm("Cnt.d")
    s.box("GatPoly", gate_a, bridge_bottom, gate_1, bridge_top)
    s.pin("GATE", *s.pad(s.poly_contact(gate_a, middle), s.landing(tracks[1], middle)))

    # ---------------------------------------------------------------- D
    d_low = s.single_contact(end_left, n_single)
    d_high = s.single_contact(end_right, p_single)
    rise(end_left, d_low[1], middle + half_wire)
    rise(end_right, middle - half_wire, d_high[3])
    run(end_left, end_right, middle)
    s.pin("D", *s.landing(tracks[4], middle))

    # ---------------------------------------------------------------- store
    # The NMOS and PMOS sides of store meet through one Metal2 jumper, so the
    # gap stays free for D; the PMOS side leaves on the first upper track.
    jumper = tracks[6]
    s.single_contact(store_n_side, n_single)
    run(store_n_side, jumper, n_single)
    below = s.via1(jumper, n_single)
    p_side = s.single_contact(store_p_side, p_single)
    above = s.via1(jumper, p_single + contact + r.nm("V1.a") // 2 + grid)
    s.metal1(above[0], above[1], p_side[2], above[3])
    s.metal2(jumper - r.nm("Mn.a") // 2, below[1], jumper + r.nm("Mn.a") // 2, above[3])
    rise(store_p_side, p_side[1], track_1 + half_wire)
    run(store_p_side, drop, track_1)
    rise(drop, track_1 + half_wire, middle - half_wire)
    run(drop, gate_e, middle)
    s.metal1(*s.poly_contact(gate_e, middle))

    # ---------------------------------------------------------------- store_n
    # Drains of the forward inverter reach the output inverter's gate low and
    # high, and the keeper's data column over the second upper track. That
    # column is entered at its left edge, clear of the store landing.
    data_x = gate_2 - t.length // 2 + half_wire + grid
    low_drain = s.n_contacts(store_n_drain)
    s.p_contacts(store_n_drain)
    rise(store_n_drain, low_drain[1], low + half_wire)
    run(store_n_drain, gate_f, low)
    rise(store_n_drain, high - half_wire, track_2 + half_wire)
    run(store_n_drain, gate_f, high)
    s.metal1(*s.poly_contact(gate_f, low))
    s.metal1(*s.poly_contact(gate_f, high))
    run(data_x, store_n_drain, track_2)
    rise(data_x, high, track_2)
    s.metal1(*s.poly_contact(data_x, high))

    # ---------------------------------------------------------------- Q
    low_q, _ = s.joined(q_drain)
    landing = s.landing(tracks[13], middle)
    s.pin("Q", min(low_q[0], landing[0]), landing[1], max(low_q[2], landing[2]), landing[3])
    return s
