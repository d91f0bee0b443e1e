# ----------------------------------------------------------------------------
# fill_2.py : shade33_fill_2, two-pitch filler
# ----------------------------------------------------------------------------

from shade.draw import Slice


def build(template):
    return Slice("shade33_fill_2", 2, template)
