# ----------------------------------------------------------------------------
# cells : one generator module a cell
# ----------------------------------------------------------------------------

import importlib

CELLS = [
    "shade33_inv_1",
    "shade33_nand2_1",
    "shade33_buf_1",
    "shade33_tiehi",
    "shade33_tielo",
    "shade33_fill_1",
    "shade33_fill_2",
    "shade33_dlat_1",
]


def generator(cell):
    if cell not in CELLS:
        raise KeyError(f"no generator for {cell}")
    return importlib.import_module(f"shade.cells.{cell.removeprefix('shade33_')}")
