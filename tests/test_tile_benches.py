import re
from pathlib import Path

import pytest

from benchtools import figure, run_all

from winplane.netlist import netlist

ROOT = Path(__file__).resolve().parent.parent

# MIM capacitor of C5 in the kit model at tt (W = L = 12.1 um, the hold sizing printout)
C5_F = 0.3001e-12
LSB_V = 1.2e-3
CONVERSION_S = 255 * 10e-6


def _bench(tmp_path, name):
    return netlist(ROOT / f"xschem/{name}_tb.sch", tmp_path / f"{name}.spice").read_text()


def _plant(deck, cell, text):
    """The deck with text added at the end of one subcircuit."""
    body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", deck)[0]
    return deck.replace(body, body.replace("\n.ends", f"\n{text}\n.ends"))


# offset search

def test_offset_search_reads_a_step_planted_after_autozero(tmp_path, ngspice):
    deck = _bench(tmp_path, "offset")
    assert "\nxdut RAMP " in deck

    # From 303 us, after AZ and S0 open, the tile sees RAMP 3 mV above the bench's, so it trips with
    # the bench's RAMP 3 mV lower.
    planted = deck.replace("\nxdut RAMP ", "\nxdut RAMPX ") + "\nVplant RAMPX RAMP pwl(0 0 303u 0 303.01u 3m)\n"
    printed = run_all(tmp_path, ngspice, {"clean": deck, "planted": planted})
    shift = figure(printed["planted"], "residual_mv") - figure(printed["clean"], "residual_mv")
    assert shift == pytest.approx(-3.0, abs=0.15)


# autozero from a saturated pixel

# the bench's saturated start, the comparator's load current (67 nA, as large as its tail) and the
# pixel and hold capacitance it slews (the 5 pF photodiode at 0.435 V and C5)
SATURATED_V = 0.05
LOAD_A = 67e-9
PIXEL_F = 5.0e-12 + C5_F


def _release_az(deck, time):
    old = "pwl(0 {vdd} 300u {vdd} 300.01u 0)"
    assert deck.count(old) == 1
    return deck.replace(old, f"pwl(0 {{vdd}} {time} {{vdd}} {time}.01u 0)")


def test_autozero_settling_of_a_short_autozero_against_its_hand_figure(tmp_path, ngspice):
    deck = _bench(tmp_path, "offset")
    assert "\n.param vsat=0.05\n" in deck and ".ic v(xdut.x1.v5)={vstart} v(pd0)={vstart}" in deck

    # AZ released at 30 us: the saturated start has slewed the pixel and V5 up at the load current
    # only, while the start at the autozero level has settled, so V5 is left short by the rest
    printed = run_all(tmp_path, ngspice, {"clean": deck, "short": _release_az(deck, "30u")})
    clean = figure(printed["clean"], "settle_lsb")
    assert abs(clean) < 0.1
    reference = figure(printed["short"], "v5_az")
    hand = -(reference - SATURATED_V - LOAD_A * 30e-6 / PIXEL_F) / LSB_V
    short = figure(printed["short"], "settle_lsb")
    assert short < -100
    assert short == pytest.approx(hand, rel=0.25)


# worst static state

def test_static_supply_takes_the_worst_state_in_either_order(tmp_path, ngspice):
    deck = _bench(tmp_path, "static")

    # 10 nA more from the tile's supply in one state's window only
    def extra(start, stop):
        return deck + f"\nIplant VDUT 0 pwl(0 0 {start} 0 {start}.01u 10n {stop} 10n {stop}.01u 0)\n"

    printed = run_all(tmp_path, ngspice, {"clean": deck, "low": extra("100u", "125u"), "az": extra("5u", "31u")})
    clean = {state: figure(printed["clean"], f"supply_{state}_na") for state in ("az", "high", "low", "read")}
    assert figure(printed["clean"], "supply_na") == pytest.approx(max(clean.values()), abs=0.01)

    for state in ("low", "az"):
        raised = figure(printed[state], f"supply_{state}_na")
        assert raised == pytest.approx(clean[state] + 10, abs=0.05)
        assert raised > max(clean.values())
        assert figure(printed[state], "supply_na") == pytest.approx(raised, abs=0.01)


# hold droop

def test_hold_droop_of_a_planted_leak_against_its_handfigure(tmp_path, ngspice):
    deck = _bench(tmp_path, "hold")
    planted = _plant(deck, "mcbs_core", "Iplant V5 VSS 100f")
    printed = run_all(tmp_path, ngspice, {"clean": deck, "planted": planted})

    # 100 fA out of V5 for one conversion on C5, the gates and junctions on V5 left out
    hand = 100e-15 * CONVERSION_S / C5_F / LSB_V
    for key in ("droop_high_lsb", "droop_low_lsb"):
        change = figure(printed["planted"], key) - figure(printed["clean"], key)
        assert change == pytest.approx(hand, rel=0.12), key


def test_hold_droop_takes_the_larger_in_either_order(tmp_path, ngspice):
    deck = _bench(tmp_path, "hold")

    # a leak that follows RAMP, so the two runs droop by unequal amounts of opposite sign
    def leak(center):
        return _plant(deck, "mcbs_core", f"Bplant V5 VSS I = 5e-12 * (v(RAMP) - {center})")

    printed = run_all(tmp_path, ngspice, {"low": leak(0.73), "high": leak(0.71)})
    for larger, smaller in (("low", "high"), ("high", "low")):
        run = printed[larger]
        big, small = figure(run, f"droop_{larger}_lsb"), figure(run, f"droop_{smaller}_lsb")
        assert abs(big) > 2 * abs(small)
        assert figure(run, "droop_lsb") == big
