# ----------------------------------------------------------------------------
# tiehi.py : shade33_tiehi, constant 1 on L_HI
# ----------------------------------------------------------------------------

from shade.cells.tie import build_tie


def build(template):
    return build_tie(template, high=True)
