# ----------------------------------------------------------------------------
# draw.py : slice frame and device drawing with klayout.db
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from shade.layers import GDS
from shade.rules import DBU_UM


def landing_halves(rules):
    """Half width and half height of the Metal1 under a Via1."""
    half_via = rules.nm("V1.a") // 2
    return half_via + rules.nm("V1.c"), half_via + rules.nm("V1.c1")


class Stack:
    """x positions along one diffusion strip, from its left Activ edge.

    Tokens: "c" a contacted source or drain, "g" a gate, "s" an uncontacted
    gap between two series gates.
    """

    def __init__(self, rules, length, tokens, left=0):
        contact = rules.nm("Cnt.a")
        to_gate = rules.nm("Cnt.f")
        to_edge = rules.nm("Cnt.c")
        self.left = left
        self.centres = []
        x = left
        for index, token in enumerate(tokens):
            first, last = index == 0, index == len(tokens) - 1
            if token == "c":
                before = to_edge if first else to_gate
                after = to_edge if last else to_gate
                self.centres.append(("c", x + before + contact // 2))
                x += before + contact + after
            elif token == "g":
                self.centres.append(("g", x + length // 2))
                x += length
            elif token == "s":
                x += rules.nm("Gat.b1")
            else:
                raise ValueError(f"unknown stack token {token}")
        self.right = x

    @property
    def width(self):
        return self.right - self.left

    def contacts(self):
        return [x for kind, x in self.centres if kind == "c"]

    def gates(self):
        return [x for kind, x in self.centres if kind == "g"]


class Slice:
    """One cell of the library drawn on the slice template, lengths in nm."""

    def __init__(self, name, pitches, template):
        self.name = name
        self.pitches = pitches
        self.t = template
        self.r = template.rules
        self.width = template.width(pitches)
        self.height = template.height
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self.layer_index = {key: self.layout.layer(*number) for key, number in GDS.items()}
        self.frame()

    # ------------------------------------------------------------------ shapes

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer_index[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer_index[layer]).insert(db.Text(text, db.Trans(x, y)))

    def metal1(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    # ------------------------------------------------------------------ frame

    def frame(self):
        t, w, h = self.t, self.width, self.height
        half_rail = t.rail_width // 2
        half_tie = t.tie_activ // 2

        # boundary and rails
        self.box("prBoundary", 0, 0, w, h)
        self.metal1(0, -half_rail, w, half_rail)
        self.metal1(0, h - half_rail, w, h + half_rail)

        # abutted ties, one contact a pitch
        self.box("Activ", 0, -half_tie, w, half_tie)
        self.box("Activ", 0, h - half_tie, w, h + half_tie)
        for x in t.tracks_x(self.pitches):
            self.contact(x, 0)
            self.contact(x, h)

        # implants, well and thick oxide
        side = t.psd_tie_extension(self.pitches)
        self.box("pSD", -side, -t.psd_tie_top, w + side, t.psd_tie_top)
        self.box("pSD", -self.r.nm("pSD.c"), t.psd_p_bottom, w + self.r.nm("pSD.c"), t.psd_p_top)
        self.box("NWell", -t.nwell_side, t.nwell_bottom, w + t.nwell_side, h + t.nwell_top)
        margin = t.tgo_margin
        self.box("ThickGateOx", -margin, -half_tie - margin, w + margin, h + half_tie + margin)

        # supply pins
        self.pin("VSS", 0, -half_rail, w, half_rail)
        self.pin("VDD", 0, h - half_rail, w, h + half_rail)

    # ------------------------------------------------------------------ devices

    def stack(self, tokens, left=None):
        """A Stack placed at left, or centred in the slice."""
        if left is None:
            width = Stack(self.r, self.t.length, tokens).width
            grid = self.r.nm("grid")
            left = (self.width - width) // 2 // grid * grid
        return Stack(self.r, self.t.length, tokens, left)

    def contact(self, x, y):
        half = self.r.nm("Cnt.a") // 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def columns(self, tokens, left=None):
        """Both device rows over one Stack, with a poly line on every gate."""
        stack = self.stack(tokens, left)
        self.box("Activ", stack.left, self.t.n_bottom, stack.right, self.t.n_top)
        self.box("Activ", stack.left, self.t.p_bottom, stack.right, self.t.p_top)
        for x in stack.gates():
            self.gate(x, self.t.n_bottom, self.t.p_top)
        return stack

    def gate(self, x, y1, y2):
        """GatPoly line over Activ from y1 to y2, with end caps."""
        half = self.t.length // 2
        cap = self.r.nm("Gat.c")
        self.box("GatPoly", x - half, y1 - cap, x + half, y2 + cap)

    def diffusion_contacts(self, x, y1, y2):
        """A column of contacts in Activ from y1 to y2, covered by Metal1.

        Returns the Metal1 strip as (x1, y1, x2, y2).
        """
        size = self.r.nm("Cnt.a")
        space = self.r.nm("Cnt.b")
        inset = self.r.nm("Cnt.c")
        room = y2 - y1 - 2 * inset
        count = max(1, (room + space) // (size + space))
        span = count * size + (count - 1) * space
        grid = self.r.nm("grid")
        start = y1 + inset + ((room - span) // 2 // grid) * grid
        for index in range(count):
            self.contact(x, start + size // 2 + index * (size + space))
        cap = self.r.nm("M1.c1")
        strip = (x - size // 2, start - cap, x + size // 2, start + span + cap)
        self.metal1(*strip)
        return strip

    def n_contacts(self, x):
        return self.diffusion_contacts(x, self.t.n_bottom, self.t.n_top)

    def p_contacts(self, x):
        return self.diffusion_contacts(x, self.t.p_bottom, self.t.p_top)

    def joined(self, x):
        """NMOS and PMOS contacts at x, joined through the gap."""
        low, high = self.n_contacts(x), self.p_contacts(x)
        self.metal1(low[0], low[1], high[2], high[3])
        return low, high

    def to_rails(self, x):
        """NMOS source at x to VSS and PMOS source at x to VDD."""
        self.to_rail(self.n_contacts(x))
        self.to_rail(self.p_contacts(x))

    def to_rail(self, strip):
        """Extend a source strip to the rail nearer to it."""
        x1, y1, x2, y2 = strip
        if y2 < self.t.nwell_bottom:
            self.metal1(x1, 0, x2, y2)
        else:
            self.metal1(x1, y1, x2, self.height)

    def poly_contact(self, x, y):
        """Contact on a gate line in the middle gap, covered by Metal1."""
        half = self.r.nm("Cnt.a") // 2
        cap = self.r.nm("M1.c1")
        poly = half + self.r.nm("Cnt.d")
        self.contact(x, y)
        self.box("GatPoly", x - poly, y - poly, x + poly, y + poly)
        return (x - half, y - half - cap, x + half, y + half + cap)

    def single_contact(self, x, y):
        """One contact in Activ centred at (x, y), covered by Metal1."""
        reach = self.r.nm("Cnt.a") // 2 + self.r.nm("Cnt.c")
        return self.diffusion_contacts(x, y - reach, y + reach)

    def via1(self, x, y):
        """Via1 at (x, y) with its Metal1 landing and Metal2 cover; returns the landing.

        The rule table holds no Metal2 endcap value, so the Metal1 one (V1.c1)
        stands for it at the Metal2 ends.
        """
        half = self.r.nm("V1.a") // 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        side, end = half + self.r.nm("Mn.c"), half + self.r.nm("V1.c1")
        width = max(2 * side, self.r.nm("Mn.a"))
        self.box("Metal2", x - width // 2, y - end, x + width // 2, y + end)
        landing = self.landing(x, y)
        self.metal1(*landing)
        return landing

    def metal2(self, x1, y1, x2, y2):
        self.box("Metal2", x1, y1, x2, y2)

    # ------------------------------------------------------------------ pins

    def landing(self, x, y):
        """Metal1 that a Via1 on the Metal2 track at x needs, centred at y."""
        side, end = landing_halves(self.r)
        return (x - side, y - end, x + side, y + end)

    def pad(self, *boxes):
        """Metal1 over all boxes, grown in y to the Metal1 area rule."""
        x1 = min(b[0] for b in boxes)
        y1 = min(b[1] for b in boxes)
        x2 = max(b[2] for b in boxes)
        y2 = max(b[3] for b in boxes)
        grid = self.r.nm("grid")
        need = math.ceil(self.r.um("M1.d") * 1e6 / (x2 - x1) / (2 * grid)) * 2 * grid
        if y2 - y1 < need:
            grow = (need - (y2 - y1)) // 2
            y1, y2 = y1 - grow, y2 + grow
        return x1, y1, x2, y2

    def pin(self, name, x1, y1, x2, y2):
        self.metal1(x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        self.label("Metal1.text", name, (x1 + x2) // 2, (y1 + y2) // 2)

    # ------------------------------------------------------------------ output

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = "shade33"
        self.layout.write(str(path), options)
