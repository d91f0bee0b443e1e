# ----------------------------------------------------------------------------
# test_lef.py : LEF abstracts from the GDS and the CDL
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from planted import Plant, write_cdl
from shade import lef
from shade import template as slice_template
from shade.cells import CELLS
from shade.layers import GDS
from shade.lef import LefError

CDL = slice_template.ROOT / "cells"
WIDTH = 3 * 480


def pin_blocks(lines):
    """Statements of each PIN block, by pin name, in file order."""
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if line.startswith("  PIN "):
            name = words[1]
            blocks[name] = []
        elif name and line == f"  END {name}":
            name = None
        elif name:
            blocks[name].append(" ".join(words))
    return blocks


def boundary_um(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    box = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*GDS["prBoundary"]))).bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


# ---------------------------------------------------------------- built cells

@pytest.mark.parametrize("cell", CELLS)
def test_macro(cell, built, template):
    lines = lef.macro(cell, built(cell), CDL / f"{cell}.cdl", template.site)
    ports, _ = lef.read_ports(CDL / f"{cell}.cdl", cell)
    width, height = boundary_um(built(cell), cell)

    assert f"  SIZE {width:.3f} BY {height:.3f} ;" in lines
    blocks = pin_blocks(lines)
    assert list(blocks) == ports
    assert "USE POWER ;" in blocks["VDD"]
    assert "USE GROUND ;" in blocks["VSS"]
    for port in set(ports) - {"VDD", "VSS"}:
        assert "USE SIGNAL ;" in blocks[port]


def test_library(built, template):
    folder = built(CELLS[0]).parent
    for cell in CELLS:
        built(cell)
    text = lef.library(CELLS, folder, CDL, template)
    macros = [line.split()[1] for line in text.splitlines() if line.startswith("MACRO ")]
    assert macros == CELLS
    assert f"  SIZE {template.pitch / 1000:.3f} BY {template.height / 1000:.3f} ;" in text
    assert text.endswith("END LIBRARY\n")


# ---------------------------------------------------------------- failures

def plant(folder, template, ports=("A", "VDD", "VSS"), extra_label=None, boundaries=1,
          pininfo=True, subckt=True):
    cell = Plant("plant", WIDTH, template.height)
    cell.centred_pin("A", 720, template.height // 2, 210, 290)
    if extra_label:
        cell.label(extra_label, 720, template.height // 2)
    for _ in range(boundaries - 1):
        cell.box("prBoundary", 0, 0, WIDTH, template.height)
    return cell.write(folder), write_cdl(folder, "plant", list(ports), pininfo, subckt)


def test_planted_cell_passes(tmp_path, template):
    lines = lef.macro("plant", *plant(tmp_path, template), template.site)
    assert list(pin_blocks(lines)) == ["A", "VDD", "VSS"]


@pytest.mark.parametrize("options, message", [
    ({"extra_label": "Z"},                  "labels Z on Metal1 are not ports"),
    ({"ports": ("A", "B", "VDD", "VSS")},   "ports B have no label on metal"),
    ({"pininfo": False},                    r"has no \*\.PININFO line"),
    ({"subckt": False},                     r"has no \.SUBCKT plant"),
    ({"boundaries": 2},                     "needs one prBoundary box, has 2"),
], ids=["label not a port", "port without label", "no PININFO", "no SUBCKT", "two boundaries"])
def test_planted_fault(tmp_path, template, options, message):
    gds, cdl = plant(tmp_path, template, **options)
    with pytest.raises(LefError, match=message):
        lef.macro("plant", gds, cdl, template.site)
