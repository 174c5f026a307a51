import math
import shutil
from dataclasses import replace

import pytest

from winplane import sizing
from winplane.sizing.mismatch import (REFERRAL_LIMIT, RESTORING_STAGE, Contribution, contributions, largest,
                                      offset_sigma, offset_table, referral_factors)


def made_up(changes=None, corner=sizing.condition("tt")):
    """A calibration with round figures: pair gm 2 uS each side and every current equal, so G_m is 1 uS."""
    figures = {device.name: {"gm": 1e-6, "gds": 1e-9, "gmbs": 0.0, "id": 1e-8} for device in sizing.DESIGN.devices}
    figures["MR"]["gm"] = figures["MV"]["gm"] = 2e-6
    figures["MT"]["gm"] = 3e-6
    figures["ML"].update(gm=1.5e-6, gds=4e-9)
    figures["MW1"].update(gm=2e-6, gds=20e-9)
    figures["MW2"]["gm"] = 2e-6
    figures["MC"].update(gm=1e-6, gmbs=0.2e-6)
    for (device, parameter), value in (changes or {}).items():
        figures[device][parameter] = value
    return sizing.Calibration(corner, figures, {}, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0)


def nfet_sigma(w, l):
    return (3.356e-3 * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
            / math.sqrt(w * l))


# hand figures

def test_factors_by_hand():
    factors = referral_factors(made_up())
    assert factors["MR"] == factors["MV"] == 1
    assert factors["MT"] == pytest.approx(1.5, rel=1e-12)
    assert factors["ML"] == pytest.approx(1.5, rel=1e-12)
    assert factors["MW1"] == factors["MW2"] == pytest.approx(2, rel=1e-12)
    assert factors["MW3"] == factors["MW4"] == pytest.approx(0.02, rel=1e-12)
    assert factors["MC"] == pytest.approx(4e-9 * 1e-6 / 1.204e-6 / 1e-6, rel=1e-12)


def test_factors_with_a_ratio_of_three_by_hand():
    # MR 1 uS and MV 2 uS in series are 2/3 uS, and MW3 carries three times MR's current, so G_m is 2 uS.
    # The tail still counts gm_T / gm_V = 1.5. MW2's 2 uS over G_m gives the mirror devices 1, a third
    # of what they would count without the ratio; the load's 1.5 uS gives 0.75.
    calibration = made_up({("MR", "gm"): 1e-6, ("MR", "id"): -1e-8, ("MW3", "id"): 3e-8})
    factors = referral_factors(calibration)
    assert factors["MR"] == factors["MV"] == 1
    assert factors["MT"] == pytest.approx(1.5, rel=1e-12)
    assert factors["MW1"] == factors["MW2"] == pytest.approx(1.0, rel=1e-12)
    assert factors["ML"] == pytest.approx(0.75, rel=1e-12)
    assert factors["MW3"] == factors["MW4"] == pytest.approx(0.01, rel=1e-12)
    assert factors["MC"] == pytest.approx(4e-9 * 1e-6 / 1.204e-6 / 2e-6, rel=1e-12)


def test_offset_sigma_by_hand():
    # the drawn areas: MR 2.5, MV 5, MT and ML 4.7, MW1 4 x 1, MW2 12 x 1, MW3 10 x 1, MW4 3.33 x 1, MC 2
    pfet = 5.856e-3
    terms = [pfet / math.sqrt(2.5), pfet / math.sqrt(5),
             1.5 * pfet / math.sqrt(4.7),
             1.5 * pfet / math.sqrt(4.7),
             2 * nfet_sigma(4, 1), 2 * nfet_sigma(12, 1),
             0.02 * nfet_sigma(10, 1), 0.02 * nfet_sigma(3.33, 1),
             4e-9 / 1.204e-6 * pfet / math.sqrt(2)]
    hand = math.sqrt(sum(term ** 2 for term in terms))
    assert offset_sigma(made_up()) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(8.431e-3, rel=1e-4)


def test_restoring_stage_is_left_out():
    names = {item.device for item in contributions(made_up())}
    assert names == {"MT", "MR", "MV", "MW1", "MW2", "MW3", "MW4", "ML", "MC"}
    assert not names & set(RESTORING_STAGE)


# limits and bad input

def test_factor_just_past_the_limit_is_refused():
    # the pair's gm is 1 uS, so ML's gm in uS is its factor
    assert referral_factors(made_up({("ML", "gm"): REFERRAL_LIMIT * 1e-6 * (1 - 1e-9)}))["ML"] < REFERRAL_LIMIT
    with pytest.raises(sizing.SizingError, match="ML counts 5"):
        referral_factors(made_up({("ML", "gm"): REFERRAL_LIMIT * 1e-6 * (1 + 1e-9)}))


def test_missing_device_in_the_calibration_fails():
    calibration = made_up()
    del calibration.devices["MW2"]
    with pytest.raises(sizing.SizingError, match="no gm for MW2"):
        offset_sigma(calibration)


def test_missing_device_in_the_design_fails():
    design = replace(sizing.DESIGN, devices=tuple(item for item in sizing.DESIGN.devices if item.name != "MW2"))
    with pytest.raises(sizing.SizingError, match="no MW2"):
        offset_sigma(made_up(), design)


def test_device_without_a_referral_fails():
    extra = sizing.Device("MX", "n", "COMP", "VBN", "VSS", "VSS", 1, 1)
    design = replace(sizing.DESIGN, devices=sizing.DESIGN.devices + (extra,))
    with pytest.raises(sizing.SizingError, match="no referral to the input for MX"):
        offset_sigma(made_up(), design)


@pytest.mark.parametrize("device, parameter, value", [
    ("MV", "gm", 0.0), ("MV", "gm", -2e-6), ("MW2", "gm", float("nan")), ("MT", "gm", "3e-6"),
    ("ML", "gds", -4e-9), ("MC", "gmbs", float("inf")), ("MR", "id", 0.0), ("MW3", "id", "3e-8"),
])
def test_garbled_figure_fails(device, parameter, value):
    with pytest.raises(sizing.SizingError, match=f"{parameter} of {device}"):
        offset_sigma(made_up({(device, parameter): value}))


def test_largest_first_in_both_orders():
    # the smaller threshold sigma counts more here, through its factor
    wide = Contribution("MR", 3e-3, 1.0)
    mirror = Contribution("MW1", 2e-3, 2.0)
    assert [item.device for item in largest([wide, mirror])] == ["MW1", "MR"]
    assert [item.device for item in largest([mirror, wide])] == ["MW1", "MR"]


def test_table_without_a_simulated_figure_fails():
    with pytest.raises(sizing.SizingError, match="nokit"):
        offset_table([made_up(corner=sizing.Condition("nokit", "nokit", 1.8, 27))])


# against the offset bench at tt

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return sizing.calibrate(sizing.condition("tt"), tmp_path_factory.mktemp("mismatch"))


def test_hand_sigma_near_the_simulated_one(tt):
    # 40 samples leave the simulated sigma about 11 % uncertain; leaving out the mirror's ratio of 3.2
    # would put the hand figure about 2.3 times too high
    hand = offset_sigma(tt) * 1e3
    simulated = sizing.SIMULATED_OFFSET_MV["tt"]
    assert simulated / 1.3 < hand < simulated * 1.3, f"hand {hand:.2f} mV, simulated {simulated} mV"
    assert f"{simulated:.2f}" in offset_table([tt])


def test_restoring_stage_is_off_at_autozero(tt):
    load = abs(tt.op("ML", "id"))
    assert all(abs(tt.op(name, "id")) < 1e-3 * load for name in ("MS", "MK"))
    assert largest(contributions(tt))[0].device == "MR"
