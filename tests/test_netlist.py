import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_netlist(*args, home):
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run([sys.executable, "-m", "winplane.netlist", *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=180)


def test_wilson_subckt(tmp_path):
    output = tmp_path / "netlist" / "wp_wilson_n.spice"

    # An empty HOME, as in CI
    done = run_netlist(ROOT / "xschem/wp_wilson_n.sch", output, "--subckt", home=tmp_path / "home")
    assert done.returncode == 0, done.stderr

    text = re.sub(r"\n\+", " ", output.read_text())
    assert re.search(r"(?m)^\.subckt wp_wilson_n IIN IOUT VSS\s*$", text)
    devices = {words[0]: words for words in map(str.split, text.split("\n")) if words and words[0].startswith("XM")}
    expected = {
        "XM1": ("MID GATE VSS VSS", "W=4", "nf=2", "mult=1"),
        "XM2": ("GATE GATE VSS VSS", "W=4", "nf=2", "mult=2"),
        "XM3": ("IOUT IIN GATE VSS", "W=4", "nf=2", "mult=2"),
        "XM4": ("IIN IIN MID VSS", "W=4", "nf=2", "mult=1"),
    }
    assert sorted(devices) == sorted(expected)
    for name, (nets, width, fingers, units) in expected.items():
        words = devices[name]
        assert " ".join(words[1:5]) == nets, name
        assert words[5] == "sky130_fd_pr__nfet_01v8", name
        assert {"L=1", width, fingers, units} <= set(words), name


def test_missing_schematic_fails(tmp_path):
    output = tmp_path / "none.spice"
    done = run_netlist(tmp_path / "none.sch", output, "--subckt", home=tmp_path)
    assert done.returncode != 0
    assert "no such schematic" in done.stderr
    assert not output.exists()


def test_missing_xschem_fails(tmp_path):
    environment = dict(os.environ, HOME=str(tmp_path), PATH="")
    output = tmp_path / "wp_wilson_n.spice"
    done = subprocess.run([sys.executable, "-m", "winplane.netlist", str(ROOT / "xschem/wp_wilson_n.sch"), str(output)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "xschem is not on PATH" in done.stderr
    assert not output.exists()
