import math
import re

import pytest

from winplane.pelgrom import (PelgromError, current_sigma_pct, difference_sigma, finger_sigma, geometry_factor,
                              matching_constant, models_folder, vt_sigma)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NOKIT = "sky130_fd_pr__nokit_01v8"


def block(text, device):
    start = text.index(f".subckt  {device}  ")
    end = text.index(f".ends {device}\n", start)
    return text[start:text.index("\n", end) + 1]


def edit(text, old, new):
    assert text.count(old) == 1, f"the kit text has changed, {old!r} is not found exactly once"
    return text.replace(old, new)


@pytest.fixture
def kit_copy(tmp_path):
    """Cut-down copy of the kit's continuous models, holding only the 1.8 V nfet and pfet."""
    real = models_folder()
    fet = (real / "models_fet.spice").read_text()
    (tmp_path / "models_fet.spice").write_text(block(fet, NFET) + block(fet, PFET))
    (tmp_path / "models_global.spice").write_text((real / "models_global.spice").read_text())
    return tmp_path


def garble(folder, name, old, new):
    path = folder / name
    path.write_text(edit(path.read_text(), old, new))
    return path


# Hand figures

def test_nfet_by_hand():
    hand = 3.356e-3 * (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 2 + 0.999) / math.sqrt(2)
    assert vt_sigma(NFET, 2, 1) == pytest.approx(hand, rel=1e-12)


def test_pfet_by_hand():
    assert vt_sigma(PFET, 4, 2) == pytest.approx(5.856e-3 / math.sqrt(8), rel=1e-12)


def test_mult_divides_like_area():
    assert vt_sigma(NFET, 2, 1, mult=4) == pytest.approx(vt_sigma(NFET, 2, 1) / 2, rel=1e-12)


def test_four_fingers_halve_sigma():
    assert finger_sigma(NFET, 2, 1, 4) == pytest.approx(vt_sigma(NFET, 2, 1) / 2, rel=1e-12)


def test_difference_and_current():
    assert difference_sigma(3e-3, 4e-3) == pytest.approx(5e-3, rel=1e-12)
    assert current_sigma_pct(1e-3, 0.038) == pytest.approx(100 / 38, rel=1e-12)


def test_cut_down_copy_matches_kit(kit_copy):
    assert vt_sigma(NFET, 2, 1, folder=kit_copy) == vt_sigma(NFET, 2, 1)
    assert vt_sigma(PFET, 4, 2, folder=kit_copy) == vt_sigma(PFET, 4, 2)


# Kit errors

def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PelgromError, match="PDK_ROOT"):
        vt_sigma(NFET, 2, 1)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PelgromError, match="missing"):
        models_folder()


def test_device_not_in_kit_fails():
    with pytest.raises(ValueError, match=NOKIT):
        matching_constant(NOKIT)
    with pytest.raises(ValueError, match=NOKIT):
        geometry_factor(NOKIT, 2, 1)


def test_other_delvto_form_fails(kit_copy):
    text = (kit_copy / "models_fet.spice").read_text()
    swx_vth = re.search(r"^\+ swx_vth = \{.*AGAUSS.*\}\n", text, re.MULTILINE)[0]
    text = edit(text, swx_vth, "")
    text = edit(text, "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}",
                "delvto = {swx_vth}")
    path = kit_copy / "models_fet.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(f"{path}: {NFET}")):
        vt_sigma(NFET, 2, 1, folder=kit_copy)


# Each edit breaks one thing that the hand figure reads: a commented delvto, a mismatch term inside
# the product, a missing constant and a name other than w and l in the factor.
@pytest.mark.parametrize("name, old, new, device", [
    ("models_fet.spice", "+ delvto = {swx_vth*", "* + delvto = {swx_vth*", NFET),
    ("models_fet.spice", "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*", "*sw_mm_vth0_sky130_fd_pr__pfet_01v8*", PFET),
    ("models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n", "", NFET),
    ("models_fet.spice", "(0.008*8/l+0.992)", "(0.008*8/x+0.992)", NFET),
])
def test_garbled_kit_fails(kit_copy, name, old, new, device):
    path = garble(kit_copy, name, old, new)
    with pytest.raises(ValueError, match=re.escape(f"{path}: {device}")):
        vt_sigma(device, *((2, 1) if device == NFET else (4, 2)), folder=kit_copy)


# Argument errors

@pytest.mark.parametrize("value", [0, -1, math.inf, math.nan])
@pytest.mark.parametrize("name", ["w", "l", "mult"])
def test_bad_size_fails(name, value):
    sizes = {"w": 2, "l": 1, "mult": 1, name: value}
    with pytest.raises(ValueError, match=name):
        vt_sigma(NFET, **sizes)


@pytest.mark.parametrize("fingers", [0, -2, 1.5])
def test_bad_finger_count_fails(fingers):
    with pytest.raises(ValueError):
        finger_sigma(NFET, 2, 1, fingers)


@pytest.mark.parametrize("sigmas", [(3e-3,), (3e-3, -4e-3), (3e-3, math.nan)])
def test_bad_difference_fails(sigmas):
    with pytest.raises(ValueError):
        difference_sigma(*sigmas)


@pytest.mark.parametrize("slope", [0, -0.038, math.inf])
def test_bad_slope_fails(slope):
    with pytest.raises(ValueError, match="slope"):
        current_sigma_pct(1e-3, slope)
