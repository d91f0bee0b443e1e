# ----------------------------------------------------------------------------
# fill_1.py : shade33_fill_1, one-pitch filler
# ----------------------------------------------------------------------------

from shade.draw import Slice


def build(template):
    return Slice("shade33_fill_1", 1, template)
