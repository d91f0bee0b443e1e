# ----------------------------------------------------------------------------
# test_template.py : slice template geometry against the rules
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from shade import template as slice_template
from shade.cells import CELLS
from shade.layers import GDS
from shade.template import TemplateError

TIE_HALF = 150


# ---------------------------------------------------------------- height

def test_height(template):
    assert template.height % 420 == 0
    assert 4620 <= template.height <= 5460


def test_vertical_stack(template):
    r = template.rules
    assert template.tie_activ // 2 == TIE_HALF
    assert template.n_bottom == TIE_HALF + r.nm("pSD.c1") + r.nm("pSD.j1")
    assert template.height - template.p_top == TIE_HALF + r.nm("pSD.d1") + r.nm("pSD.i1")
    assert template.p_bottom - template.n_top == r.nm("NW.d1") + r.nm("NW.c1")
    assert template.n_bottom < template.n_top < template.p_bottom < template.p_top


# ---------------------------------------------------------------- width

@pytest.mark.parametrize("cell", CELLS)
def test_cell_width_in_pitches(cell, built, template):
    layout = db.Layout()
    layout.read(str(built(cell)))
    boundary = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*GDS["prBoundary"])))
    assert boundary.bbox().width() % template.pitch == 0
    assert boundary.bbox().width() > 0


# ---------------------------------------------------------------- tie pSD

@pytest.mark.parametrize("pitches, extension", [(1, 110), (2, 30), (3, 30), (6, 30)])
def test_psd_tie_extension(template, pitches, extension):
    assert template.psd_tie_extension(pitches) == extension
    width = template.width(pitches) + 2 * extension
    assert width * 2 * template.psd_tie_top >= template.rules.um("pSD.k") * 1e6


# ---------------------------------------------------------------- failures

def test_missing_template(tmp_path, template):
    with pytest.raises(TemplateError, match="does not exist"):
        slice_template.load(tmp_path / "absent.toml", template.rules)


def test_garbled_template(tmp_path, template):
    path = tmp_path / "template.toml"
    path.write_text('[site]\nname = "shade33_site"\npitch = \n')
    with pytest.raises(TemplateError, match="incomplete or garbled"):
        slice_template.load(path, template.rules)


def with_value(tmp_path, key, value):
    """A copy of the template with one key set to a new value."""
    path = tmp_path / "template.toml"
    lines = slice_template.TEMPLATE.read_text().splitlines()
    lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_incomplete_template(tmp_path, template):
    path = tmp_path / "template.toml"
    path.write_text(slice_template.TEMPLATE.read_text().replace("[pin]", "[pins]"))
    with pytest.raises(TemplateError, match="incomplete or garbled"):
        slice_template.load(path, template.rules)


def test_row_n_leaves_no_pmos_row(tmp_path, template):
    gap = template.p_bottom - template.n_top
    rows = template.p_top - template.n_bottom - gap
    path = with_value(tmp_path, "row_n", f"{rows / 1000:.3f}")
    with pytest.raises(TemplateError, match="does not fit"):
        slice_template.load(path, template.rules)


@pytest.mark.parametrize("key, value, message", [
    ("tracks", '"11"',  "is not a positive"),
    ("tracks", "11.0",  "is not a positive"),
    ("pitch",  "true",  "is not a positive"),
    ("pitch",  "0",     "is not a positive"),
    ("length", "0.445", "gate length"),
])
def test_wrong_value(tmp_path, template, key, value, message):
    with pytest.raises(TemplateError, match=message):
        slice_template.load(with_value(tmp_path, key, value), template.rules)
