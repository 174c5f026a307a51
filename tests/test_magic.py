import subprocess

import klayout.db as db
import pytest

from winplane import layers, magic
from winplane.magic import Device, MagicError


def boxes(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*layer))).merged()
    return [polygon.bbox() for polygon in region.each()]


def test_finger_width_against_total_width(tmp_path):
    device = Device("nfet_01v8", 2.0, 1.0, 2)
    assert device.total_width == 4.0
    path = magic.draw([device], tmp_path)[device]

    diff = boxes(path, device.cell_name, layers.DIFF)
    assert len(diff) == 1
    assert diff[0].height() == 2000

    gates = db.Region(boxes(path, device.cell_name, layers.POLY)) & db.Region(diff[0])
    assert gates.count() == 2
    assert sorted(box.bbox().width() for box in gates.each()) == [1000, 1000]


def test_cache_hit_runs_no_magic(tmp_path, monkeypatch):
    device = Device("nfet_01v8", 1.0, 0.5, 2)
    first = magic.draw([device], tmp_path)[device]
    stamp = first.stat().st_mtime_ns

    def refuse(*args, **kwargs):
        raise AssertionError("Magic ran on a cache hit")

    monkeypatch.setattr(subprocess, "run", refuse)
    again = magic.draw([device], tmp_path)[device]
    assert again == first
    assert again.stat().st_mtime_ns == stamp


def test_broken_cache_entry_is_drawn_again(tmp_path):
    device = Device("nfet_01v8", 1.0, 0.5, 2)
    (tmp_path / f"{device.cell_name}.gds").write_bytes(b"")
    path = magic.draw([device], tmp_path)[device]
    assert path.stat().st_size > 0


def test_different_parameters_get_different_cells():
    assert Device("nfet_01v8", 2.0, 1.0, 2).cell_name != Device("nfet_01v8", 2.0, 1.0, 4).cell_name
    assert Device("nfet_01v8", 2.0, 1.0, 2).cell_name != Device("pfet_01v8", 2.0, 1.0, 2).cell_name


@pytest.mark.parametrize("arguments", [
    ("nfet_01v8", "2u", 1.0, 2),
    ("nfet_01v8", 2.0, float("nan"), 2),
    ("nfet_01v8", 0.3, 1.0, 2),
    ("nfet_01v8", 2.0, 0.1, 2),
    ("nfet_01v8", 2.0, 1.0, 0),
    ("nfet_01v8", 2.0, 1.0, 2.5),
    ("nfet_01v8", None, 1.0, 2),
    ("nokit_nfet", 2.0, 1.0, 2),
])
def test_garbled_parameters_fail(arguments):
    with pytest.raises(ValueError):
        Device(*arguments)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MagicError):
        magic.draw([Device("nfet_01v8", 1.5, 0.5, 2)], tmp_path)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MagicError):
        magic.draw([Device("nfet_01v8", 1.5, 0.5, 2)], tmp_path)


def test_magic_that_draws_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "GENERATORS", {**magic.GENERATORS, "nfet_01v8": "sky130_fd_pr__nokit_fet"})
    with pytest.raises(MagicError):
        magic.draw([Device("nfet_01v8", 1.5, 0.5, 2)], tmp_path)
