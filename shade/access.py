# ----------------------------------------------------------------------------
# access.py : Metal2 track access of every signal pin
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from shade import lef
from shade import template as slice_template
from shade.draw import landing_halves
from shade.gds import read_cell
from shade.layers import GDS

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS")


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class PinAccess:
    """Track x positions in nm, from the left boundary edge, that reach the pin."""

    pin:    str
    tracks: tuple

    @property
    def reachable(self):
        return bool(self.tracks)


# ---------------------------------------------------------------- geometry

def fits(shape, boundary, x, half_x, half_y):
    """True when a 2 half_x by 2 half_y box centred on x lies in shape and boundary."""
    if x - half_x < boundary.left or x + half_x > boundary.right:
        return False
    strip = db.Box(x - half_x, boundary.bottom, x + half_x, boundary.top)
    gaps = (db.Region(strip) - shape).each()
    blocked = sorted((gap.bbox().bottom, gap.bbox().top) for gap in gaps)

    # free spans of the strip between the gaps' y extents
    bottom = boundary.bottom
    for low, high in blocked:
        if low - bottom >= 2 * half_y:
            return True
        bottom = max(bottom, high)
    return boundary.top - bottom >= 2 * half_y


def reachable_tracks(shape, boundary, tracks, halves):
    side, end = halves
    return tuple(x - boundary.left for x in tracks
                 if fits(shape, boundary, x, side, end) or fits(shape, boundary, x, end, side))


# ---------------------------------------------------------------- layout

def read_layout(gds_path, cell):
    return read_cell(gds_path, cell, AccessError)


def signal_labels(layout, top):
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*GDS["Metal1.text"])))
    labels = {}
    for text in texts.each():
        if text.string not in SUPPLIES:
            labels.setdefault(text.string, []).append(text.trans.disp)
    return labels


def shape_under(metal, point):
    """Merged Metal1 polygons that hold the point, on their edge included."""
    return db.Region([polygon for polygon in metal.each() if polygon.inside(db.Point(point))])


# ---------------------------------------------------------------- check

def check(gds_path, cell=None, cdl_path=None, template=None):
    cell = cell or Path(gds_path).stem
    cdl_path = Path(cdl_path) if cdl_path else ROOT / "cells" / f"{cell}.cdl"
    template = template or slice_template.load()
    layout, top, boundary = read_layout(gds_path, cell)

    # ports of the schematic
    if not cdl_path.is_file():
        raise AccessError(f"CDL {cdl_path} does not exist")
    try:
        ports, _ = lef.read_ports(cdl_path, cell)
    except lef.LefError as error:
        raise AccessError(str(error)) from None
    labels = signal_labels(layout, top)
    unlabelled = [port for port in ports if port not in SUPPLIES and port not in labels]
    if unlabelled:
        raise AccessError(f"{cell}: signal ports {' '.join(unlabelled)} of {cdl_path} "
                          f"have no Metal1 label")

    # tracks of the slice
    pitches, rest = divmod(boundary.width(), template.pitch)
    if rest:
        raise AccessError(f"{cell} is {boundary.width()} nm wide, not a whole number of "
                          f"{template.pitch} nm pitches")
    tracks = [boundary.left + x for x in template.tracks_x(pitches)]
    halves = landing_halves(template.rules)

    metal = db.Region(top.begin_shapes_rec(layout.layer(*GDS["Metal1"]))).merged()
    results = []
    for pin, points in labels.items():
        found = set()
        for point in points:
            shape = shape_under(metal, point)
            if shape.is_empty():
                raise AccessError(f"{cell}: label {pin} at ({point.x}, {point.y}) lies on no Metal1")
            found.update(reachable_tracks(shape, boundary, tracks, halves))
        results.append(PinAccess(pin, tuple(sorted(found))))

    # schematic order, stray labels last
    order = {port: index for index, port in enumerate(ports)}
    return sorted(results, key=lambda result: (order.get(result.pin, len(ports)), result.pin))


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(description="check Metal2 track access of shade33 pins")
    parser.add_argument("gds", nargs="+", help="cell GDS files, named CELL.gds")
    parser.add_argument("--cdl", default=str(ROOT / "cells"), help="folder of CELL.cdl")
    args = parser.parse_args(argv)

    template = slice_template.load()
    failed = False
    for path in args.gds:
        cell = Path(path).stem
        try:
            results = check(path, cell, Path(args.cdl) / f"{cell}.cdl", template)
        except AccessError as error:
            print(f"access: {error}", file=sys.stderr)
            failed = True
            continue
        for result in results:
            tracks = " ".join(f"{x / 1000:.3f}" for x in result.tracks) or "none"
            verdict = "ok" if result.reachable else "UNREACHABLE"
            print(f"{cell:24} {result.pin:8} {verdict:12} tracks {tracks}")
            failed = failed or not result.reachable
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
