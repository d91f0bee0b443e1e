# ----------------------------------------------------------------------------
# gds.py : read one cell and its boundary from GDS
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from shade.layers import GDS


def read_cell(gds_path, cell, error=RuntimeError):
    """Layout, top cell and prBoundary box; failures raise the caller's error class."""
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"GDS {path} cannot be read: {reason}") from None
    top = layout.cell(cell)
    if top is None:
        raise error(f"GDS {path} has no cell {cell}")
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*GDS["prBoundary"])))
    if boundary.count() != 1:
        raise error(f"{cell} needs one prBoundary box, has {boundary.count()}")
    return layout, top, boundary.bbox()
