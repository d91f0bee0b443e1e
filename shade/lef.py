# ----------------------------------------------------------------------------
# lef.py : LEF abstracts of the library from its GDS
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from shade import template as slice_template
from shade.gds import read_cell
from shade.layers import GDS

METALS = [("Metal1", "Metal1.text"), ("Metal2", "Metal2.text")]
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
CLASSES = {
    "shade33_tiehi":  "CORE TIEHIGH",
    "shade33_tielo":  "CORE TIELOW",
    "shade33_fill_1": "CORE SPACER",
    "shade33_fill_2": "CORE SPACER",
}


class LefError(Exception):
    pass


# ---------------------------------------------------------------- schematic

def read_ports(cdl_path, cell):
    """Port order and directions from the cell's CDL."""
    text = Path(cdl_path).read_text()
    match = re.search(rf"^\.SUBCKT\s+{cell}\s+(.+)$", text, re.M | re.I)
    if not match:
        raise LefError(f"{cdl_path} has no .SUBCKT {cell}")
    ports = match.group(1).split()
    info = re.search(r"^\*\.PININFO\s+(.+)$", text, re.M | re.I)
    if not info:
        raise LefError(f"{cdl_path} has no *.PININFO line")
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl_path}: pin {item} has no direction I, O or B")
        directions[name] = DIRECTIONS[kind]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{cdl_path}: *.PININFO lacks {' '.join(missing)}")
    return ports, directions


# ---------------------------------------------------------------- layout

def metal_shapes(layout, top, metal, text_layer):
    """Merged polygons of one metal, and the labels that lie on them."""
    region = db.Region(top.begin_shapes_rec(layout.layer(*GDS[metal]))).merged()
    labels = {}
    for shape in top.each_shape(layout.layer(*GDS[text_layer])):
        if shape.is_text():
            point = shape.text.trans.disp
            labels.setdefault(shape.text.string, []).append(db.Point(point.x, point.y))
    return region, labels


def rect_lines(polygon, dbu):
    """LEF RECT or POLYGON statement for one merged polygon."""
    if polygon.is_box():
        box = polygon.bbox()
        return [f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"]
    points = " ".join(f"{p.x * dbu:.3f} {p.y * dbu:.3f}" for p in polygon.each_point_hull())
    return [f"POLYGON {points} ;"]


def decompose(region):
    """Polygons split into boxes where they can be, for plain LEF."""
    pieces = []
    for polygon in region.each():
        if polygon.is_box():
            pieces.append(polygon)
        else:
            pieces.extend(db.Polygon(box) for box in db.Region(polygon).decompose_trapezoids_to_region().each())
    return sorted(pieces, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right))


# ---------------------------------------------------------------- writer

def macro(cell, gds_path, cdl_path, site):
    layout, top, box = read_cell(gds_path, cell, LefError)
    dbu = layout.dbu
    ports, directions = read_ports(cdl_path, cell)
    pin_geometry = {port: {} for port in ports}
    obstruction = {}

    for metal, text_layer in METALS:
        region, labels = metal_shapes(layout, top, metal, text_layer)
        unknown = sorted(set(labels) - set(ports))
        if unknown:
            raise LefError(f"{cell}: labels {' '.join(unknown)} on {metal} are not ports")
        taken = db.Region()
        for port, points in labels.items():
            marks = db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in points])
            pieces = region.interacting(marks)
            if pieces.is_empty():
                raise LefError(f"{cell}: label {port} lies on no {metal}")
            pin_geometry[port][metal] = pieces
            taken += pieces
        rest = region - taken
        if not rest.is_empty():
            obstruction[metal] = rest

    unlabelled = [port for port in ports if not pin_geometry[port]]
    if unlabelled:
        raise LefError(f"{cell}: ports {' '.join(unlabelled)} have no label on metal")

    width, height = box.width() * dbu, box.height() * dbu
    lines = [
        f"MACRO {cell}",
        f"  CLASS {CLASSES.get(cell, 'CORE')} ;",
        f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
        f"  FOREIGN {cell} {box.left * dbu:.3f} {box.bottom * dbu:.3f} ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions[port]} ;")
        if port in SUPPLIES:
            lines.append(f"    USE {SUPPLIES[port]} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for metal, region in pin_geometry[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines.extend("        " + line for piece in decompose(region) for line in rect_lines(piece, dbu))
        lines.append("    END")
        lines.append(f"  END {port}")
    if obstruction:
        lines.append("  OBS")
        for metal, region in obstruction.items():
            lines.append(f"    LAYER {metal} ;")
            lines.extend("      " + line for piece in decompose(region) for line in rect_lines(piece, dbu))
        lines.append("  END")
    lines.append(f"END {cell}")
    return lines


def library(cells, gds_dir, cdl_dir, template):
    pitch = template.pitch / 1000
    height = template.height / 1000
    lines = [
        "# shade33.lef : generated by shade/lef.py from build/gds and cells/*.cdl; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {template.site}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {pitch:.3f} BY {height:.3f} ;",
        f"END {template.site}",
        "",
    ]
    for cell in cells:
        lines.extend(macro(cell, Path(gds_dir) / f"{cell}.gds", Path(cdl_dir) / f"{cell}.cdl", template.site))
        lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    from shade.cells import CELLS

    parser = argparse.ArgumentParser(description="write the shade33 LEF from the GDS")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="cells")
    parser.add_argument("--out", default="build/lef/shade33.lef")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    try:
        text = library(args.cells, args.gds, args.cdl, slice_template.load())
    except (LefError, OSError, RuntimeError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
