# ----------------------------------------------------------------------------
# conftest.py : shared fixtures of the shade33 unit tests
# ----------------------------------------------------------------------------

import pytest

from shade import template as slice_template
from shade.cells import generator


@pytest.fixture(scope="session")
def template():
    return slice_template.load()


@pytest.fixture(scope="session")
def built(template, tmp_path_factory):
    """GDS path of a cell, written once a session by its generator."""
    folder = tmp_path_factory.mktemp("gds")
    paths = {}

    def build(cell):
        if cell not in paths:
            path = folder / f"{cell}.gds"
            generator(cell).build(template).write(path)
            paths[cell] = path
        return paths[cell]

    return build
