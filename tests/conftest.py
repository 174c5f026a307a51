import os
import shutil
import subprocess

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


@pytest.fixture(scope="session")
def ngspice():
    """Runs one deck in its folder and returns what ngspice printed; a failed run fails the test."""
    path = shutil.which("ngspice")
    if not path:
        pytest.fail("ngspice is not on PATH")

    def run(folder, deck):
        # The kit's models need the nf and W convention of HSPICE, which only an init file can select.
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
        done = subprocess.run([path, "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=300)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        return done.stdout

    return run


@pytest.fixture(scope="session")
def tile_at_tt(tmp_path_factory):
    """The tile and the conversion bench netlisted once, and the bench's noise run at tt."""
    from pathlib import Path

    from winplane import conversion
    from winplane.netlist import netlist

    root = Path(__file__).resolve().parent.parent
    folder = tmp_path_factory.mktemp("tile_at_tt")
    cells = netlist(root / "xschem/mcbs_tile.sch", folder / "cells.spice", subckt=True)
    bench = netlist(root / "xschem/conversion_tb.sch", folder / "bench.spice")
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      ".temp 27\n.param vdd=1.8\n.option seed=1\n")
    run = conversion.Run(header, cells, bench, folder / "run", 1.8)
    run.prepare()
    return cells, bench, run.noise()
