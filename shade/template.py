# ----------------------------------------------------------------------------
# template.py : slice template geometry from template.toml and rules
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from shade import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "slice" / "template.toml"


class TemplateError(Exception):
    pass


def um_to_nm(value):
    return round(value * 1000)


@dataclass(frozen=True)
class Template:
    """Every length in nm. y = 0 is the VSS edge, y = height the VDD edge."""

    site:          str
    pitch:         int
    track:         int
    height:        int
    rail_width:    int
    tie_activ:     int
    length:        int     # gate length of both device types
    pin_offset:    int

    # vertical stack set by the rules
    psd_tie_top:   int     # top of the ptap pSD band
    n_bottom:      int     # lowest NMOS Activ edge
    n_top:         int     # highest NMOS Activ edge
    nwell_bottom:  int
    p_bottom:      int     # lowest PMOS Activ edge
    p_top:         int     # highest PMOS Activ edge
    psd_p_bottom:  int     # bottom of the PMOS pSD band
    psd_p_top:     int
    nwell_top:     int     # NWell edge beyond the VDD edge
    nwell_side:    int     # NWell beyond each side edge
    tgo_margin:    int     # ThickGateOx beyond the outermost Activ
    psd_tie_side:  int     # ptap pSD beyond the side edges of a wide slice
    activ_side:    int     # least Activ distance from a side edge
    rules:         object

    def width(self, pitches):
        return pitches * self.pitch

    def tracks_x(self, pitches):
        return [self.pin_offset + k * self.pitch for k in range(pitches)]

    def psd_tie_extension(self, pitches):
        """ptap pSD beyond each side edge: pSD.c1, or more to reach pSD.k."""
        grid = self.rules.nm("grid")
        band = 2 * self.psd_tie_top
        area_nm2 = self.rules.um("pSD.k") * 1e6
        needed = (area_nm2 / band - self.width(pitches)) / 2
        needed = math.ceil(needed / grid) * grid
        return max(self.psd_tie_side, needed)


def number(table, key, path, whole=False):
    value = table[key]
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or value <= 0:
        kind = "a positive whole number" if whole else "a positive length"
        raise TemplateError(f"slice template {path}: {key} = {value!r} is not {kind}")
    return value


def load(path=TEMPLATE, rules=None):
    rules = rules or rule_table.load()
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"slice template {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
        site, rail, tie, device, pin = (data[k] for k in ("site", "rail", "tie", "device", "pin"))
        pitch = um_to_nm(number(site, "pitch", path))
        track = um_to_nm(number(site, "track", path))
        height = number(site, "tracks", path, whole=True) * track
        rail_width = um_to_nm(number(rail, "width", path))
        tie_activ = um_to_nm(number(tie, "activ", path))
        length = um_to_nm(number(device, "length", path))
        row_n = um_to_nm(number(device, "row_n", path))
        pin_offset = um_to_nm(number(pin, "track_offset", path))
        name = site["name"]
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"slice template {path} is incomplete or garbled: {error}") from None
    if not isinstance(name, str) or not name:
        raise TemplateError(f"slice template {path}: site name is not a string")

    if length < max(rules.nm("Gat.a3"), rules.nm("Gat.a4")):
        raise TemplateError(f"gate length {length} nm is below Gat.a3 or Gat.a4")

    # vertical stack from the VSS edge
    tie_half = tie_activ // 2
    psd_tie_top = tie_half + rules.nm("pSD.c1")
    n_bottom = psd_tie_top + rules.nm("pSD.j1")

    # mirrored stack from the VDD edge
    p_top = height - (tie_half + rules.nm("pSD.d1") + rules.nm("pSD.i1"))
    psd_p_top = height - tie_half - rules.nm("pSD.d1")

    # middle gap split between the NWell rules
    gap = rules.nm("NW.d1") + rules.nm("NW.c1")
    rows = p_top - n_bottom - gap
    n_width = row_n
    if n_width <= 0 or n_width >= rows:
        raise TemplateError(f"row_n {n_width} nm does not fit the {rows} nm left for both device rows")
    n_top = n_bottom + n_width
    nwell_bottom = n_top + rules.nm("NW.d1")
    p_bottom = nwell_bottom + rules.nm("NW.c1")

    return Template(
        site=name, pitch=pitch, track=track, height=height, rail_width=rail_width,
        tie_activ=tie_activ, length=length, pin_offset=pin_offset,
        psd_tie_top=psd_tie_top, n_bottom=n_bottom, n_top=n_top,
        nwell_bottom=nwell_bottom, p_bottom=p_bottom, p_top=p_top,
        psd_p_bottom=p_bottom - rules.nm("pSD.i1"), psd_p_top=psd_p_top,
        nwell_top=tie_half + rules.nm("NW.e1"), nwell_side=rules.nm("NW.e1"),
        tgo_margin=rules.nm("TGO.a"), psd_tie_side=rules.nm("pSD.c1"),
        activ_side=math.ceil(rules.nm("Act.b") / 2 / rules.nm("grid")) * rules.nm("grid"),
        rules=rules,
    )
