import math
import re
import shutil
from pathlib import Path

import pytest

from winplane import datasheet, pelgrom
from winplane.datasheet import (DatasheetError, Figures, Hand, bench_current_na, bench_rows, cascode_compliance,
                                device_sigma, limit_pct, log_figures, mirror_window, read_figures, run_figures,
                                saturation_voltage, spice_number, wilson_compliance, worst, worst_compliance,
                                write_figures)
from winplane.netlist import netlist
from winplane.sizing import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def write_run(folder, bench, where, text, post=None):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    if post is not None:
        (run / "post.log").write_text(post)
    return run


# Reading the runs

def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt\nNo. of Data Rows : 1\nbalance_v           =  -9.99e-12\n"
                   "offset_mv = 2.5000000000e+00\noffset_mv = 3.0\n")
    assert log_figures(log) == {"balance_v": -9.99e-12, "offset_mv": 3.0}


@pytest.mark.parametrize("line", ["offset_mv = abc", "offset_mv = nan", "offset_mv = inf"])
def test_garbled_figure_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"{line}\n")
    with pytest.raises(DatasheetError):
        log_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError):
        log_figures(tmp_path / "run.log")


def test_runs_of_a_bench(tmp_path):
    write_run(tmp_path, "pair_n", "tt", "offset_mv = 0.01\n")
    write_run(tmp_path, "pair_n", "tt_sample_1", "offset_mv = 1.0\n")
    write_run(tmp_path, "pair_n", "tt_sample_2", "offset_mv = -3.0\n")
    runs = run_figures(tmp_path, "pair_n")
    assert runs == {("tt", 0, None): {"offset_mv": 0.01}, ("tt", 1, None): {"offset_mv": 1.0},
                    ("tt", 2, None): {"offset_mv": -3.0}}

    with pytest.raises(DatasheetError, match="ss_1v62"):
        bench_rows("pair_n", tmp_path, 2, ["tt", "ss_1v62"], 50)
    rows = bench_rows("pair_n", tmp_path, 2, ["tt"], 50)
    assert ("pair_n", "offset_mv", "tt", 50, 0, "value", 0.01) in rows
    statistics = {row[5]: row[6] for row in rows if row[4] == 2}
    assert statistics["mean"] == pytest.approx(-1.0)
    assert statistics["sigma"] == pytest.approx(math.sqrt(8))
    assert (statistics["min"], statistics["max"]) == (-3.0, 1.0)


def cascode_log(**figures):
    figures = dict(ratio_error_pct=0.01, vsg_v=0.87, vsd_v=0.36, slope_mv=57.5, rout_gohm=332) | figures
    return "".join(f"{key} = {value}\n" for key, value in figures.items())


def test_post_figures_join_the_run(tmp_path):
    write_run(tmp_path, "cascode_sweep", "tt", cascode_log(), post="window_high_v = 1.67\nrout_dc_gohm = 337\n")
    assert run_figures(tmp_path, "cascode_sweep")[("tt", 0, None)]["window_high_v"] == 1.67


# Runs at swept currents

def sweep_runs(folder, names):
    for name in names:
        write_run(folder, "cascode_sweep", name, cascode_log(), post="window_high_v = 1.67\nrout_dc_gohm = 337\n")


def test_runs_at_currents(tmp_path):
    sweep_runs(tmp_path, ["tt_iref_5n", "tt_iref_100n", "ss_1v62_iref_5n", "ss_1v62_iref_100n"])
    assert set(run_figures(tmp_path, "cascode_sweep")) == {("tt", 0, 5.0), ("tt", 0, 100.0), ("ss_1v62", 0, 5.0),
                                                          ("ss_1v62", 0, 100.0)}
    rows = bench_rows("cascode_sweep", tmp_path, 0, ["tt", "ss_1v62"], None, (5, 100))
    assert ("cascode_sweep", "window_high_v", "ss_1v62", 100.0, 0, "value", 1.67) in rows
    assert len(rows) == 4 * len(datasheet.EXPECTED["cascode_sweep"])


@pytest.mark.parametrize("names", [
    ["tt_iref_5n"],
    ["tt_iref_5n", "tt_iref_100n", "tt_iref_40n"],
    ["tt_iref_5n", "tt_iref_100n", "tt"],
], ids=["a current missing", "a current too many", "a run at the deck's current"])
def test_runs_at_wrong_currents_fail(tmp_path, names):
    sweep_runs(tmp_path, names)
    with pytest.raises(DatasheetError):
        bench_rows("cascode_sweep", tmp_path, 0, ["tt"], None, (5, 100))


def test_run_at_a_garbled_current_fails(tmp_path):
    sweep_runs(tmp_path, ["tt_iref_5n", "tt_iref_ten"])
    with pytest.raises(DatasheetError, match="ten"):
        run_figures(tmp_path, "cascode_sweep")


def test_swept_run_among_corner_runs_fails(tmp_path):
    write_run(tmp_path, "mirror", "tt", "ratio_error_pct = 9\nvgs_v = 0.43\nslope_mv = 38\nrout_gohm = 0.1\n")
    write_run(tmp_path, "mirror", "tt_iin_5n", "ratio_error_pct = 9\nvgs_v = 0.37\nslope_mv = 36\nrout_gohm = 0.5\n")
    with pytest.raises(DatasheetError, match="swept"):
        bench_rows("mirror", tmp_path, 0, ["tt"], 25)


@pytest.mark.parametrize("text, value", [("25n", 25e-9), ("1.5meg", 1.5e6), ("3e-9", 3e-9), ("40N", 40e-9), (".5u", 0.5e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n", "25x", "25 n", "{iin}", "nan"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(DatasheetError):
        spice_number(text)


def test_current_of_a_deck(tmp_path):
    (tmp_path / "cfg.toml").write_text('[[bench]]\nname = "mirror"\ndeck = "mirror.spice"\n')
    deck = tmp_path / "mirror.spice"
    deck.write_text("* mirror\n.param iin=25n\n.param iin=40n\n.end\n")
    assert bench_current_na("mirror", tmp_path / "cfg.toml", tmp_path) == pytest.approx(40)
    deck.write_text("* mirror\n.param hand_ratio=2\n.end\n")
    with pytest.raises(DatasheetError, match="iin"):
        bench_current_na("mirror", tmp_path / "cfg.toml", tmp_path)
    deck.unlink()
    with pytest.raises(DatasheetError):
        bench_current_na("mirror", tmp_path / "cfg.toml", tmp_path)
    with pytest.raises(DatasheetError):
        bench_current_na("cascode", tmp_path / "cfg.toml", tmp_path)


def test_deck_currents_of_the_benches():
    # the decks are netlisted by make, which make test does not run, so their schematics are read
    decks = {entry["name"]: Path(entry["deck"]).stem for entry in datasheet.configuration()["bench"]}
    for bench, name in datasheet.CURRENT_PARAMS.items():
        text = (ROOT / f"xschem/{decks[bench]}_tb.sch").read_text()
        assert re.search(rf"(?m)^\.param {name}=(25|50)n$", text), bench


def test_voided_run_fails(tmp_path):
    # the post script failed, so the window figures are missing
    write_run(tmp_path, "cascode_sweep", "tt", "ratio_error_pct = 0.01\nvsd_v = 0.36\nslope_mv = 57\nrout_gohm = 3\n",
              post="sweep: error: no window\n")
    with pytest.raises(DatasheetError, match="window_high_v"):
        run_figures(tmp_path, "cascode_sweep")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(DatasheetError):
        run_figures(tmp_path, "pair_n")
    write_run(tmp_path, "pair_n", "tt_sample_1", "offset_mv = 1.0\n")
    with pytest.raises(DatasheetError, match="1 mismatch runs"):
        bench_rows("pair_n", tmp_path, 2, [], 50)


def test_one_sample_has_no_sigma():
    with pytest.raises(DatasheetError):
        datasheet.summary([1.0])


# Committed figures file

def test_figures_file_round_trip(tmp_path):
    path = tmp_path / "figures.csv"
    write_figures([("pair_n", "offset_mv", "tt", 50.0, 40, "sigma", 2.2912345),
                   ("signoff", "wp_pair_n.area_um2", "", None, 0, "value", 108.25)], path)
    assert read_figures(path) == {("pair_n", "offset_mv", "tt", 50.0, 40, "sigma"): pytest.approx(2.29123),
                                  ("signoff", "wp_pair_n.area_um2", "", None, 0, "value"): 108.25}


HEAD = "# Generated\nbench,figure,corner,current_na,samples,statistic,value\n"


@pytest.mark.parametrize("text", [
    "bench,figure,corner,current_na,samples,statistic,value\npair_n,offset_mv,tt,50,40,sigma,2.2\n",
    "# Generated\nbench,figure,corner,value\n",
    "# Generated\nbench,figure,corner,samples,statistic,value\npair_n,offset_mv,tt,40,sigma,2.2\n",
    HEAD + "pair_n,offset_mv,tt,50,40,sigma\n",
    HEAD + "pair_n,offset_mv,tt,50,forty,sigma,2.2\n",
    HEAD + "pair_n,offset_mv,tt,50,40,sigma,nan\n",
    HEAD + "pair_n,offset_mv,tt,,40,sigma,2.2\n",
    HEAD + "pair_n,offset_mv,tt,fifty,40,sigma,2.2\n",
    HEAD + "pair_n,offset_mv,tt,nan,40,sigma,2.2\n",
    HEAD + "pair_n,offset_mv,tt,-50,40,sigma,2.2\n",
    HEAD + "pair_n,offset_mv,tt,50,40,sigma,2.2\npair_n,offset_mv,tt,50,40,sigma,2.3\n",
], ids=["no notice", "short header", "no current column", "short row", "garbled samples", "nan value",
        "blank current", "garbled current", "nan current", "negative current", "a figure twice"])
def test_garbled_figures_file_fails(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_figures(path)


def test_missing_figure_fails():
    with pytest.raises(DatasheetError, match="offset_mv"):
        Figures({}).get("pair_n", "offset_mv")


def test_figure_at_a_current():
    figures = Figures({("mirror_sweep", "vgs_v", "tt", 5.0, 0, "value"): 0.37,
                       ("mirror_sweep", "vgs_v", "tt", 100.0, 0, "value"): 0.48,
                       ("mirror", "vgs_v", "tt", 25.0, 0, "value"): 0.43})
    assert figures.get("mirror_sweep", "vgs_v", current=100) == 0.48
    assert figures.get("mirror_sweep", "vgs_v", current=5) == 0.37
    assert figures.get("mirror", "vgs_v") == 0.43
    assert figures.current("mirror", "vgs_v") == 25
    with pytest.raises(DatasheetError, match="2 currents"):
        figures.get("mirror_sweep", "vgs_v")
    with pytest.raises(DatasheetError, match="40 nA"):
        figures.get("mirror_sweep", "vgs_v", current=40)
    with pytest.raises(DatasheetError):
        figures.current("mirror_sweep", "vgs_v")


@pytest.mark.parametrize("report", ['{"verdict": "FAIL", "figures": {}}', '{"verdict": "PASS", "figures": {}}', "{"])
def test_area_needs_a_signed_off_report(tmp_path, report):
    path = tmp_path / "report.json"
    path.write_text(report)
    with pytest.raises(DatasheetError):
        datasheet.area_rows(path)
    with pytest.raises(DatasheetError):
        datasheet.area_rows(tmp_path / "none.json")


# Picking the worst corner

@pytest.mark.parametrize("values, expected", [
    ({"tt": -3.0, "ss_1v62": 2.0}, ("tt", -3.0)),
    ({"tt": 2.0, "ss_1v62": -3.0}, ("ss_1v62", -3.0)),
    ({"tt": 2.0, "ss_1v62": -2.0}, ("tt", 2.0)),
])
def test_worst_corner(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst({})


# Picking the tightest compliance, here between two currents at one corner

@pytest.mark.parametrize("edge, windows, expected", [
    ("low", {("tt", 5): (0.37, None), ("tt", 100): (0.49, None)}, ("tt", 100)),
    ("low", {("tt", 100): (0.49, None), ("tt", 5): (0.37, None)}, ("tt", 100)),
    ("high", {("tt", 5): (None, 1.674), ("tt", 100): (None, 1.662)}, ("tt", 100)),
    ("high", {("tt", 100): (None, 1.662), ("tt", 5): (None, 1.674)}, ("tt", 100)),
    ("both", {("tt", 5): (0.29, 0.46), ("tt", 100): (0.39, 0.58)}, ("tt", 5)),
    ("both", {("tt", 100): (0.39, 0.58), ("tt", 5): (0.29, 0.46)}, ("tt", 5)),
    ("low", {("tt", 5): (0.4, None), ("tt", 100): (0.4, None)}, ("tt", 5)),
], ids=["low", "low reversed", "high", "high reversed", "both", "both reversed", "tie"])
def test_tightest_compliance(edge, windows, expected):
    assert worst_compliance(windows, edge) == (expected, windows[expected])


def test_tightest_compliance_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst_compliance({}, "low")
    with pytest.raises(DatasheetError):
        worst_compliance({("tt", 5): (0.4, None)}, "middle")


# Hand compliance

def test_saturation_voltage_holds_the_limit():
    # weak inversion: I = I_sat (1 - exp(-V_DS/U_T)), so 2 % is lost at U_T ln 50
    saturation = saturation_voltage(27, 2)
    assert 1 - math.exp(-saturation / thermal_voltage(27)) == pytest.approx(0.98)
    assert saturation == pytest.approx(0.1012, abs=2e-4)


def test_compliance_estimates():
    saturation = saturation_voltage(85, 2)
    assert wilson_compliance(0.4, 85, 2) == pytest.approx((0.4, 0.4 + saturation))
    assert cascode_compliance(1.62, 85, 2) == pytest.approx((1.62 - 2 * saturation, 1.62 - saturation))
    # a 6 V Early voltage reaches 0.12 V either side of V_GS, and never below the saturation voltage
    assert mirror_window(0.43, 6.0, 27, 2) == pytest.approx((0.31, 0.55))
    assert mirror_window(0.15, 6.0, 27, 2)[0] == pytest.approx(saturation_voltage(27, 2))


def test_limit_from_the_specification(tmp_path):
    assert limit_pct() == 2
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(ValueError):
        limit_pct(path)
    path.write_text('[[spec]]\nname = "wilson_ratio"\nmax = 1\n')
    with pytest.raises(ValueError):
        limit_pct(path)


# Device sigma from netlists

def test_device_sigma_of_extracted_fingers_and_bench_copies(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(f".subckt wp_mirror_n IIN IOUT VSS\nXM2 IOUT IIN VSS VSS {NFET} L=1 W=4 nf=2 mult=2 m=2\n.ends\n")
    sigma, area = device_sigma(cell, "wp_mirror_n", "M2", extracted=True)
    assert sigma == pytest.approx(pelgrom.vt_sigma(NFET, 2, 1) / 2)
    assert area == 8

    bench = tmp_path / "bench.spice"
    bench.write_text(f"* bench\nXMBR MIDR VB VDD VDD {PFET} L=2 W=2 nf=1 mult=2 m=2\n")
    sigma, area = device_sigma(bench, None, "MBR", extracted=False)
    assert sigma == pytest.approx(5.856e-3 / math.sqrt(8))
    assert area == 8


def test_device_missing_from_netlist_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(f".subckt wp_mirror_n IIN IOUT VSS\nXM1 IIN IIN VSS VSS {NFET} L=1 W=4 nf=2 m=1\n.ends\n")
    with pytest.raises(DatasheetError):
        device_sigma(cell, "wp_mirror_n", "M2", extracted=True)
    cell.write_text(".subckt wp_mirror_n IIN IOUT VSS\nXM1 IIN IIN VSS VSS nokit L=1 W=4 nf=2 m=1\n.ends\n")
    with pytest.raises(DatasheetError):
        device_sigma(cell, "wp_mirror_n", "M1", extracted=True)


# The committed datasheet against its figures, the kit and the schematics

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("netlists")
    for cell in [*datasheet.RATIO_CELLS, *datasheet.PAIR_CELLS]:
        netlist(ROOT / f"xschem/{cell}.sch", folder / f"{cell}.spice", subckt=True)
    netlist(ROOT / "xschem/cascode_tb.sch", folder / "cascode.spice")
    return folder


@pytest.fixture(scope="module")
def figures():
    return Figures(read_figures(ROOT / datasheet.FIGURES))


@pytest.fixture(scope="module")
def hand(figures, netlists):
    return Hand(figures, netlists, netlists)


def test_tables_are_current(netlists):
    made = datasheet.rendered(netlists=netlists, benches=netlists)
    assert made == (ROOT / datasheet.TABLES).read_text(), "run python -m winplane.datasheet render"


@pytest.mark.parametrize("cell", list(datasheet.RATIO_CELLS))
@pytest.mark.parametrize("samples", datasheet.SAMPLES)
def test_ratio_sigma_against_pelgrom(figures, hand, cell, samples):
    simulated = figures.get(datasheet.RATIO_CELLS[cell]["bench"], "ratio_error_pct", "tt", samples, "sigma")
    expected = hand.ratio(cell)[0]
    assert 1 / 1.5 < simulated / expected < 1.5


@pytest.mark.parametrize("cell", list(datasheet.PAIR_CELLS))
@pytest.mark.parametrize("samples", datasheet.SAMPLES)
def test_offset_sigma_against_pelgrom(figures, hand, cell, samples):
    plan = datasheet.PAIR_CELLS[cell]
    expected = hand.offset(cell)[0]
    for name in plan["figures"]:
        simulated = figures.get(plan["bench"], name, "tt", samples, "sigma")
        assert 1 / 1.5 < simulated / expected < 1.5, name


@pytest.mark.parametrize("current", [25, 100, 5])
def test_compliance_against_hand_at_tt(figures, current):
    limit = limit_pct()

    def get(bench, name):
        return figures.get(bench, name, current=current)

    low = get("wilson_sweep", "window_low_v")
    assert wilson_compliance(get("wilson_sweep", "vgs_v"), 27, limit)[0] <= low
    assert low <= wilson_compliance(get("wilson_sweep", "vgs_v"), 27, limit)[1]

    high = get("cascode_sweep", "window_high_v")
    floor, ceiling = cascode_compliance(1.8, 27, limit)
    assert floor <= high <= ceiling

    vgs = get("mirror_sweep", "vgs_v")
    early = get("mirror_sweep", "rout_gohm") * get("mirror_sweep", "iout_na")
    estimate = mirror_window(vgs, early, 27, limit)
    for edge, hand_edge in zip((get("mirror_sweep", "window_low_v"), get("mirror_sweep", "window_high_v")), estimate):
        assert 0.6 < abs(edge - vgs) / abs(hand_edge - vgs) < 1.5


def test_wilson_compliance_moves_with_current(figures):
    # V_GS rises by n U_T ln 20 from 5 nA to 100 nA, and the compliance with it
    slope = figures.get("wilson_sweep", "slope_mv", current=25) / 1000
    rise = figures.get("wilson_sweep", "window_low_v", current=100) - figures.get("wilson_sweep", "window_low_v", current=5)
    assert rise == pytest.approx(slope * math.log(20), rel=0.25)


@pytest.mark.parametrize("bench", datasheet.SWEEP_BENCHES)
@pytest.mark.parametrize("current", datasheet.CURRENTS_NA)
def test_output_resistance_ac_against_dc(figures, bench, current):
    for corner in datasheet.corners():
        ac = figures.get(bench, "rout_gohm", corner, current=current)
        dc = figures.get(bench, "rout_dc_gohm", corner, current=current)
        assert dc == pytest.approx(ac, rel=0.05), corner


# The offset search against a planted offset

def test_offset_bench_reads_a_planted_offset(tmp_path, ngspice):
    deck = netlist(ROOT / "xschem/pair_n_tb.sch", tmp_path / "pair_n.spice").read_text()

    # MA's gate sits 3 mV above GA, so the pair balances with GA 3 mV below GB
    cell = re.search(r"(?ms)^\.subckt wp_pair_n .*?^\.ends", deck)[0]
    shifted = re.sub(r"(?m)^(XMA \S+) GA ", r"\1 GA_SHIFTED ", cell)
    assert shifted != cell
    shifted = shifted.replace("\n.ends", "\nVshift GA_SHIFTED GA 3m\n.ends")
    (tmp_path / "pair_n.spice").write_text(deck.replace(cell, shifted))

    printed = ngspice(tmp_path, "pair_n.spice")
    found = re.search(r"(?m)^offset_mv\s*=\s*(\S+)", printed)
    assert found, printed[-2000:]
    assert float(found[1]) == pytest.approx(-3.0, abs=0.05)
