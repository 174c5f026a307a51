import math
import re
from pathlib import Path

import numpy as np
import pytest

from winplane import conversion
from winplane.conversion import (BESIDE, CODES, COLUMNS, ENDS, ROWS, T_C, TILES, ConversionError, Tile, binary,
                                 bench_body, fit, gray, noise_sources, read_codes, schedule, stimulus, thresholds,
                                 worst)

VDD = 1.62
VAZ = VDD / 2 - 0.18


# Gray code

def test_gray_decode_matches_a_hand_worked_code():
    # 0110 0000: b7 = 0, b6 = 0 ^ 1 = 1, b5 = 1 ^ 1 = 0, and the rest stay 0, so 0100 0000
    assert binary(0b01100000) == 64
    # the design review's late MSB: 126 is Gray 0100 0001, and a one in bit 7 reads 129
    assert gray(126) == 0b01000001
    assert binary(0b11000001) == 129


def test_gray_round_trip_and_range():
    assert [binary(gray(code)) for code in range(CODES)] == list(range(CODES))
    for garbled in (-1, CODES):
        with pytest.raises(ConversionError):
            binary(garbled)


def test_each_plane_changes_at_its_own_thresholds():
    assert thresholds(7) == [128]
    assert thresholds(6) == [64, 192]
    assert thresholds(0) == list(range(1, CODES, 2))
    assert sum(len(thresholds(bit)) for bit in range(8)) == 255
    with pytest.raises(ConversionError):
        thresholds(8)


# stimulus against an ideal comparator

def _pwl(text, name):
    found = re.search(rf"(?m)^{name} \S+ 0 pwl\(([^)]*)\)", text)
    assert found, name
    values = [float(item) for item in found[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def _ideal_code(v5, text, plan):
    """What an ideal comparator and latch store: BITX at the end of the last comparison with RAMP above V5."""
    ramp_t, ramp_v = _pwl(text, "Vramp")
    bitx_t, bitx_v = _pwl(text, "Vbitx")
    gray_code = 0
    for plane in plan.planes:
        bit = 0
        for time, _ in plane.steps:
            if np.interp(time + T_C / 2, ramp_t, ramp_v) > v5:
                bit = int(np.interp(time + 0.95 * T_C, bitx_t, bitx_v) > VDD / 2)
        gray_code |= bit << plane.bit
    return binary(gray_code)


def test_the_ramp_is_ratiometric():
    # 0.38 V of pixel times 5 / 5.3, over 256
    assert conversion.lsb_of(1.62) == pytest.approx(1.4004e-3, rel=1e-3)
    assert conversion.lsb_of(1.98) == pytest.approx(2.0637e-3, rel=1e-3)
    # the last code's threshold leaves the pixel at 0.25 V at every supply
    for vdd in (1.62, 1.8, 1.98):
        vaz = vdd / 2 - 0.18
        assert vaz - 256 * conversion.lsb_of(vdd) / conversion.SHARE == pytest.approx(0.25)
    with pytest.raises(ConversionError):
        conversion.lsb_of(0.8)


def test_ideal_comparator_reads_every_code_from_the_sources():
    plan = schedule()
    text = stimulus(VDD, plan)
    for code in range(CODES):
        # code n lies between thresholds n + 1 and n, V_az - (n + 2) LSB to V_az - (n + 1) LSB
        for inside in (0.1, 0.5, 0.9):
            lsb = conversion.lsb_of(VDD)
            v5 = VAZ - (code + 1 + inside) * lsb if code else VAZ - 0.5 * lsb
            assert _ideal_code(v5, text, plan) == code
    # a dark pixel, and one saturated below the window
    assert _ideal_code(VAZ, text, plan) == 0
    assert _ideal_code(-0.3, text, plan) == CODES - 1


def test_bitx_waits_for_the_decision():
    plan = schedule()
    bitx_t, bitx_v = _pwl(stimulus(VDD, plan), "Vbitx")
    for plane in plan.planes:
        for time, _ in plane.steps:
            before = np.interp(time - 0.01e-6, bitx_t, bitx_v)
            assert np.interp(time + conversion.BITX_DELAY - 0.01e-6, bitx_t, bitx_v) == before


def test_sources_hold_ramp_and_bitx_while_rows_are_read():
    plan = schedule()
    text = stimulus(VDD, plan)
    ramp_t, ramp_v = _pwl(text, "Vramp")
    bitx_t, bitx_v = _pwl(text, "Vbitx")
    for plane in plan.planes:
        last = plane.steps[-1][0] + 0.95 * T_C
        for row in range(ROWS):
            rwl_t, rwl_v = _pwl(text, f"Vrwl{row}")
            assert np.interp(plane.reads[row], rwl_t, rwl_v) == 0
            assert np.interp(plane.reads[row], ramp_t, ramp_v) == pytest.approx(np.interp(last, ramp_t, ramp_v))
            assert np.interp(plane.reads[row], bitx_t, bitx_v) == pytest.approx(np.interp(last, bitx_t, bitx_v))
            for other in set(range(ROWS)) - {row}:
                other_t, other_v = _pwl(text, f"Vrwl{other}")
                assert np.interp(plane.reads[row], other_t, other_v) == pytest.approx(VDD)
    assert plan.stop == pytest.approx(conversion.PLANES_START + 263 * T_C + 8 * ROWS * conversion.T_ROW)


def test_range_ends_sit_in_the_last_row():
    tiles = len(BESIDE) + len(ENDS)
    assert tiles == TILES
    saturated = [len(BESIDE) + index for index, (_, code) in enumerate(ENDS) if code == CODES - 1]
    assert {index // COLUMNS for index in saturated} == {ROWS - 1}


# reading the bitlines

def _reads(codes, vdd=VDD):
    values = {}
    for index, code in enumerate(codes):
        row, column = divmod(index, COLUMNS)
        for bit in range(8):
            values[f"b{bit}_{row}_{column}"] = 0.02 if (gray(code) >> bit) & 1 else vdd - 0.01
    return values


def test_bitlines_decode_to_codes():
    codes = [0, 1, 63, 64, 127, 128, 129, 191, 192, 200, 254, 255, 3, 5, 77, 160]
    assert read_codes(_reads(codes), VDD) == (codes, 0)


def test_a_weak_read_is_decided_at_half_vdd_and_counted():
    values = _reads([0] * TILES)
    values["b0_1_3"] = 0.45 * VDD
    codes, weak = read_codes(values, VDD)
    assert codes[7] == 1 and weak == 1
    values["b0_1_3"] = 0.55 * VDD
    assert read_codes(values, VDD) == ([0] * TILES, 1)


def test_a_missing_plane_fails():
    values = _reads(list(range(TILES)))
    del values["b3_2_1"]
    with pytest.raises(ConversionError, match="plane 3"):
        read_codes(values, VDD)


def test_a_garbled_bit_fails():
    values = _reads(list(range(TILES)))
    for garbled in (float("nan"), 1.4 * VDD, -0.4 * VDD):
        values["b5_0_2"] = garbled
        with pytest.raises(ConversionError, match="outside the rails"):
            read_codes(values, VDD)


# fit and worst error

def test_fit_matches_hand_numbers():
    line = fit([0, 1, 2, 3], [1, 3, 5, 7])
    assert (line.slope, line.offset) == pytest.approx((2, 1))
    assert line.inverse(4) == pytest.approx(1.5)


def _errors(codes):
    levels = np.arange(len(codes), dtype=float)
    line = fit(levels, codes)
    return np.asarray(codes) - line(levels)


def test_an_error_just_past_one_lsb_is_reported_past_it():
    # sixteen levels on a line of slope 12, one code moved by enough to leave it 1.02 LSB off the new fit
    codes = 10 + 12 * np.arange(16, dtype=float)
    shift = 1.02 / (1 - 1 / 16 - (7.5 - 8) ** 2 / np.sum((np.arange(16) - 7.5) ** 2))
    codes[8] += shift
    assert worst(_errors(codes)) == pytest.approx(1.02, abs=1e-9)
    codes[8] -= 2 * shift
    assert worst(_errors(codes)) == pytest.approx(-1.02, abs=1e-9)


def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.3, -0.7]) == -0.7
    assert worst([-0.7, 0.3]) == -0.7
    assert worst([0.7, -0.3]) == 0.7
    assert worst([-0.3, 0.7]) == 0.7
    with pytest.raises(ConversionError):
        worst([])
    with pytest.raises(ConversionError):
        worst([0.2, float("nan")])


def test_fit_refuses_garbled_levels():
    with pytest.raises(ConversionError):
        fit([1, 2], [3, 4])
    with pytest.raises(ConversionError):
        fit([1, 2, 3], [3, 4])
    with pytest.raises(ConversionError):
        fit([1, 1, 1], [3, 4, 5])
    with pytest.raises(ConversionError):
        fit([1, 2, float("nan")], [3, 4, 5])


# noise sources

def test_noise_sources_from_the_printed_figures():
    values = {"white_nv": 600.0, "az_uv": 130.0, "across_uv": 80.0, "v5_uv": 160.0}
    noise = noise_sources(values)
    assert noise["nz_rms"] == pytest.approx(600e-9 * math.sqrt(1 / (2 * T_C)))
    assert noise["sig_az"] == pytest.approx(130e-6)
    assert noise["sig_kt"] == pytest.approx(80e-6 * 5 / 5.3)


def test_the_autozero_sample_is_read_on_the_held_charge():
    # 0.3 pF of C_5 against 5 pF of pixel
    line = conversion.held_charge()
    weights = [float(value) for value in re.findall(r"\(?([0-9.]+) \* v\(", line)]
    assert weights == pytest.approx([0.3 / 5.3, 5 / 5.3], rel=1e-5)
    assert "v(xs0.xdut.x1.v5)" in line and "v(xs0.pd0)" in line
    assert "noise v(held)" in conversion.NOISE_CONTROL


@pytest.mark.parametrize("broken", [{"white_nv": 600.0, "az_uv": 130.0, "v5_uv": 160.0},
                                    {"white_nv": 600.0, "az_uv": 130.0, "across_uv": 80.0},
                                    {"white_nv": 600.0, "az_uv": -1.0, "across_uv": 80.0, "v5_uv": 160.0},
                                    {"white_nv": float("nan"), "az_uv": 130.0, "across_uv": 80.0, "v5_uv": 160.0}])
def test_missing_or_garbled_noise_fails(broken):
    with pytest.raises(ConversionError):
        noise_sources(broken)


# bench deck

def _cells():
    return ".subckt mcbs_tile A B\nR1 A B 1\n.ends\n.subckt mcbs_core A\n.ends\n"


def _bench():
    return ("** title\n.lib /kit/models tt\nxs15 RAMP BITX conversion_site\n.subckt conversion_site A\nxdut A mcbs_tile\n"
            ".ends\n.subckt mcbs_tile A B\nR9 A B 9\n.ends\n.end\n")


def test_bench_body_drops_models_and_the_given_cells():
    body = bench_body(_bench(), _cells())
    assert ".lib" not in body and "R9" not in body and ".end\n" not in body
    assert ".subckt conversion_site A" in body and "xs15 RAMP" in body


@pytest.mark.parametrize("change", [lambda text: text.replace("xs15", "xs14"),
                                    lambda text: text + ".control\ntran 1u 1m\n.endc\n",
                                    lambda text: text.replace(".ends\n.subckt mcbs_tile A B\nR9 A B 9\n.ends",
                                                              ".ends\n.subckt mcbs_tile A B\nR9 A B 9\n")])
def test_a_garbled_bench_fails(change):
    with pytest.raises(ConversionError):
        bench_body(change(_bench()), _cells())


def test_empty_cells_fail():
    with pytest.raises(ConversionError):
        bench_body(_bench(), "* nothing\n")


def test_parameters_set_the_range_ends():
    tiles = [Tile() for _ in range(TILES - 1)] + [Tile(forced=-0.3, stored=1.12)]
    text = conversion.parameters(tiles, {"sig_az": 1e-4, "sig_kt": 6e-5, "nz_rms": 1e-4})
    assert ".param i15=0 f15=1 v15=-0.3" in text
    assert "v(xs15.xdut.x1.st)=1.12" in text
    assert "v(xs3.xdut.x1.st)" not in text


def test_the_deck_autozeroes_from_the_clamp_for_300_us(tmp_path, monkeypatch):
    for name, content in (("header", ".param vdd=1.62\n"), ("cells", _cells()), ("bench", _bench())):
        Path(tmp_path, f"{name}.spice").write_text(content)
    run = conversion.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "bench.spice",
                         tmp_path / "run", VDD)
    run.prepare()
    decks = []

    def ngspice(text, folder, name, timeout):
        decks.append(text)
        return {f"v5_{index}": VAZ - 0.02 * index for index in range(TILES)}

    monkeypatch.setattr(conversion, "run_ngspice", ngspice)
    run.calibrate({"sig_az": 1e-4, "sig_kt": 6e-5, "nz_rms": 1e-4})
    text = decks[0]

    # AZ falls at 300 us, S 2 us later, and FORCE rises 38 us after S
    for name, edge, before, after in (("Vaz", 300e-6, VDD, 0), ("Vs", 302e-6, VDD, 0), ("Vforce", 340e-6, 0, 1)):
        times, values = _pwl(text, name)
        assert np.interp(edge - 0.01e-6, times, values) == pytest.approx(before)
        assert np.interp(edge + 0.02e-6, times, values) == pytest.approx(after)
    starts = re.findall(r"(?m)^\.ic v\(xs(\d+)\.xdut\.x1\.v5\)=(\S+) v\(xs\1\.pd0\)=(\S+)$", text)
    assert [int(index) for index, _, _ in starts] == list(range(TILES))
    assert all(float(v5) == 0.05 and float(pd0) == 0.05 for _, v5, pd0 in starts)
    assert ".param taz=0.0003 " in text


# placing levels on V5

def test_levels_are_placed_between_measured_points():
    currents = [0.0, 1e-9, 2e-9, 3e-9]
    v5 = [0.70, 0.60, 0.50, 0.40]
    current = conversion.on_v5(currents, v5)
    assert current(0.55) == pytest.approx(1.5e-9)
    assert current(0.60) == pytest.approx(1e-9)
    with pytest.raises(ConversionError):
        current(0.39)
    with pytest.raises(ConversionError):
        current(0.71)


@pytest.mark.parametrize("v5", [[0.70, 0.60, 0.62, 0.40], [0.70, 0.60, float("nan"), 0.40]])
def test_a_v5_that_does_not_fall_with_light_fails(v5):
    with pytest.raises(ConversionError):
        conversion.on_v5([0.0, 1e-9, 2e-9, 3e-9], v5)


def test_levels_beside_thresholds_land_on_the_first_fit():
    # an ideal first pass at the spread levels, with V5 falling 0.1 V per nA
    lsb, vaz = conversion.lsb_of(VDD), VAZ
    v5 = vaz - (np.array(conversion.SPREAD) + 1.5) * lsb
    currents = (vaz - v5) / 0.1 * 1e-9
    codes = np.floor((vaz - v5) / lsb - 1)
    first = {"currents": list(currents), "v5": list(v5), "codes": list(codes)}
    tiles, by_v5 = conversion.placed_tiles(first, VDD)
    for tile, (threshold, above) in zip(tiles, BESIDE):
        placed_v5 = vaz - 0.1 * tile.current * 1e9
        # the fit of sixteen quantized codes places a level within 0.1 LSB
        assert (placed_v5 - (vaz - (threshold + 1) * lsb)) / lsb == pytest.approx(above, abs=0.1)
    ends = tiles[len(BESIDE):]
    assert [tile.forced for tile in ends] == [pytest.approx(vaz), pytest.approx(vaz), -0.3, -0.3, 0.0, 0.0]
    assert [tile.stored == 0.0 for tile in ends] == [False, True, False, True, False, True]


def test_scatter_over_seeds():
    mean, per_level, rms = conversion.scatter([[0.1, -0.2, 0.0], [0.3, -0.2, 0.4]])
    assert mean == pytest.approx([0.2, -0.2, 0.2])
    assert per_level == pytest.approx([0.1414, 0.0, 0.2828], abs=1e-4)
    assert rms == pytest.approx(math.sqrt((0.02 + 0.08) / 3), abs=1e-4)
    with pytest.raises(ConversionError):
        conversion.scatter([[0.1, 0.2]])
    with pytest.raises(ConversionError):
        conversion.scatter([[0.1, 0.2], [0.1, float("nan")]])


def test_spread_levels_start_past_a_dark_pixel():
    lsb = conversion.lsb_of(VDD)
    cool = {"v5": [VAZ - 0.5 * lsb, VAZ - 0.3]}
    assert conversion.spread_codes(cool, VDD) == conversion.SPREAD
    # a dark pixel at code 22 after T_int: the levels run from 24 to the same top
    hot = {"v5": [VAZ - 23.5 * lsb, VAZ - 0.3]}
    codes = conversion.spread_codes(hot, VDD)
    assert codes[0] == pytest.approx(24) and codes[-1] == pytest.approx(conversion.SPREAD_TOP)
    assert len(codes) == TILES and all(b > a + 10 for a, b in zip(codes, codes[1:]))
    with pytest.raises(ConversionError):
        conversion.spread_codes({"v5": [VAZ - 230 * lsb, VAZ - 250 * lsb]}, VDD)


# noise of the tile against the hand figures

def test_noise_of_the_tile_against_hand_figures(tile_at_tt):
    from winplane.sizing.noise import autozero_noise, sampling_noise

    noise = tile_at_tt[2]

    # Autozero sample against sqrt(F 4kT / (kappa C)) with the sizing run's figures at tt (kappa 0.52,
    # MR carrying 0.33 of the tail, a mirror of 3.03:1, so F = 1.5) and C_d + C_5 of 5.3 pF (95 uV).
    # The simulation reads 1.35 times the hand figure, because flicker noise above 1 kHz enters whatever C
    # is, and C_d at V_az is under its 5 pF at 0.435 V. A factor of 2 either way leaves the band.
    ratio = noise["sig_az"] / autozero_noise(27, 0.52, 5.3e-12, 0.33, 3.03)
    assert 1.0 < ratio < 2.0
    # the charge that S_k freezes, kT C_d / (C_5 (C_d + C_5))
    hand = sampling_noise(27, 5e-12, 0.3e-12)
    assert noise["sig_kt"] == pytest.approx(hand, rel=0.2)
    # V5 alone carries that thermal noise of S_k on top of the held charge's sample
    assert math.sqrt(noise["v5_uv"] ** 2 - (noise["sig_az"] * 1e6) ** 2) * 1e-6 == pytest.approx(hand, rel=0.2)
    # decision noise over 1 / (2 T_c) at the white density
    assert noise["nz_rms"] == pytest.approx(noise["white_nv"] * 1e-9 * math.sqrt(0.5 / T_C))
    # the open-loop white density, 530 nV/rtHz at tt in the comparator's noise bench
    assert noise["white_nv"] == pytest.approx(530, rel=0.1)


# seeds of the noise

def test_every_signed_off_corner_has_its_own_seed():
    corners = ("tt", "ss_1v62", "ss_1v98", "ff_1v62", "ff_1v98")
    seeds = [conversion.seed_of(corner) for corner in corners]
    assert len(set(seeds)) == len(corners)
    with pytest.raises(ConversionError, match="nokit"):
        conversion.seed_of("nokit")


def test_the_corner_seed_replaces_the_header_seed(tmp_path, monkeypatch):
    for name, content in (("header", ".param vdd=1.62\n.option seed=1\n"), ("cells", _cells()), ("bench", _bench())):
        Path(tmp_path, f"{name}.spice").write_text(content)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1v62")
    args = conversion.argparse.Namespace(bench=str(tmp_path / "bench.spice"))
    run = conversion.from_environment(args)
    run.prepare()
    assert ".option seed=102" in (tmp_path / "run/header.spice").read_text()

    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ConversionError, match="SIGNOFF_CORNER"):
        conversion.from_environment(args)


def test_a_header_without_a_seed_fails(tmp_path):
    for name, content in (("header", ".param vdd=1.62\n"), ("cells", _cells()), ("bench", _bench())):
        Path(tmp_path, f"{name}.spice").write_text(content)
    run = conversion.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "bench.spice",
                         tmp_path / "run", 1.62, conversion.seed_of("tt"))
    with pytest.raises(ConversionError, match="no seed"):
        run.prepare()


# code of a dark pixel

def test_dark_code_on_the_fit_by_hand():
    # 1.4 mV per code from V5 = 0.63 V at code -1.5: a dark V5 of 0.5978 V is 23 LSB down, code 21.5
    by_v5 = conversion.Fit(-1 / 1.4e-3, -1.5 + 0.63 / 1.4e-3)
    trial = {"currents": [0.0, 1e-9, 2e-9], "v5": [0.5978, 0.55, 0.50]}
    assert conversion.dark_code(trial, by_v5) == pytest.approx(21.5, abs=1e-6)
    # the dark tile is found by its photocurrent, whatever its place
    trial = {"currents": [2e-9, 0.0, 1e-9], "v5": [0.50, 0.5978, 0.55]}
    assert conversion.dark_code(trial, by_v5) == pytest.approx(21.5, abs=1e-6)


@pytest.mark.parametrize("trial", [{"currents": [1e-9, 2e-9], "v5": [0.6, 0.5]},
                                   {"currents": [0.0, 0.0], "v5": [0.6, 0.6]},
                                   {"currents": [0.0, 1e-9], "v5": [0.6]},
                                   {"currents": [0.0, 1e-9], "v5": [float("nan"), 0.5]}])
def test_a_calibration_without_one_dark_tile_fails(trial):
    with pytest.raises(ConversionError):
        conversion.dark_code(trial, conversion.Fit(-700.0, 440.0))


def test_the_seed_score_lists_each_miss_with_its_seed(capsys):
    # just past 1 LSB in both signs, and just inside it
    runs = [conversion.Run(Path("h"), Path("c"), Path("b"), Path("f"), 1.62, seed) for seed in (1, 2, 3, 4)]
    worsts = [1.001, -0.999, -1.001, 0.999]
    results = [({"code_error_lsb": value, "weak_reads": 0, "dark_code": 23.0}, [], [value, 0.0, -value])
               for value in worsts]
    conversion.scatter_report(runs, results)
    printed = capsys.readouterr().out
    assert "seeds that miss 1 LSB: 1 3\n" in printed
    assert "misses = 2\n" in printed
