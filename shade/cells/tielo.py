# ----------------------------------------------------------------------------
# tielo.py : shade33_tielo, constant 0 on L_LO
# ----------------------------------------------------------------------------

from shade.cells.tie import build_tie


def build(template):
    return build_tie(template, high=False)
