import re
from pathlib import Path

from benchtools import figure, run_all

from winplane.netlist import netlist

ROOT = Path(__file__).resolve().parent.parent

# storage node at tt with a stored one and a stored zero, from the latch table of doc/mcbs_hold_sizing.txt
C_ONE_F = 15.75e-15
C_ZERO_F = 16.02e-15
INTERVAL_MS = 0.25
READS = 20
# The read pulse couples ST down by some 35 mV while BL is sampled, which the hand figure leaves out.
TOLERANCE = 0.15


def _threshold_deck(deck):
    """M2 of the bench's core alone, pulled up to 1.8 V through 100 kohm, swept at its gate."""
    core = re.search(r"(?ms)^\.subckt mcbs_core .*?^\.ends", deck)[0]
    read_device = re.search(r"(?m)^XM2 .*(?:\n\+.*)*", core)[0]
    models = re.search(r"(?m)^\.lib .*$", deck)[0]
    return f"""* read threshold of the latch
{models}
Vsupply VDD 0 1.8
Rpull VDD BL 100k
{read_device}
Vgate ST 0 0
Vrwl RWL 0 0
Vss VSS 0 0
.control
dc Vgate 0 1.8 1m
meas dc threshold find v(st) when v(bl)=0.9
.endc
.end
"""


def test_hold_time_of_planted_leaks_against_hand_figures(tmp_path, ngspice):
    deck = netlist(ROOT / "xschem/retention_tb.sch", tmp_path / "retention.spice").read_text()
    assert "\n.param reads=40\n" in deck
    short = deck.replace("\n.param reads=40\n", f"\n.param reads={READS}\n")

    # ngspice flattens the tiles, so a top-level source reaches ST by its hierarchical name
    leaks = {"one": (3e-12, 4e-12), "zero": (1.8e-12, 6e-12)}

    def planted(one, zero):
        return short + f"\nIplant_one xa.x1.st 0 {one}\nIplant_zero 0 xb.x1.st {zero}\n"

    decks = {case: planted(*currents) for case, currents in leaks.items()}
    decks["threshold"] = _threshold_deck(deck)
    printed = run_all(tmp_path, ngspice, decks)
    threshold = figure(printed["threshold"], "threshold")
    assert 0.5 < threshold < 1.2

    for case, (one, zero) in leaks.items():
        run = printed[case]

        # ST falls or rises at I / C_st until it crosses the read threshold
        margins = {"one": figure(run, "stored_one_v") - threshold, "zero": threshold - figure(run, "stored_zero_v")}
        hands = {"one": margins["one"] * C_ONE_F / one * 1e3, "zero": margins["zero"] * C_ZERO_F / zero * 1e3}
        held = {tile: figure(run, f"hold_{tile}_ms") for tile in hands}
        for tile, hand in hands.items():
            assert hand < READS * INTERVAL_MS - 0.5, (case, tile, hand)
            low, high = hand - INTERVAL_MS - TOLERANCE * hand, hand + TOLERANCE * hand
            assert low <= held[tile] <= high, (case, tile, held[tile], hand)

        # the tile with the planted shorter hold sets the figure
        other = "zero" if case == "one" else "one"
        assert held[case] < held[other]
        assert figure(run, "hold_ms") == held[case]
