import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest
from scipy.integrate import IntegrationWarning

from winplane import sizing
from winplane.netlist import netlist
from winplane.sizing.design import _devices
from winplane.sizing.search import figures, trial_row

ROOT = Path(__file__).resolve().parent.parent


# hand figures of the equations

def test_thermal_voltage_at_27_c():
    assert sizing.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-3)


def test_thermal_voltage_below_absolute_zero_fails():
    with pytest.raises(sizing.SizingError):
        sizing.thermal_voltage(-300)


def test_gain_eq6_by_hand():
    # (6 V x 0.7 / 25.85 mV)^2 / 6 = 4400, 72.9 dB; with MR at a third of the tail, 2 x 2/3 of it
    gain = sizing.gain_eq6(6.0, 0.7, 0.02585)
    assert gain == pytest.approx(4400, rel=2e-3)
    assert sizing.db(gain) == pytest.approx(72.87, abs=0.02)
    assert sizing.gain_eq6(6.0, 0.7, 0.02585, 1 / 3) == pytest.approx(4400 * 4 / 3, rel=2e-3)


def test_gbw_eq7_by_hand():
    # 80 nA x 0.7 / (8 pi x 25.85 mV x 50 fF) = 1.724 MHz
    assert sizing.gbw_eq7(80e-9, 0.7, 0.02585, 50e-15) == pytest.approx(1.724e6, rel=2e-3)
    # MR at a third of 67 nA into a 3:1 mirror: 4 x 1/3 x 2/3 x 3 = 8/3 times 67 nA x 0.7 / (8 pi x 25.85 mV
    # x 50 fF), 3.850 MHz
    assert sizing.gbw_eq7(67e-9, 0.7, 0.02585, 50e-15, 1 / 3, 3) == pytest.approx(3.850e6, rel=2e-3)


@pytest.mark.parametrize("share, ratio", [(0.0, 1), (1.0, 1), (float("nan"), 1), (0.5, 0), (0.5, -3)])
def test_gbw_eq7_with_a_garbled_share_or_ratio_fails(share, ratio):
    with pytest.raises(sizing.SizingError):
        sizing.gbw_eq7(80e-9, 0.7, 0.02585, 50e-15, share, ratio)


def test_gbw_eq7_without_capacitance_fails():
    with pytest.raises(sizing.SizingError):
        sizing.gbw_eq7(80e-9, 0.7, 0.02585, 0)


def test_unity_frequency_of_one_pole():
    # 1000 with a pole at 1 kHz crosses one at 1 MHz
    frequency = sizing.unity_frequency(lambda f: 1000 / complex(1, f / 1e3))
    assert frequency == pytest.approx(1e6, rel=1e-3)


def test_unity_frequency_of_one_pole_to_the_root():
    # |1000 / (1 + j f / 1 kHz)| = 1 at f = 1 kHz x sqrt(1000^2 - 1)
    frequency = sizing.unity_frequency(lambda f: 1000 / complex(1, f / 1e3))
    assert frequency == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=1e-9)


def test_unity_frequency_of_two_poles_by_hand():
    # 1000 / ((1 + j f / 1 kHz)(1 + j f / 1 MHz)): |f^2/1e9| ~ 1 near f = 786 kHz
    frequency = sizing.unity_frequency(lambda f: 1000 / (complex(1, f / 1e3) * complex(1, f / 1e6)))
    assert frequency == pytest.approx(786.2e3, rel=2e-3)


def test_unity_frequency_below_one_fails():
    with pytest.raises(sizing.SizingError):
        sizing.unity_frequency(lambda f: 0.5 / complex(1, f))


def test_wilson_response_is_one_pole_for_equal_nodes():
    gm, capacitance = 1e-6, 50e-15
    pole = gm / (2 * math.pi * capacitance)
    assert abs(sizing.wilson_response(1.0, gm, gm, gm, capacitance, capacitance)) == pytest.approx(1, rel=1e-6)
    assert abs(sizing.wilson_response(pole, gm, gm, gm, capacitance, capacitance)) == pytest.approx(
        1 / math.sqrt(2), rel=1e-6)


def test_sampling_noise_matches_the_plan():
    # kT C_d / (C_5 (C_d + C_5)) at 85 C: 0.21 mV at 0.1 pF and 0.113 mV at 0.3 pF on 1 pF
    assert sizing.sampling_noise(85, 1e-12, 0.1e-12) == pytest.approx(0.212e-3, rel=0.01)
    assert sizing.sampling_noise(85, 1e-12, 0.3e-12) == pytest.approx(0.113e-3, rel=0.01)


def test_autozero_noise_by_hand():
    # 4 kT / (kappa C) at 27 C, kappa 0.7 and 1 pF: 154 uV
    assert sizing.autozero_noise(27, 0.7, 1e-12) == pytest.approx(153.9e-6, rel=5e-3)
    # MR at a third of the tail and a 3:1 mirror: N = 3 + 1.5 + 2.25 + (1 + 2/3) / (1/3 x 4/9) = 18 and
    # F = 18 x 3 x 1/3 x 2/3 / 8 = 1.5, so 154 uV x sqrt(1.5) = 188.5 uV
    assert sizing.autozero_noise(27, 0.7, 1e-12, 1 / 3, 3) == pytest.approx(188.5e-6, rel=5e-3)


@pytest.mark.parametrize("share, ratio", [(0.0, 3), (1.0, 3), (0.3, 0)])
def test_autozero_noise_with_a_garbled_share_or_ratio_fails(share, ratio):
    with pytest.raises(sizing.SizingError):
        sizing.autozero_noise(27, 0.7, 1e-12, share, ratio)


def test_flicker_drift_against_closed_form():
    # For b T >> 1 the integral of 2 (1 - cos 2 pi f T) / f is 2 (ln(2 pi b T) + 0.5772)
    drift = sizing.flicker_drift(1e-10, 1e-3, 1e5)
    assert drift == pytest.approx(math.sqrt(2e-10 * (math.log(2 * math.pi * 1e5 * 1e-3) + 0.5772)), rel=0.02)


def _flicker_drift_by_steps(flicker_v2, conversion_s, bandwidth_hz):
    # 4000 log-spaced midpoint steps, the sum that quad replaced
    low, high = 1 / (100 * conversion_s), bandwidth_hz
    steps = 4000
    total = 0.0
    ratio = (high / low) ** (1 / steps)
    frequency = low
    for _ in range(steps):
        upper = frequency * ratio
        middle = math.sqrt(frequency * upper)
        total += 2 * (1 - math.cos(2 * math.pi * middle * conversion_s)) / middle * (upper - frequency)
        frequency = upper
    return math.sqrt(flicker_v2 * total)


@pytest.mark.parametrize("conversion_s, bandwidth_hz", [(2.55e-3, 50e3), (1e-3, 1e6)])
def test_flicker_drift_against_the_stepped_sum(conversion_s, bandwidth_hz):
    assert sizing.flicker_drift(1e-10, conversion_s, bandwidth_hz) == pytest.approx(
        _flicker_drift_by_steps(1e-10, conversion_s, bandwidth_hz), rel=0.01)


def test_flicker_drift_that_does_not_converge_fails():
    # a hundred thousand cycles of the cosine are past the integrator's subintervals
    with pytest.raises(sizing.SizingError), pytest.warns(IntegrationWarning):
        sizing.flicker_drift(1e-10, 0.1, 1e6)


def test_smallest_c5_meets_the_limit_and_no_less():
    limit = 0.2e-3
    c5 = sizing.smallest_c5(85, 0.64, 2e-12, 0.1e-3, limit)
    total = sizing.total_noise(sizing.autozero_noise(85, 0.64, 2e-12 + c5), sizing.sampling_noise(85, 2e-12, c5), 0.1e-3)
    assert total == pytest.approx(limit, rel=1e-3)
    smaller = 0.98 * c5
    assert sizing.total_noise(sizing.autozero_noise(85, 0.64, 2e-12 + smaller), sizing.sampling_noise(85, 2e-12, smaller),
                              0.1e-3) > limit


def test_smallest_c5_none_when_out_of_reach():
    assert sizing.smallest_c5(85, 0.64, 1e-12, 0.3e-3, 0.2e-3) is None


def test_smallest_c5_at_the_root_and_just_past_the_upper_bound():
    def total(c5):
        return sizing.total_noise(sizing.autozero_noise(85, 0.64, 2e-12 + c5), sizing.sampling_noise(85, 2e-12, c5),
                                  0.1e-3)

    c5 = sizing.smallest_c5(85, 0.64, 2e-12, 0.1e-3, 0.2e-3)
    assert total(c5) == pytest.approx(0.2e-3, rel=1e-6)
    # C_5 is held to 0.3 C_d, so a limit just under the total there is out of reach
    highest = total(0.3 * 2e-12)
    assert sizing.smallest_c5(85, 0.64, 2e-12, 0.1e-3, highest * 1.001) is not None
    assert sizing.smallest_c5(85, 0.64, 2e-12, 0.1e-3, highest * 0.999) is None


def test_decision_noise_by_hand():
    assert sizing.decision_noise(1e-12, 10e-6) == pytest.approx(223.6e-6, rel=1e-3)


def test_split_density_recovers_white_and_flicker():
    white, flicker = 4e-13, 6e-10
    density = {10.0 ** exponent: math.sqrt(white + flicker / 10.0 ** exponent) for exponent in range(1, 7)}
    found_white, found_flicker = sizing.split_density(density)
    assert found_white == pytest.approx(white, rel=0.01)
    assert found_flicker == pytest.approx(flicker, rel=0.01)


@pytest.mark.parametrize("density", [
    {10.0: 1e-6, 100.0: 5e-7},
    {10.0: 1e-6, 100.0: -5e-7, 1000.0: 4e-7},
    {10.0: 1e-6, 100.0: float("nan"), 1000.0: 4e-7},
    {10.0: 4e-7, 100.0: 4e-7, 1000.0: 4e-7},
])
def test_split_density_refuses_short_garbled_or_flat_spectra(density):
    with pytest.raises(sizing.SizingError):
        sizing.split_density(density)


def test_decision_time_by_hand():
    # 15 fF over 0.15 V on 0.55 uS x 0.8 mV is 5.1 us, plus 0.5 us
    assert sizing.decision_time(15e-15, 0.15, 0.55e-6, 0.8e-3, 0.5e-6) == pytest.approx(5.614e-6, rel=1e-3)


def test_decision_time_without_overdrive_fails():
    with pytest.raises(sizing.SizingError):
        sizing.decision_time(15e-15, 0.15, 0.55e-6, 0, 0.5e-6)


def test_falloff_of_a_tail_that_cannot_carry_the_load_fails():
    # the RAMP device keeps a third of the design tail, so a tail of just over a third leaves MV nearly nothing
    assert sizing.falloff(1.0, 1 / 3) == pytest.approx(1.0)
    assert sizing.falloff(0.5, 1 / 3) == pytest.approx((0.5 - 1 / 3) / (0.5 * 2 / 3))
    assert 0 < sizing.falloff(1 / 3 + 1e-9, 1 / 3) < 1e-8
    with pytest.raises(sizing.SizingError):
        sizing.falloff(1 / 3, 1 / 3)
    for share in (0.0, 1.0, float("nan")):
        with pytest.raises(sizing.SizingError):
            sizing.falloff(0.8, share)


def test_tail_fractions_refuse_a_missing_current():
    values = {f"i(vd{index})": -40e-9 for index in range(len(sizing.TAIL_VARIANTS))}
    assert set(sizing.tail_fractions(values).values()) == {1.0}
    del values["i(vd3)"]
    with pytest.raises(sizing.SizingError):
        sizing.tail_fractions(values)


def test_tail_fault_choice_in_both_orders_and_with_a_failed_run():
    def results(entries):
        return {(length, corner): value for length, corner, value in entries}

    alive = [(6.5, "tt", (1.6e6, 6e-9)), (6.5, "ff_1v62", (1.5e6, 5e-9)),
             (7.0, "tt", (0.9e6, 3e-9)), (7.0, "ff_1v62", (0.6e6, 1.4e-9))]
    assert sizing.tail_fault_choice(results(alive)) == 7.0
    assert sizing.tail_fault_choice(results(list(reversed(alive)))) == 7.0
    # just past the balance limit at one corner, and a run that failed
    unbalanced = alive[:2] + [(7.0, "tt", (0.9e6, 3e-9)), (7.0, "ff_1v62", (0.6e6, 0.99e-9))]
    assert sizing.tail_fault_choice(results(unbalanced)) is None
    failed = alive[:2] + [(7.0, "tt", (0.9e6, 3e-9)), (7.0, "ff_1v62", None)]
    assert sizing.tail_fault_choice(results(failed)) is None
    # just above the fault's 0.9 MHz everywhere, then just under it at one corner
    above = alive[:2] + [(7.0, "tt", (0.901e6, 3e-9)), (7.0, "ff_1v62", (0.901e6, 2e-9))]
    assert sizing.tail_fault_choice(results(above)) is None
    under = alive[:2] + [(7.0, "tt", (0.901e6, 3e-9)), (7.0, "ff_1v62", (0.899e6, 2e-9))]
    assert sizing.tail_fault_choice(results(under)) == 7.0


def test_tail_fault_by_hand():
    # MR at a third: balanced down to 1.1 / 3 = 0.367 of the tail, where G_m keeps 0.0333 / (0.367 x 2/3)
    # = 0.136 of itself; 1 MHz of 5 MHz is reached at (1/3) / (1 - 0.2 x 2/3) = 0.385
    narrowest, below, gbw = sizing.tail_fault(5e6, 1 / 3)
    assert narrowest == pytest.approx(1.1 / 3)
    assert below == pytest.approx(0.3846, rel=1e-4)
    assert gbw == pytest.approx(5e6 * 0.13636, rel=1e-4)
    # the balanced pair of the paper: half the tail in the load
    narrowest, below, gbw = sizing.tail_fault(3.4e6, 0.5)
    assert narrowest == pytest.approx(0.55)
    assert below == pytest.approx(1 / (2 - 1 / 3.4))
    assert gbw == pytest.approx(3.4e6 * 2 * 0.05 / 0.55)


def test_sizing_steps_by_hand():
    # a load as large as the tail: (150 - 10 - 6) / 2 = 67 nA; half the tail, as in the paper: 89.3 nA
    static = sizing.specification_max("static_current")
    assert sizing.tail_budget_na(6.0, static, 1.0) == pytest.approx(67.0, rel=1e-9)
    assert sizing.tail_budget_na(6.0, static, 0.5) == pytest.approx(89.33, rel=1e-3)
    # 80 nA x 0.64 / (8 pi x 30.9 mV x 2 MHz) = 33.0 fF; MR at a third into a 3:1 mirror, 8/3 of it at 67 nA
    assert sizing.c_out_budget(80e-9, 0.64, 0.0309) == pytest.approx(32.96e-15, rel=2e-3)
    assert sizing.c_out_budget(67e-9, 0.64, 0.0309, share=1 / 3, ratio=3) == pytest.approx(73.62e-15, rel=2e-3)
    # equation (6) read backwards gives the gain it started from
    for share in (0.5, 0.3):
        early = sizing.early_voltage_for_gain(66.0, 0.6, 0.0218, share)
        assert sizing.db(sizing.gain_eq6(early, 0.6, 0.0218, share)) == pytest.approx(66.0)
    # just inside and past the static row, and a garbled load
    assert sizing.tail_budget_na(139.9, static, 1.0) == pytest.approx(0.05)
    with pytest.raises(sizing.SizingError):
        sizing.tail_budget_na(140.0, static, 1.0)
    with pytest.raises(sizing.SizingError):
        sizing.tail_budget_na(6.0, static, float("nan"))


def test_narrowest_ratio_at_and_past_the_margin():
    # a side already at 50 mV cannot shrink; 26 mV more lets W/L fall by exp(-26 mV kappa / U_T)
    assert sizing.narrowest_ratio(0.05, 0.47, 0.0218) == pytest.approx(1.0)
    assert sizing.narrowest_ratio(0.076, 0.47, 0.0218) == pytest.approx(math.exp(-0.026 * 0.47 / 0.0218))
    assert sizing.narrowest_ratio(0.0499, 0.47, 0.0218) > 1


# limits, each just inside and just past

def test_check_model_just_inside_and_past_the_tolerance_both_ways():
    inside = 10 ** (3.9 / 20)
    past = 10 ** (4.1 / 20)
    assert sizing.check_model(inside, 1.0, "gain") == pytest.approx(3.9)
    assert sizing.check_model(1.0, inside, "gain") == pytest.approx(-3.9)
    for model, simulated in ((past, 1.0), (1.0, past)):
        with pytest.raises(sizing.SizingError):
            sizing.check_model(model, simulated, "gain")


def test_check_model_refuses_a_missing_figure():
    with pytest.raises(sizing.SizingError):
        sizing.check_model(0, 1.0, "gbw")


def test_autozero_margin_limit():
    def room(margin):
        return sizing.Headroom("tt", 0.6, 0.6 - margin, 0.9, margin, 0.2, 0.4, 0.4 / 256)

    assert room(0.0501).ok
    assert not room(0.0499).ok


def test_noise_limit():
    assert sizing.noise_ok(0.1499e-3, 1e-3)
    assert not sizing.noise_ok(0.1501e-3, 1e-3)
    with pytest.raises(sizing.SizingError):
        sizing.noise_ok(0.1e-3, 0)


def _calibration(nodes=None, devices=None, temp=27):
    corner = sizing.Condition("tt", "tt", 1.8, temp)
    base = {"id": 40e-9, "gm": 1e-6, "gds": 1e-8, "gmbs": 1e-7, "vgs": 0.5, "vds": 0.5, "vdsat": 0.05,
            "vth": 0.5, "cgg": 30e-15}
    table = {device.name: dict(base) for device in sizing.DESIGN.devices}
    for name, values in (devices or {}).items():
        table[name].update(values)
    all_nodes = {node: 0.5 for node in sizing.NODES}
    all_nodes.update(nodes or {})
    return sizing.Calibration(corner, table, all_nodes, 5000, 1e3, 4e6, 0.69, 1.3, 1.45)


def test_headroom_takes_the_nearer_side_in_both_orders():
    # floor G + vdsat(MW3), ceiling VDD - vdsat(MT) - V_SG(MV); V_az is 0.69 V at 1.8 V
    design = replace(sizing.DESIGN, vaz_offset=0.21)
    near_floor = sizing.headroom(_calibration(nodes={"G": 0.6, "Y": 1.7}, devices={"MV": {"vgs": -0.9}}), design)
    assert near_floor.floor == pytest.approx(0.65)
    assert near_floor.ceiling == pytest.approx(0.85)
    assert near_floor.margin == pytest.approx(0.04)
    near_ceiling = sizing.headroom(_calibration(nodes={"G": 0.4, "Y": 1.7}, devices={"MV": {"vgs": -1.04}}), design)
    assert near_ceiling.margin == pytest.approx(0.02)
    assert near_ceiling.ceiling == pytest.approx(0.71)


def test_slowest_in_both_orders():
    fast = replace(sizing.predict(_calibration(), 15e-15), gbw_hz=4e6)
    slow = replace(fast, gbw_hz=3e6)
    assert sizing.slowest([fast, slow]).gbw_hz == 3e6
    assert sizing.slowest([slow, fast]).gbw_hz == 3e6
    with pytest.raises(sizing.SizingError):
        sizing.slowest([])


def test_predicted_gain_by_hand():
    # G_m = 0.5 uS; R_W = (1 + 100) x 100 Mohm; R_C = 1.1e-6 / 1e-8 / 1e-8 = 11 Gohm
    model = sizing.predict(_calibration(), 15e-15)
    r_wilson = (1 + 100) * 1e8
    expected = 0.5e-6 * (r_wilson * 11e9 / (r_wilson + 11e9))
    assert model.gain == pytest.approx(expected, rel=1e-6)
    assert model.tail_a == pytest.approx(80e-9)
    assert (model.ratio, model.share) == (pytest.approx(1.0), pytest.approx(0.5))


def test_predicted_gain_with_a_ratio_by_hand():
    # MR 20 nA at 0.5 uS, MV 40 nA at 1 uS: 1/3 uS in series; MW3 60 nA, so k = 3 and G_m = 1 uS
    calibration = _calibration(devices={"MR": {"id": -20e-9, "gm": 0.5e-6}, "MV": {"id": -40e-9},
                                        "MW3": {"id": 60e-9}})
    assert sizing.mirror_ratio(calibration) == pytest.approx(3.0)
    assert sizing.transconductance(calibration) == pytest.approx(1e-6)
    model = sizing.predict(calibration, 15e-15)
    r_wilson = (1 + 100) * 1e8
    assert model.gain == pytest.approx(1e-6 * (r_wilson * 11e9 / (r_wilson + 11e9)), rel=1e-6)
    assert model.ratio == pytest.approx(3.0)
    assert (model.share, model.tail_a) == (pytest.approx(1 / 3), pytest.approx(60e-9))
    # the load's 40 nA is two thirds of the tail's 60 nA
    assert sizing.load_ratio(calibration) == pytest.approx(40 / 60)


def test_ratio_and_transconductance_refuse_a_missing_or_zero_figure():
    with pytest.raises(sizing.SizingError, match="MR"):
        sizing.mirror_ratio(_calibration(devices={"MR": {"id": 0.0}}))
    with pytest.raises(sizing.SizingError, match="pair device"):
        sizing.transconductance(_calibration(devices={"MV": {"gm": 0.0}}))
    calibration = _calibration()
    del calibration.devices["MV"]["gm"]
    with pytest.raises(sizing.SizingError, match="no gm for MV"):
        sizing.transconductance(calibration)
    with pytest.raises(sizing.SizingError):
        sizing.load_ratio(_calibration(devices={"MR": {"id": 0.0}, "MV": {"id": 0.0}}))


def test_heaviest_load_in_both_orders():
    # loads of 60 nA and 61 nA on the same 80 nA tail
    light = _calibration(devices={"ML": {"id": -60e-9}})
    heavy = _calibration(devices={"ML": {"id": -61e-9}})
    for items in ([light, heavy], [heavy, light]):
        item, load = sizing.heaviest_load(items)
        assert item is heavy and load == pytest.approx(61 / 80)
    with pytest.raises(sizing.SizingError):
        sizing.heaviest_load([])


def test_devices_with_a_garbled_ratio_fail():
    assert sizing.Design(devices=_devices(ratio=2)).device("MW1").w == 6
    for ratio in (0, -3):
        with pytest.raises(sizing.SizingError, match="ratio"):
            _devices(ratio=ratio)


def test_injection_step_scales_onto_the_hold_capacitance():
    assert sizing.injection_step("tt") == pytest.approx(4.43e-3 * 0.05 / sizing.DESIGN.hold_pf)
    assert sizing.injection_step("tt", replace(sizing.DESIGN, c5_pf=0.45)) == pytest.approx(4.43e-3 * 0.05 / 2.95)
    with pytest.raises(sizing.SizingError):
        sizing.injection_step("nokit")


def _pair_of_devices(width=2, length=1):
    return [sizing.Device("A", "n", "D", "G", "S", "B", width, length),
            sizing.Device("B", "n", "D", "G", "S", "B", width, length)]


def test_rows_by_hand():
    # two W=2 L=1 devices as four 1 um fingers with a dummy at each end: 4 + 2 + 7 x 0.58 um long,
    # 1 um of finger and 0.52 um of gate contacts high; in two rows 2 + 2 + 5 x 0.58 long, two rows high
    assert sizing.rows(_pair_of_devices(), 1, 1) == pytest.approx((6 + 7 * 0.58, 1.52))
    assert sizing.rows(_pair_of_devices(), 1, 2) == pytest.approx((4 + 5 * 0.58, 2 * 1.52 + 0.27))


def test_rows_without_dummies_keep_each_length():
    # W=1 L=16 and W=1 L=0.5 in one row without dummies: 16.5 + 3 x 0.58 um long
    devices = [sizing.Device("A", "p", "D", "G", "S", "B", 1, 16), sizing.Device("B", "p", "D", "G", "S", "B", 1, 0.5)]
    assert sizing.rows(devices, 1, 1, matched=False) == pytest.approx((16.5 + 3 * 0.58, 1.52))


def test_ring_area_by_hand():
    # one group in one row inside a substrate ring of 2 x (0.27 + 0.41) um
    area = sizing.ring_area([(_pair_of_devices(), True)], False, finger_widths=(1,), folds=(1,))
    assert area == pytest.approx((6 + 7 * 0.58 + 1.36) * (1.52 + 1.36))
    # in a well the ring grows by 0.18 um of n-well on each side
    area = sizing.ring_area([(_pair_of_devices(), True)], True, finger_widths=(1,), folds=(1,))
    assert area == pytest.approx((6 + 7 * 0.58 + 1.72) * (1.52 + 1.72))


def test_ring_area_stacks_groups_in_either_order():
    short = (_pair_of_devices(1, 0.5), False)
    long = (_pair_of_devices(2, 1), True)
    expected = (6 + 7 * 0.58 + 1.36) * (1.52 + 1.52 + 0.27 + 1.36)
    for groups in ([short, long], [long, short]):
        assert sizing.ring_area(groups, False, finger_widths=(1,), folds=(1,)) == pytest.approx(expected)


def test_ring_area_takes_the_smaller_fold():
    # eight fingers of L=8 fold into two rows of four
    one = sizing.ring_area([(_pair_of_devices(4, 8), True)], False, finger_widths=(1,), folds=(1,))
    both = sizing.ring_area([(_pair_of_devices(4, 8), True)], False, finger_widths=(1,), folds=(1, 2))
    assert both < one


def test_area_refuses_an_empty_group_or_no_rows():
    with pytest.raises(sizing.SizingError):
        sizing.rows([], 1, 1)
    with pytest.raises(sizing.SizingError):
        sizing.rows(_pair_of_devices(), 1, 0)
    with pytest.raises(sizing.SizingError):
        sizing.ring_area([], False)


def test_area_report_takes_the_core_row_of_the_specification(tmp_path):
    assert sizing.specification_max("area") == 600
    assert sizing.specification_max("static_current") == 150
    assert "of the core's 600 um2" in sizing.area_report()
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "area"\nmax = "600"\n')
    with pytest.raises(sizing.SizingError, match="area"):
        sizing.area_report(limits=limits)


def test_area_table_covers_every_device_once():
    names = [name for _, _, groups in sizing.RINGS for _, members, _ in groups for name in members]
    assert sorted(names) == sorted(device.name for device in sizing.DESIGN.devices)
    table, spacing = sizing.area_table()
    assert sum(row[2] for row in table) == pytest.approx(sum(device.gate_area for device in sizing.DESIGN.devices))
    assert sizing.footprint() == pytest.approx(sum(row[3] for row in table) + spacing)


# reading runs and netlists

def test_read_calibration_refuses_a_missing_figure():
    values = {"gain_dc": 1000.0, "f3db": 1e3, "unity": 1e6}
    with pytest.raises(sizing.SizingError, match="printed no"):
        sizing.read_calibration(sizing.condition("tt"), values, {"vtrip": 0.69, "comp_trip": 1.3, "comp_rest": 1.45})


def test_parse_printed_ignores_garbled_lines():
    values = sizing.parse_printed("gain_dc = 6.2e+03\nunity = four\nf3db = 8.8e2 Hz\n")
    assert values == {"gain_dc": 6.2e3}


def test_unknown_corner_fails():
    with pytest.raises(sizing.SizingError):
        sizing.condition("nokit")


def test_wrong_kit_section_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(sizing.SizingError):
        sizing.calibrate(sizing.Condition("nokit", "nokit", 1.8, 27), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="ngspice"):
        sizing.run_ngspice("* empty\n.end\n", tmp_path, "empty")


def test_schematic_matches_the_design(tmp_path):
    path = netlist(ROOT / "xschem/mcbs_comparator.sch", tmp_path / "mcbs_comparator.spice", subckt=True)
    assert sizing.compare_schematic(path.read_text()) == []


def test_schematic_with_another_width_is_caught():
    tail = sizing.DESIGN.device("MT")
    drawn = f"XMT S VBP VDD VDD sky130_fd_pr__pfet_01v8 L={tail.l} W={tail.w} "
    text = sizing.subcircuit().replace(drawn, drawn.replace(f"W={tail.w} ", f"W={tail.w * 0.55:g} "))
    assert text != sizing.subcircuit()
    assert any(line.startswith("MT is") for line in sizing.compare_schematic(text))


def test_schematic_with_a_missing_device_and_garbled_size_fails():
    text = sizing.subcircuit()
    dropped = "\n".join(line for line in text.split("\n") if not line.startswith("XMK "))
    assert "MK is missing" in sizing.compare_schematic(dropped)
    with pytest.raises(sizing.SizingError):
        sizing.compare_schematic(text.replace("L=0.5 W=1 ", "L=half W=1 ", 1))
    with pytest.raises(sizing.SizingError, match="nf=2"):
        sizing.compare_schematic(text.replace("L=0.5 W=1 nf=1", "L=0.5 W=1 nf=2", 1))


# the model against the kit's ac response

@pytest.fixture(scope="module")
def calibrations(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("sizing")
    corners = [sizing.condition(name) for name in ("tt",) + sizing.CALIBRATION_CORNERS]
    with ThreadPoolExecutor(4) as pool:
        return {item.corner.name: item for item in pool.map(lambda corner: sizing.calibrate(corner, folder), corners)}


def _c_out(calibrations):
    return sum(sizing.output_capacitance(calibrations[name]) for name in sizing.CALIBRATION_CORNERS) / 3


@pytest.mark.parametrize("corner", ["tt", "ff_1v62"])
def test_model_gain_and_gbw_agree_with_the_ac_run(calibrations, corner):
    item = calibrations[corner]
    model = sizing.predict(item, _c_out(calibrations))
    sizing.check_model(model.gain, item.gain_dc, f"{corner} gain")
    sizing.check_model(model.gbw_hz, item.gbw_hz, f"{corner} GBW")
    sizing.check_model(model.unity_hz, item.unity_hz, f"{corner} unity")


def test_supply_current_by_hand(calibrations):
    # The load balances the mirror's output, k x I_R with k about 3.2 and I_R about 21 nA, which is about
    # the tail's 67 nA; at rest the sink and the pull-up come on as well.
    item = calibrations["tt"]
    tail = abs(item.op("MR", "id")) + abs(item.op("MV", "id"))
    load = sizing.mirror_ratio(item) * abs(item.op("MR", "id"))
    assert tail == pytest.approx(sizing.DESIGN.tail_na * 1e-9, rel=0.03)
    assert load == pytest.approx(tail, rel=0.03)
    assert item.supply_a["autozero"] == pytest.approx(tail + load, rel=0.03)
    rest = tail + load + item.restoring_a["sink"] + item.restoring_a["pull_up"]
    assert item.supply_a["resting high"] == pytest.approx(rest, rel=0.03)
    assert sizing.supply_na(item) == (pytest.approx(item.supply_a["resting high"] * 1e9), "resting high")


def test_autozero_noise_against_the_noise_run(calibrations):
    # the calibration deck's closed loop: COMP on V5, V5 on C_d + C_5, noise above 1 kHz
    for name in ("tt", "ss_1v62"):
        item = calibrations[name]
        model = sizing.predict(item, _c_out(calibrations))
        hand = sizing.autozero_noise(item.corner.temp, model.kappa_p, sizing.DESIGN.hold_pf * 1e-12, model.share,
                                     model.ratio)
        assert item.autozero_v == pytest.approx(hand, rel=0.35), name


def test_decision_time_against_the_decision_bench(calibrations, tmp_path):
    deck = ROOT / "build/bench/decision.spice"
    if not deck.is_file():
        subprocess.run(["make", "build/bench/decision.spice"], cwd=ROOT, check=True, capture_output=True)
    # the bench runs alone at tt with its own models and supply
    printed = sizing.run_ngspice(deck.read_text(), tmp_path, "decision", timeout=600)
    item = calibrations["tt"]
    hand = sizing.decision(item, _c_out(calibrations), sizing.DECISION_LSB)
    assert printed["t_coarse_one_us"] == pytest.approx(hand.t_one_us, rel=0.5)
    assert printed["t_coarse_half_us"] == pytest.approx(hand.t_half_us, rel=0.5)
    # the sizing's own run of the bench, moved to tt and to the drawn sizes, prints nearly the same;
    # its subcircuit leaves out the symbols' nrd and nrs
    moved = sizing.decision_figures(sizing.condition("tt"), tmp_path, deck.read_text())
    for key, value in moved.items():
        assert value == pytest.approx(printed[key], rel=0.02, abs=0.005), key


def test_bench_deck_moves_the_bench_to_a_corner_and_the_design():
    deck = ROOT / "build/bench/decision.spice"
    subprocess.run(["make", "build/bench/decision.spice"], cwd=ROOT, check=True, capture_output=True)
    text = deck.read_text()
    design = replace(sizing.Choice(), tail_load=(2, 4.7), vaz_offset=0.21).design()
    moved = sizing.bench_deck(text, sizing.condition("ss_1v62"), design)
    assert "sky130.lib.spice ss\n.temp 85\n" in moved
    assert "\n.param vdd=1.62\n" in moved and "\n.param vdd=1.8\n" not in moved
    assert "\n.param vaz={vdd/2 - 0.21}\n" in moved
    assert "XMRP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 " in moved
    assert sizing.subcircuit(design) in moved
    with pytest.raises(sizing.SizingError, match="vdd"):
        sizing.bench_deck(text.replace(".param vdd=1.8", ".param vdd=1.80"), sizing.condition("tt"))


def test_gain_and_gbw_against_the_ac_bench(calibrations, tmp_path):
    # both load COMP with the tile's switch and wiring, so they must agree closely at tt
    deck = ROOT / "build/bench/ac.spice"
    subprocess.run(["make", "build/bench/ac.spice"], cwd=ROOT, check=True, capture_output=True)
    printed = sizing.run_ngspice(deck.read_text(), tmp_path, "ac", timeout=600)
    item = calibrations["tt"]
    assert printed["gain_db"] == pytest.approx(sizing.db(item.gain_dc), abs=1.0)
    assert printed["gbw_mhz"] == pytest.approx(item.gbw_hz / 1e6, rel=0.1)
    # the tail node follows RAMP by about MR's part of the pair's gm (0.31 at tt), also at 1 MHz
    follow = item.op("MR", "gm") / (item.op("MR", "gm") + item.op("MV", "gm"))
    assert printed["s_follow_1meg"] == pytest.approx(follow, rel=0.25)


def test_search_figures_of_a_run(calibrations):
    item = calibrations["tt"]
    bench = {"trip_gap_v": 0.14, "ov_coarse_lsb": 0.3, "ov_fine_lsb": 0.2, "plane_spread_lsb": 0.1, "false_trips": 0}
    row = figures(item, bench)
    assert (row.trip_gap_v, row.ov_coarse_lsb, row.ov_fine_lsb, row.plane_spread_lsb) == (0.14, 0.3, 0.2, 0.1)
    room = sizing.headroom(item)
    assert row.gain_db == pytest.approx(sizing.db(item.gain_dc))
    assert row.margin_mv == pytest.approx(room.margin * 1e3)
    assert row.noise_lsb == pytest.approx(sizing.total_noise(*sizing.noise_terms(item)) / room.lsb)
    assert row.supply_na == pytest.approx(sizing.supply_na(item)[0])


# the area search

def _figures(condition="tt", **values):
    passing = dict(gain_db=66, gbw_mhz=2, margin_mv=50, trip_gap_v=0.15, ov_coarse_lsb=2, ov_fine_lsb=2,
                   plane_spread_lsb=0.25, false_trips=0, noise_lsb=0.15, supply_na=125, floor_v=0.45, ceiling_v=0.75,
                   vdd=1.62)
    passing.update(values)
    return sizing.Figures(condition, **passing)


def test_figures_at_every_limit_keep_the_rules():
    assert sizing.misses([_figures()]) == []


@pytest.mark.parametrize("name,sense,limit", sizing.rules())
def test_just_past_each_limit_misses(name, sense, limit):
    past = limit * (0.999 if sense == "min" else 1.001) if limit else 1e-6
    found = sizing.misses([_figures(**{name: past})])
    assert len(found) == 1 and name in found[0]


def test_decision_limits_are_read_from_the_configuration(tmp_path):
    limits = {name: limit for name, _, limit in sizing.rules()}
    assert (limits["trip_gap_v"], limits["ov_coarse_lsb"], limits["plane_spread_lsb"]) == (0.15, 2, 0.25)
    broken = tmp_path / "mcbs.toml"
    broken.write_text((ROOT / "signoff/mcbs.toml").read_text().replace('name = "plane_spread"', 'name = "spread"'))
    with pytest.raises(sizing.SizingError, match="plane_spread"):
        sizing.rules(broken)
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.misses([_figures()], tmp_path / "nothing.toml")


def test_missing_or_garbled_figures_miss():
    assert sizing.misses([_figures(noise_lsb=math.nan)]) != []
    with pytest.raises(sizing.SizingError):
        sizing.misses([])


def test_worst_in_both_orders():
    low, high = _figures("a", gain_db=70, noise_lsb=0.10), _figures("b", gain_db=67, noise_lsb=0.14)
    for rows in ([low, high], [high, low]):
        assert sizing.worst(rows, "gain_db") == 67
        assert sizing.worst(rows, "noise_lsb") == 0.14
    with pytest.raises(sizing.SizingError):
        sizing.worst([low], "area")


def test_fitted_offset_by_hand():
    # 0.81 V less (0.70 V - 50 mV - 10 mV) is 0.17 V; the floor then keeps 0.64 - 0.50 = 140 mV
    assert sizing.fitted_offset([_figures(floor_v=0.50, ceiling_v=0.70)]) == pytest.approx(0.17)
    # 0.1712 V is rounded up to the next 5 mV
    assert sizing.fitted_offset([_figures(floor_v=0.50, ceiling_v=0.6988)]) == pytest.approx(0.175)


def test_fitted_offset_takes_the_tighter_ceiling_in_both_orders():
    loose, tight = _figures("a", ceiling_v=0.75, floor_v=0.45), _figures("b", ceiling_v=0.70, floor_v=0.45)
    for rows in ([loose, tight], [tight, loose]):
        assert sizing.fitted_offset(rows) == pytest.approx(0.17)


def test_fitted_offset_just_past_the_floor_is_none():
    # vaz 0.64 V: a floor of 0.58 V leaves exactly 60 mV, 0.581 V leaves less
    assert sizing.fitted_offset([_figures(floor_v=0.58, ceiling_v=0.70)]) == pytest.approx(0.17)
    assert sizing.fitted_offset([_figures(floor_v=0.581, ceiling_v=0.70)]) is None


def test_fitted_offset_refuses_missing_figures():
    with pytest.raises(sizing.SizingError):
        sizing.fitted_offset([_figures(floor_v=math.nan)])
    with pytest.raises(sizing.SizingError):
        sizing.fitted_offset([])


def test_choice_round_trip_and_a_design_off_the_levers():
    assert sizing.choice_of(sizing.DESIGN).design() == sizing.DESIGN
    assert sizing.Choice().design() == sizing.DESIGN
    # the levers keep MR at half MV, MW1 and MW4 at a third, and the reference and cascode with the tail
    design = replace(sizing.Choice(), pair=(20, 1), wilson=(6, 1), wilson_top=(5, 0.5), tail_load=(2, 4.7)).design()
    assert (design.device("MR").w, design.device("MR").l) == (10, 1)
    assert (design.device("MW1").w, design.device("MW4").w) == (2, 1.67)
    assert design.reference == (2, 4) and (design.device("MC").w, design.device("MC").l) == (2, 4)
    assert (design.device("ML").l, design.device("ML").m) == (4.7, 2)
    devices = tuple(replace(device, w=device.w / 2) if device.name == "MW4" else device
                    for device in sizing.DESIGN.devices)
    with pytest.raises(sizing.SizingError):
        sizing.choice_of(replace(sizing.DESIGN, devices=devices))


def test_neighbours_move_one_or_two_levers_by_one_option():
    start = sizing.Choice()
    fields = [field for _, field, _ in sizing.AREA_LEVERS]
    found = sizing.neighbours(start)
    assert len(found) == len(set(found))
    for item in found:
        moved = [field for field in fields if getattr(item, field) != getattr(start, field)]
        assert 1 <= len(moved) <= 2
        for field in moved:
            options = dict((each, values) for _, each, values in sizing.AREA_LEVERS)[field]
            assert abs(options.index(getattr(item, field)) - options.index(getattr(start, field))) == 1


class _ToySearch(sizing.Search):
    """Keeps every rule while the pair and the Wilson mirror hold 20 um2 of gate between them, so the
    smallest choice trades one against the other."""

    def trial(self, choice, note=""):
        if choice not in self.trials:
            design = choice.design(self.base)
            gate = sum(design.device(name).gate_area for name in ("MR", "MV", "MW1", "MW2"))
            noise = 0.15 * 20 / gate
            self.trials[choice] = sizing.Trial(choice, sizing.footprint(design), [_figures(noise_lsb=noise)], note)
        return self.trials[choice]


def test_descent_ends_at_a_smaller_choice_that_keeps_the_rules(tmp_path):
    search = _ToySearch(tmp_path)
    start = sizing.Choice()
    best, reason = search.descend(start, per_step=100, limit=1000)
    assert best.ok and best.area_um2 < search.trial(start).area_um2
    assert reason == "no smaller neighbour keeps every rule"
    # no neighbour of the end is both smaller and inside the rules
    for item in sizing.neighbours(best.choice):
        trial = search.trial(item)
        assert not (trial.ok and trial.area_um2 < best.area_um2 - 0.5)


def test_descent_refuses_a_start_that_misses(tmp_path):
    search = _ToySearch(tmp_path)
    # 2.5 + 5 + 1.67 + 5 um2 of gate
    start = replace(sizing.Choice(), wilson=(5, 1))
    with pytest.raises(sizing.SizingError, match="misses"):
        search.descend(start)


# the tile's load on COMP

def test_tile_load_matches_the_switch_symbol_by_hand():
    # W=2 in two fingers: one shared drain of 1 um x 0.29 um, two outer sources
    switch, wire = sizing.tile_load("COMP", "V5", "0")
    assert " L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16" in switch
    assert switch.split()[1:4] == ["COMP", "0", "V5"]
    assert wire == "CWIRE COMP 0 5.26f"


def test_benches_load_comp_as_the_sizing_does(tmp_path):
    width, length, fingers = sizing.DESIGN.switch
    for bench in ("ac", "decision", "noise"):
        text = netlist(ROOT / f"xschem/{bench}_tb.sch", tmp_path / f"{bench}.spice").read_text()
        switches = [line for line in text.splitlines() if line.startswith("XMAZ")]
        assert switches, bench
        for line in switches:
            assert f" L={length:g} W={width:g} nf={fingers} " in line
        assert f".param cwire={sizing.DESIGN.wire_ff:g}f" in text
        assert f".param vaz={{vdd/2 - {sizing.DESIGN.vaz_offset:g}}}" in text


def test_bench_references_follow_the_design(tmp_path):
    # VBP comes from one reference unit, and the ac bench's tail replica is the tail itself
    tail = sizing.DESIGN.device("MT")
    width, length = sizing.DESIGN.reference
    for bench in ("ac", "supply", "noise", "decision"):
        text = netlist(ROOT / f"xschem/{bench}_tb.sch", tmp_path / f"{bench}.spice").read_text()
        lines = [line for line in text.replace("\n+", " ").splitlines() if line.startswith(("XMRP ", "XMTR "))]
        assert any(line.startswith("XMRP VBP VBP VDD VDD ") for line in lines), bench
        assert f"\nIbp VBP 0 {sizing.DESIGN.reference_na:g}n\n" in text, bench
        for line in lines:
            if line.startswith("XMTR"):
                assert f" L={tail.l:g} W={tail.w:g} nf=1 " in line and f" m={tail.m}" in line, line
            else:
                assert f" L={length:g} W={width:g} nf=1 " in line and " m=1" in line, line


def test_autozero_switch_is_the_switch_primitive(tmp_path):
    text = netlist(ROOT / "xschem/wp_switch_n.sch", tmp_path / "switch.spice", subckt=True).read_text()
    width, length, fingers = sizing.DESIGN.switch
    assert any(line.startswith("XMS A CK B ") and f"L={length:g} W={width:g} nf={fingers} " in line
               for line in text.splitlines())


def test_a_choice_whose_runs_fail_is_a_miss(tmp_path):
    def refused(design, folder):
        raise sizing.SizingError("ngspice reported an error on calibrate_tt: Fatal error")

    search = sizing.Search(tmp_path, runner=refused)
    trial = search.trial(sizing.Choice())
    assert not trial.ok and "the runs failed" in trial.misses[0]
    assert search.fitted(sizing.Choice()) is trial
    assert "the runs failed" in trial_row("x", trial)[-1]
