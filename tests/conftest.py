import pytest

from winplane import primitives
from winplane.cells import ARRAYS, CELLS


@pytest.fixture(scope="session")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="session")
def built(tmp_path_factory, cache):
    """Every signed-off cell, built once into a scratch folder with its own device cache."""
    out = tmp_path_factory.mktemp("gds")
    paths = {name: primitives.assemble(plan(), out, cache) for name, plan in CELLS.items()}
    for name, tile in ARRAYS.items():
        paths[name] = primitives.array_2x2(name, tile(), out, cache)
    return paths
