import math
import os
import re
import shutil
from pathlib import Path

import pytest

from winplane.netlist import netlist
from winplane.wilson import deck_param, device_sizes, hand_ratio, netlist_ratio, ratio_error_pct

ROOT = Path(__file__).resolve().parents[1]


def need(tool):
    path = shutil.which(tool)
    if not path:
        pytest.fail(f"{tool} is not on PATH")
    return path


def wilson_netlist(folder):
    need("xschem")
    return netlist(ROOT / "xschem/wp_wilson_n.sch", folder / "wp_wilson_n.spice", subckt=True)


# Figure at the limits

@pytest.mark.parametrize("error", [2.01, -2.01])
def test_just_past_limit(error):
    hand = 2.0
    i_out = 25.0 * hand * (1 + error / 100)
    figure = ratio_error_pct(25.0, i_out, hand)
    assert figure == pytest.approx(error, abs=1e-9)
    assert abs(figure) > 2


def test_swapped_mirror_is_far_out():
    assert ratio_error_pct(25.0, 12.5, 2.0) == pytest.approx(-75.0)


# Hand ratio

def test_four_transistor_ratio():
    assert hand_ratio(4, 1, 8, 1) == 2.0


def test_three_transistor_ratio():
    # M1 drain at two gate-source drops (1.0 V), M2 at one (0.5 V), Early voltage 6 V
    assert hand_ratio(4, 1, 8, 1, vds_in=1.0, vds_out=0.5, early_v=6.0) == pytest.approx(13 / 7)


@pytest.mark.parametrize("arguments", [
    (None, 1, 8, 1), ("4", 1, 8, 1), (4, math.nan, 8, 1), (4, 1, math.inf, 1),
    (4, 1, 8, 0), (-4, 1, 8, 1), (True, 1, 8, 1),
])
def test_garbled_sizes_raise(arguments):
    with pytest.raises(ValueError):
        hand_ratio(*arguments)


@pytest.mark.parametrize("drain", [
    {"vds_in": 1.0}, {"vds_in": 1.0, "vds_out": 0.5}, {"early_v": 6.0},
    {"vds_in": 1.0, "vds_out": 0.0, "early_v": 6.0}, {"vds_in": "1.0", "vds_out": 0.5, "early_v": 6.0},
])
def test_partial_or_garbled_drain_raises(drain):
    with pytest.raises(ValueError):
        hand_ratio(4, 1, 8, 1, **drain)


@pytest.mark.parametrize("currents", [(0, 50, 2), (25, None, 2), (25, 50, math.nan), ("25", 50, 2), (25, -50, 2)])
def test_garbled_currents_raise(currents):
    with pytest.raises(ValueError):
        ratio_error_pct(*currents)


def test_sizes_missing_from_netlist_raise():
    with pytest.raises(ValueError):
        device_sizes(".subckt other A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4\n.ends\n")
    with pytest.raises(ValueError):
        netlist_ratio(".subckt wp_wilson_n IIN IOUT VSS\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4\n.ends\n")


# Bench against schematic

def test_bench_holds_hand_ratio_of_schematic(tmp_path):
    cell = wilson_netlist(tmp_path)
    bench = netlist(ROOT / "xschem/wilson_tb.sch", tmp_path / "wilson.spice")

    sizes = device_sizes(cell)
    assert (sizes["M1"]["w"] * sizes["M1"]["m"], sizes["M2"]["w"] * sizes["M2"]["m"]) == (4, 8)
    assert deck_param(bench, "hand_ratio") == pytest.approx(netlist_ratio(cell), rel=1e-12)


# Second simulation

def test_simulated_ratio_of_schematic(tmp_path, ngspice):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    assert models.is_file(), f"no models at {models}"
    cell = wilson_netlist(tmp_path)

    (tmp_path / "mirror.spice").write_text(f"""* Wilson mirror at tt, 27 C, 25 nA in, output at 0.9 V
.lib {models} tt
.include {cell}
.temp 27
Vsupply vdd 0 1.8
Iin vdd iin 25n
Vout iout 0 0.9
x1 iin iout 0 wp_wilson_n
.control
op
let iout_a = -i(vout)
print iout_a
.endc
.end
""")
    printed = ngspice(tmp_path, "mirror.spice")

    found = re.search(r"(?m)^iout_a\s*=\s*(\S+)", printed)
    assert found, printed[-2000:]
    ratio = float(found[1]) / 25e-9
    assert ratio == pytest.approx(netlist_ratio(cell), rel=0.03)
