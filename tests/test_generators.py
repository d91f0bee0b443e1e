# ----------------------------------------------------------------------------
# test_generators.py : every cell generator against its CDL
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from shade import lef
from shade import template as slice_template
from shade.cells import CELLS, generator
from shade.layers import GDS


def read(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_same_bytes_twice(cell, template, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    generator(cell).build(template).write(first)
    generator(cell).build(template).write(second)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("cell", CELLS)
def test_one_boundary(cell, built):
    layout, top = read(built(cell), cell)
    assert top is not None
    assert db.Region(top.begin_shapes_rec(layout.layer(*GDS["prBoundary"]))).count() == 1


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_labelled(cell, built):
    layout, top = read(built(cell), cell)
    ports, _ = lef.read_ports(slice_template.ROOT / "cells" / f"{cell}.cdl", cell)
    labels = set()
    for _, text_layer in lef.METALS:
        texts = db.Texts(top.begin_shapes_rec(layout.layer(*GDS[text_layer])))
        labels.update(text.string for text in texts.each())
    assert set(ports) <= labels
