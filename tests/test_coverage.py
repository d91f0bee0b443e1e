# ----------------------------------------------------------------------------
# test_coverage.py : row cells named by the routed block
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from shade.block import coverage
from shade.block.coverage import BlockError

CASES = Path(__file__).parent / "cases" / "block"
ROOT  = Path(__file__).parent.parent


@pytest.fixture
def case(tmp_path):
    for name in ("row.lef", "platform.mk", "block.v"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def run(folder):
    return coverage.main(["--lef", str(folder / "row.lef"), "--platform", str(folder / "platform.mk"),
                       str(folder / "block.v")])


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- readers

def test_row_cells_are_core_macros_only():
    cells = coverage.row_cells((CASES / "row.lef").read_text())
    assert sorted(cells) == ["test_fill", "test_inv", "test_nand", "test_tie"]
    assert cells["test_fill"] == ["CORE", "SPACER"]


def test_instances_skip_comments_and_parameters():
    modules = coverage.instantiated((CASES / "block.v").read_text())
    assert {"test_tie", "test_inv", "test_nand"} <= modules
    assert "test_fill" not in modules


def test_lef_without_macro_fails():
    with pytest.raises(BlockError, match="no MACRO"):
        coverage.row_cells("VERSION 5.8 ;\nEND LIBRARY\n")


def test_macro_without_end_fails():
    with pytest.raises(BlockError, match="no END"):
        coverage.row_cells("MACRO a\n  CLASS CORE ;\nMACRO b\n  CLASS CORE ;\nEND b\n")


def test_macro_without_class_fails():
    with pytest.raises(BlockError, match="no CLASS"):
        coverage.row_cells("MACRO a\n  SIZE 1 BY 1 ;\nEND a\n")


def test_platform_without_fill_cells_fails():
    with pytest.raises(BlockError, match="FILL_CELLS"):
        coverage.fill_cells("export PLACE_SITE = test_site\n")


# ---------------------------------------------------------------- check

def test_complete_block_passes(case):
    assert run(case) == 0


def test_missing_cell_fails(case, capsys):
    edit(case / "block.v", "    test_inv  invert (.A(a), .Y(a_low));\n", "    assign a_low = ~a;\n")
    assert run(case) == 1
    assert "test_inv: not instantiated" in capsys.readouterr().err


def test_cell_only_in_comment_fails(case, capsys):
    edit(case / "block.v", "    test_tie  constant", "    // test_tie  constant")
    assert run(case) == 1
    assert "test_tie: not instantiated" in capsys.readouterr().err


def test_filler_outside_fill_cells_fails(case, capsys):
    edit(case / "platform.mk", "export FILL_CELLS = test_fill", "export FILL_CELLS = test_inv")
    assert run(case) == 1
    err = capsys.readouterr().err
    assert "test_fill: filler not in FILL_CELLS" in err


def test_fill_cell_not_in_library_fails(case, capsys):
    edit(case / "platform.mk", "test_fill", "test_fill test_fill_8")
    assert run(case) == 1
    assert "test_fill_8: in FILL_CELLS but not a row cell" in capsys.readouterr().err


def test_missing_rtl_fails(case, capsys):
    (case / "block.v").unlink()
    assert run(case) == 1
    assert "block.v" in capsys.readouterr().err


def test_garbled_lef_fails(case):
    (case / "row.lef").write_text("MACRO test_inv\n  CLASS CORE ;\n")
    assert run(case) == 1


# ---------------------------------------------------------------- the project's block

def test_island_ctrl_names_every_row_cell():
    assert coverage.main(["--lef", str(ROOT / "lef" / "shade33.lef"),
                       "--platform", str(ROOT / "block" / "platform" / "config.mk"),
                       str(ROOT / "block" / "island_ctrl" / "island_ctrl.v")]) == 0
