"""The paper's gain and GBW equations and the comparator's small-signal model."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from winplane.sizing.design import DESIGN, SizingError, thermal_voltage
from winplane.sizing.headroom import AUTOZERO_MARGIN


# paper's equations (6) and (7)

def _check_pair(share, ratio=1):
    if not 0 < share < 1:
        raise SizingError(f"the RAMP device's share {share} of the tail must lie between 0 and 1")
    if not ratio > 0:
        raise SizingError(f"the mirror ratio {ratio} must be above zero")


def gain_eq6(early_v, kappa, ut, share=0.5):
    """Equation (6), for a pair whose RAMP device carries `share` of the tail.

    G_m grows as the V5 device's share (1 - share) of the tail while the output resistance falls as the
    output current, so the paper's balanced gain is scaled by 2 (1 - share); the mirror ratio cancels.
    """
    _check_pair(share)
    return (early_v * kappa / ut) ** 2 / 6 * 2 * (1 - share)


def gbw_eq7(tail_a, kappa, ut, c_out, share=0.5, ratio=1):
    """Equation (7), for an unequal pair and a mirror of current ratio `ratio`.

    In weak inversion G_m = ratio kappa I_R I_V / (U_T I_tail), which is kappa I_tail / (4 U_T) for the
    paper's balanced pair and 1:1 mirror.
    """
    _check_pair(share, ratio)
    if c_out <= 0:
        raise SizingError("output capacitance must be above zero")
    return tail_a * kappa * 4 * share * (1 - share) * ratio / (8 * math.pi * ut * c_out)


def db(value):
    if value <= 0:
        raise SizingError(f"gain {value} has no decibel value")
    return 20 * math.log10(value)


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def unity_frequency(response):
    """Frequency where |response(f)| falls through one, found by brentq on log10(f)."""
    low, high = 1e-3, 1e13
    if abs(response(low)) <= 1:
        raise SizingError("the gain is at or below one at low frequency")
    if abs(response(high)) > 1:
        raise SizingError("no unity crossing below 10 THz")
    exponent = brentq(lambda value: abs(response(10 ** value)) - 1, math.log10(low), math.log10(high))
    return 10 ** exponent


def wilson_response(frequency, gm_in, gm_diode, gm_out, c_x, c_g):
    """Current gain of the four-transistor Wilson mirror with its input node X and gate node G, over
    its low-frequency value gm_diode / gm_in (the mirror's ratio).

    Node X carries the input current against MW1's mirrored current, node G the diode MW2 under the
    output device MW3. With equal g_m and C_X = C_G it is one pole at g_m / C, because the zero of G's
    branch cancels one of the pair of poles.
    """
    s = 2j * math.pi * frequency
    return gm_out * gm_in * (gm_diode + c_g * s) / (
        (gm_diode + gm_out + c_g * s) * c_x * s * gm_diode + gm_in * gm_out * gm_diode)


# the model

@dataclass
class Prediction:
    corner: str
    ut: float
    kappa_p: float
    kappa_n: float
    early_p: float
    early_n: float
    gm_a_per_v: float
    r_wilson: float
    r_cascode: float
    gain: float
    gain_eq6: float
    c_out: float
    pole_out_hz: float
    pole_x_hz: float
    pole_g_hz: float
    gbw_hz: float
    gbw_eq7_hz: float
    unity_hz: float
    tail_a: float
    ratio: float
    share: float


def mirror_ratio(calibration):
    """The Wilson's current ratio at the operating point, MW3's current over MR's."""
    current_r = abs(calibration.op("MR", "id"))
    if not current_r > 0:
        raise SizingError(f"{calibration.corner.name}: MR carries no current")
    return abs(calibration.op("MW3", "id")) / current_r


def transconductance(calibration):
    """G_m from RAMP to COMP: the pair's two g_m in series, times the mirror's ratio."""
    gm_r, gm_v = calibration.op("MR", "gm"), calibration.op("MV", "gm")
    if not (gm_r > 0 and gm_v > 0):
        raise SizingError(f"{calibration.corner.name}: a pair device has no transconductance")
    return mirror_ratio(calibration) * gm_r * gm_v / (gm_r + gm_v)


def kappa(gm, current, ut):
    if current <= 0:
        raise SizingError("a device carries no current")
    return gm * ut / current


def early_voltage(current, gds):
    if gds <= 0:
        raise SizingError("a device has no output conductance")
    return current / gds


def predict(calibration, c_out, design=DESIGN):
    """Gain and GBW of the comparator from the calibrated device figures and an output capacitance."""
    ut = thermal_voltage(calibration.corner.temp)
    op = calibration.op
    current_r, current_v = abs(op("MR", "id")), abs(op("MV", "id"))
    gm_r = op("MR", "gm")
    ratio = mirror_ratio(calibration)
    gm = transconductance(calibration)

    # Wilson output: MW3 over the diode MW2, with MW1 holding the input current through MW4, so
    # R_out = r_o3 (1 + g_m1 r_o1 g_m3 / g_m2)
    r_wilson = (1 + op("MW1", "gm") / op("MW1", "gds") * op("MW3", "gm") / op("MW2", "gm")) / op("MW3", "gds")
    # cascode load
    r_cascode = (op("MC", "gm") + op("MC", "gmbs")) / op("MC", "gds") / op("ML", "gds")
    gain = gm * parallel(r_wilson, r_cascode)

    kappa_p = kappa(gm_r, current_r, ut)
    kappa_n = kappa(op("MW3", "gm"), abs(op("MW3", "id")), ut)
    early_p = early_voltage(abs(op("MC", "id")), op("MC", "gds"))
    early_n = early_voltage(abs(op("MW3", "id")), op("MW3", "gds"))
    mean_kappa = (kappa_p + kappa_n) / 2
    mean_early = math.sqrt(early_p * early_n)

    r_out = parallel(r_wilson, r_cascode)
    pole_out = 1 / (2 * math.pi * r_out * c_out)
    # mirror: the gate node G carries MW1 and MW2, the input node X carries MW3 and MW4
    c_g = op("MW1", "cgg") + op("MW2", "cgg")
    c_x = op("MW3", "cgg") + op("MW4", "cgg")
    pole_g = op("MW2", "gm") / (2 * math.pi * c_g)
    pole_x = op("MW1", "gm") / (2 * math.pi * c_x)

    def response(frequency):
        mirror = wilson_response(frequency, op("MW1", "gm"), op("MW2", "gm"), op("MW3", "gm"), c_x, c_g)
        return gain * mirror / complex(1, frequency / pole_out)

    unity = unity_frequency(response)
    tail = current_r + current_v
    share = current_r / tail
    return Prediction(calibration.corner.name, ut, kappa_p, kappa_n, early_p, early_n, gm, r_wilson, r_cascode,
                      gain, gain_eq6(mean_early, mean_kappa, ut, share), c_out, pole_out, pole_x, pole_g,
                      gain * pole_out, gbw_eq7(tail, mean_kappa, ut, c_out, share, ratio), unity, tail, ratio, share)


def output_capacitance(calibration):
    """C_out from the ac run: the dominant pole and the low-frequency gain give R_out and C."""
    r_out = calibration.gain_dc / transconductance(calibration)
    return 1 / (2 * math.pi * r_out * calibration.f3db_hz)


MODEL_TOLERANCE_DB = 4.0


def check_model(model_value, simulated_value, what, tolerance_db=MODEL_TOLERANCE_DB):
    """Fails when the model and the simulation differ by more than the tolerance, either way."""
    if not (model_value > 0 and simulated_value > 0):
        raise SizingError(f"{what}: model {model_value} or simulation {simulated_value} is not above zero")
    difference = 20 * math.log10(model_value / simulated_value)
    if abs(difference) > tolerance_db:
        raise SizingError(f"{what}: the model is {difference:+.1f} dB from the simulation, "
                          f"more than {tolerance_db:g} dB")
    return difference


def slowest(predictions):
    """The prediction with the lowest GBW."""
    if not predictions:
        raise SizingError("no prediction to choose from")
    return min(predictions, key=lambda item: item.gbw_hz)


# sizing steps from the equations

# the tile's own share beyond the comparator: bias lines, latch, switches and their leakage
OTHER_STATIC_NA = 10.0
GBW_TARGET_HZ = 2e6
GAIN_TARGET_DB = 66.0


def load_ratio(calibration):
    """The load's current over the tail's; the load balances the mirror's output, ratio x I_R."""
    op = calibration.op
    tail = abs(op("MR", "id")) + abs(op("MV", "id"))
    if not tail > 0:
        raise SizingError(f"{calibration.corner.name}: the pair carries no current")
    return abs(op("ML", "id")) / tail


def heaviest_load(calibrations):
    """The calibration whose load carries the most of its tail, and that share."""
    if not calibrations:
        raise SizingError("no calibration to choose from")
    item = max(calibrations, key=load_ratio)
    return item, load_ratio(item)


def tail_budget_na(restoring_na, limit_na, load, other_na=OTHER_STATIC_NA):
    """Largest tail current that the static row (limit_na) allows when the load carries `load` times
    the tail."""
    if not load >= 0:
        raise SizingError(f"the load's share {load} of the tail must be zero or more")
    budget = (limit_na - other_na - restoring_na) / (1 + load)
    if budget <= 0:
        raise SizingError("the static row leaves no tail current")
    return budget


def c_out_budget(tail_a, kappa_value, ut, gbw_hz=GBW_TARGET_HZ, share=0.5, ratio=1):
    """Largest output capacitance that equation (7) allows for a GBW."""
    if gbw_hz <= 0:
        raise SizingError("the GBW target must be above zero")
    return gbw_eq7(tail_a, kappa_value, ut, 1.0, share, ratio) / gbw_hz


def early_voltage_for_gain(gain_db, kappa_value, ut, share=0.5):
    """Early voltage that equation (6) asks for a gain."""
    return math.sqrt(10 ** (gain_db / 20) / gain_eq6(1.0, kappa_value, ut, share))


def narrowest_ratio(margin_v, kappa_value, ut, minimum_v=AUTOZERO_MARGIN):
    """Factor by which a device's W/L may shrink before a side of the autozero window falls to the
    minimum margin; in weak inversion V_GS rises by n U_T ln(1 / factor), with n = 1 / kappa."""
    if kappa_value <= 0:
        raise SizingError("kappa must be above zero")
    return math.exp(-(margin_v - minimum_v) * kappa_value / ut)
