import importlib.util
import math
from pathlib import Path

import numpy
import pytest

PATH = Path(__file__).resolve().parents[1] / "doc/review_runs/gray_planes.py"
spec = importlib.util.spec_from_file_location("gray_planes", PATH)
gray_planes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gray_planes)

LEVEL = numpy.arange(1.0, 254.0, 0.05)


def test_prompt_decision_leaves_only_quantization():
    # the code is the last threshold above the pixel, so after the fit the error is half an LSB by hand
    codes = gray_planes.convert(LEVEL, [0.0] * 8)
    assert numpy.array_equal(codes, numpy.ceil(LEVEL).astype(int) - 1)
    assert gray_planes.worst_error(LEVEL, codes) == pytest.approx(0.5, abs=0.06)


def test_late_msb_plane_reads_the_hand_case():
    late = [0.3] * 8
    late[7] = 1.8
    assert gray_planes.convert(numpy.array([126.5]), late)[0] == 129
    assert gray_planes.convert(numpy.array([126.5]), [0.3] * 8)[0] == 126


def test_overdrive_at_the_step_and_just_past_it():
    # a pixel 1.5 LSB below threshold 128 decides there with 1.5 LSB of overdrive, not with 1.51
    decided = [0.0] * 8
    decided[7] = 1.5
    assert gray_planes.convert(numpy.array([126.5]), decided)[0] == 126
    decided[7] = 1.51
    assert gray_planes.convert(numpy.array([126.5]), decided)[0] == 129


def test_worst_error_takes_the_largest_in_either_order():
    # residuals orthogonal to 1 and to the level leave the fit on the line, so the worst is 2.5 by hand
    level = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    residual = numpy.array([2.0, -2.5, -1.0, 1.5, 0.0])
    for pattern in (residual, residual[::-1]):
        assert gray_planes.worst_error(level, level + pattern) == pytest.approx(2.5)
    assert gray_planes.worst_error(level, level) == pytest.approx(0.0, abs=1e-12)


def test_wider_spread_between_planes_is_worse():
    narrow = gray_planes.worst_over_planes(LEVEL, 0.3, 0.55)
    wide = gray_planes.worst_over_planes(LEVEL, 0.3, 0.8)
    assert narrow < wide


@pytest.mark.parametrize("level, overdrives", [
    (numpy.array([]), [0.0] * 8),
    (numpy.array([1.0, math.nan]), [0.0] * 8),
    (LEVEL, [0.0] * 7),
    (LEVEL, [0.0] * 7 + [math.inf]),
    (LEVEL, ["a"] * 8),
])
def test_garbled_conversion_input_fails(level, overdrives):
    with pytest.raises(ValueError):
        gray_planes.convert(level, overdrives)


@pytest.mark.parametrize("level, codes", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, math.nan, 3.0]),
])
def test_garbled_fit_input_fails(level, codes):
    with pytest.raises(ValueError):
        gray_planes.worst_error(level, codes)
