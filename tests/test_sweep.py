import subprocess
import sys
from pathlib import Path

import pytest

from winplane.sweep import interpolate, limits, main, output_resistance, ratio_error, read_sweep, window

ROOT = Path(__file__).resolve().parents[1]
LIMITS = '[[spec]]\nname = "wilson_ratio"\nmin = -2\nmax = 2\n'


def write_sweep(path, columns):
    names = list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + "".join(f"{value:.10e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def currents(errors, in_a=25e-9, hand=2.0):
    return [in_a] * len(errors), [in_a * hand * (1 + error / 100) for error in errors]


@pytest.fixture
def limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run whose error is 8 % per volt through zero at 0.52 V, so the limits fall at 0.27 V and 0.77 V."""
    out_v = [index * 0.05 for index in range(21)]
    in_a, out_a = currents([8 * (volts - 0.52) for volts in out_v])
    in_v = [0.6 + 0.1 * volts for volts in out_v]
    write_sweep(tmp_path / "sweep.txt", {"v-sweep": out_v, "out_v": out_v, "in_a": in_a, "out_a": out_a, "in_v": in_v})
    (tmp_path / "run.sp").write_text("* mirror bench\n.param hand_ratio=2\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# Limits

@pytest.mark.parametrize("in_a", [25e-9, 5e-9, 100e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_limit(sign, in_a):
    in_a, out_a = currents([0.0, sign * 1.999, sign * 2.001], in_a)
    low_v, high_v = window([0.0, 0.1, 0.2], ratio_error(in_a, out_a, 2.0), -2, 2)
    # 1.999 % is inside and 2.001 % outside, so the edge falls halfway between them
    assert (low_v, high_v) == pytest.approx((0.0, 0.15))


def test_real_limits_file():
    assert limits(ROOT / "signoff/primitives.limits.toml", "wilson_ratio") == (-2.0, 2.0)


# Window

def test_edge_interpolation():
    assert window([0.10, 0.15, 0.20], [3, 1, 0.5], -2, 2) == pytest.approx((0.125, 0.20))


def test_better_window_first():
    out_v = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert window(out_v, [1.5, 0.0, 8, 1.0, 0.5], -2, 2) == pytest.approx((0.0, 0.125))


def test_better_window_last():
    out_v = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert window(out_v, [0.5, 1.0, -8, 0.0, 1.5], -2, 2) == pytest.approx((0.275, 0.4))


def test_tie_takes_first():
    assert window([0.0, 0.1, 0.2], [0.5, 5, -0.5], -2, 2) == pytest.approx((0.0, 0.1 * 1.5 / 4.5))


def test_window_runs_to_both_ends():
    assert window([0.2, 0.3, 0.4], [-1.9, 0, 1.9], -2, 2) == (0.2, 0.4)


def test_no_window():
    with pytest.raises(ValueError, match="no window"):
        window([0.0, 0.1, 0.2], [3, 2.5, -4], -2, 2)


# Output resistance

@pytest.mark.parametrize("slope", [1 / 2e9, -1 / 2e9])
def test_rout_of_straight_line(slope):
    out_v = [index * 0.005 for index in range(361)]
    out_a = [50e-9 + slope * volts for volts in out_v]
    assert min(out_a) > 0
    assert output_resistance(out_v, out_a) == pytest.approx(2.0)


def test_flat_current_fails():
    with pytest.raises(ValueError, match="flat"):
        output_resistance([index * 0.05 for index in range(21)], [50e-9] * 21)


def test_coarse_sweep_fails():
    with pytest.raises(ValueError, match="straddle"):
        output_resistance([0.0, 0.5, 1.0], [40e-9, 50e-9, 60e-9])


def test_in_v_interpolation():
    assert interpolate([0.0, 0.1, 0.2], [0.6, 0.62, 0.7], 0.15) == pytest.approx(0.66)
    assert interpolate([0.0, 0.1, 0.2], [0.6, 0.62, 0.7], 0.2) == pytest.approx(0.7)


# Garbled inputs

HEADER = " out_v in_a out_a\n"
GOOD = " 0.0 2.5e-08 5e-08\n 0.1 2.5e-08 5e-08\n 0.2 2.5e-08 5e-08\n"


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + " 0.0 2.5e-08 5e-08\n 0.1 2.5e-08 5e-08\n",
    HEADER + GOOD + " 0.3 2.5e-08 5.0x-08\n",
    HEADER + GOOD + " 0.3 2.5e-08\n",
    HEADER + GOOD + " 0.3 2.5e-08 5e-08 1.0\n",
    " out_v in_a\n 0.0 2.5e-08\n 0.1 2.5e-08\n 0.2 2.5e-08\n",
    HEADER + GOOD + " 0.3 2.5e-08 nan\n",
    HEADER + GOOD + " 0.3 inf 5e-08\n",
    HEADER + GOOD + " 0.2 2.5e-08 5e-08\n",
    HEADER + GOOD + " 0.3 0.0 5e-08\n",
    HEADER + GOOD + " 0.3 -2.5e-08 5e-08\n",
], ids=["empty", "header only", "two rows", "garbled number", "short row", "long row", "missing column",
        "nan", "inf", "out_v not rising", "zero in_a", "negative in_a"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_good_sweep_reads(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(HEADER + GOOD)
    assert read_sweep(path) == {"out_v": [0.0, 0.1, 0.2], "in_a": [2.5e-8] * 3, "out_a": [5e-8] * 3}


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "switch_injection"\nmin = -2\nmax = 2\n',
    '[[spec]]\nname = "wilson_ratio"\nmax = 2\n',
    '[[spec]]\nname = "wilson_ratio"\nmin = -2\n',
    '[[spec]]\nname = "wilson_ratio"\nmin = "-2"\nmax = 2\n',
    '[[spec]]\nname = "wilson_ratio"\nmin = 2\nmax = -2\n',
    '[[spec]\nname = "wilson_ratio"\n',
], ids=["missing row", "missing min", "missing max", "text min", "min above max", "broken toml"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        limits(path, "wilson_ratio")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        limits(tmp_path / "limits.toml", "wilson_ratio")


# Command line

def test_main_prints_figures(run_folder, limits_file, capsys):
    assert main(["--limits", str(limits_file)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "window_low_v = 0.27",
        "window_high_v = 0.77",
        "in_v_at_low_v = 0.627",
        "rout_dc_gohm = 0.25",
    ]


def test_main_without_in_v(tmp_path, limits_file, capsys):
    out_v = [index * 0.05 for index in range(21)]
    in_a, out_a = currents([8 * (volts - 0.52) for volts in out_v])
    data = write_sweep(tmp_path / "other.txt", {"out_v": out_v, "in_a": in_a, "out_a": out_a})
    deck = tmp_path / "other.sp"
    deck.write_text(".param hand_ratio=2\n")
    assert main(["--data", str(data), "--deck", str(deck), "--limits", str(limits_file)]) == 0
    assert [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()] == [
        "window_low_v", "window_high_v", "rout_dc_gohm"]


def test_main_without_signoff_dir(limits_file, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--limits", str(limits_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sweep: error:")


def test_main_missing_hand_ratio(run_folder, limits_file, capsys):
    (run_folder / "run.sp").write_text("* mirror bench\n.param iin=25n\n.end\n")
    assert main(["--limits", str(limits_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sweep: error:") and "hand_ratio" in captured.err


def test_main_no_window(run_folder, limits_file, capsys):
    (run_folder / "run.sp").write_text(".param hand_ratio=1\n")
    assert main(["--limits", str(limits_file)]) == 1
    assert "no window" in capsys.readouterr().err


def test_main_missing_row(run_folder, limits_file, capsys):
    assert main(["--limits", str(limits_file), "--row", "mirror_ratio"]) == 1
    assert capsys.readouterr().err.startswith("sweep: error:")


def test_main_bad_option(run_folder, capsys):
    assert main(["--window", "1"]) == 1
    assert capsys.readouterr().err.startswith("sweep: error:")


def test_module_with_real_limits(run_folder):
    done = subprocess.run([sys.executable, "-m", "winplane.sweep"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:2] == ["window_low_v = 0.27", "window_high_v = 0.77"]
