"""Input noise of the comparator and the lower bound on C_5."""

import math
from dataclasses import dataclass

from scipy.integrate import quad
from scipy.optimize import brentq

from winplane.sizing.design import BOLTZMANN, DESIGN, KELVIN, SizingError
from winplane.sizing.equations import _check_pair


NOISE_LIMIT_LSB = 0.15


@dataclass
class Noise:
    corner: str
    autozero_uv: float
    sampling_uv: float
    flicker_uv: float
    decision_uv: float
    injection_uv: float
    total_uv: float
    total_lsb: float


def noise_ok(total_v, lsb_v):
    if lsb_v <= 0:
        raise SizingError("the LSB must be above zero")
    return total_v / lsb_v <= NOISE_LIMIT_LSB


def autozero_noise(temp_c, kappa_value, hold_f, share=0.5, ratio=1):
    """rms noise frozen on the hold node when the autozero loop opens, sqrt(F 4 kT / (kappa C)).

    In weak inversion each device has 2 q I_d of shot noise. With the RAMP device at a share s of the
    tail and a mirror of ratio k, G_m = k kappa s (1 - s) I_tail / U_T, and in units of
    2 q U_T^2 / (kappa^2 I_tail) the input-referred density is 1 / s for MR, 1 / (1 - s) for MV,
    1 / (1 - s)^2 for the tail, 1 / (s (1 - s)^2) for MW1 and that over k for MW2 and the load ML each.
    Over the closed loop's noise bandwidth G_m / (4 C) the sum N gives F = N k s (1 - s) / 8, which is
    one for the balanced pair and 1:1 mirror.
    """
    if hold_f <= 0 or kappa_value <= 0:
        raise SizingError("hold capacitance and kappa must be above zero")
    _check_pair(share, ratio)
    rest = 1 - share
    terms = 1 / share + 1 / rest + 1 / rest ** 2 + (1 + 2 / ratio) / (share * rest ** 2)
    kt = BOLTZMANN * (temp_c + KELVIN)
    return math.sqrt(terms * ratio * share * rest / 8 * 4 * kt / (kappa_value * hold_f))


def sampling_noise(temp_c, cd_f, c5_f):
    """kT/C frozen on V5 when the select switch opens after sampling."""
    if cd_f <= 0 or c5_f <= 0:
        raise SizingError("both capacitances must be above zero")
    kt = BOLTZMANN * (temp_c + KELVIN)
    return math.sqrt(kt * cd_f / (c5_f * (cd_f + c5_f)))


def flicker_drift(flicker_v2, conversion_s, bandwidth_hz):
    """rms change of a 1/f input noise (density flicker_v2 / f) over the time from autozero to a decision."""
    if conversion_s <= 0 or bandwidth_hz <= 0:
        raise SizingError("conversion time and bandwidth must be above zero")
    # 2 (1 - cos 2 pi f T) / f from 1/(100 T) to the bandwidth, integrated in u = ln f where df / f = du.
    # The cosine runs through about T times the bandwidth cycles (127 at 8 bits), so quad gets a large limit.
    low, high = 1 / (100 * conversion_s), bandwidth_hz
    total, error = quad(lambda u: 2 * (1 - math.cos(2 * math.pi * math.exp(u) * conversion_s)),
                        math.log(low), math.log(high), limit=5000)
    if not error <= 1e-6 * total:
        raise SizingError(f"the drift integral did not converge (error {error:.3g} on {total:.6g})")
    return math.sqrt(flicker_v2 * total)


def split_density(density):
    """White level (V2/Hz) and flicker coefficient K (V2, density K / f) of an input-referred spectrum.

    The white level is the floor of the spectrum, and K comes from the two lowest frequencies, less the
    white level. The floor is taken rather than the highest frequency because the mirror poles lift
    the input-referred density there.
    """
    if len(density) < 3:
        raise SizingError("the noise spectrum needs at least three frequencies")
    frequencies = sorted(density)
    if any(not density[frequency] > 0 for frequency in frequencies):
        raise SizingError("a noise density is zero, negative or not a number")
    white = min(density.values()) ** 2
    flicker = [(density[frequency] ** 2 - white) * frequency for frequency in frequencies[:2]]
    if min(flicker) <= 0:
        raise SizingError("the low-frequency density is not above the white level")
    return white, sum(flicker) / len(flicker)


def decision_noise(white_v2, tc_s):
    """rms input noise that a decision integrating over one comparison period sees (bandwidth 1 / (2 T_c))."""
    if white_v2 < 0 or tc_s <= 0:
        raise SizingError("white density must be positive and T_c above zero")
    return math.sqrt(white_v2 / (2 * tc_s))


# Step left by the wp_switch_n autozero switch with its dummy on 50 fF, from its injection bench
# after extraction (signoff run signoff/primitives.toml); the crossings take the corner of their devices.
SWITCH_STEP_50FF_MV = {"tt": 4.43, "ss_1v62": 1.43, "ss_1v98": 6.51, "ff_1v62": 2.33, "ff_1v98": 8.24,
                       "ss_1v62_cold": 1.43, "ff_1v62_hot": 2.33, "ss_fastrc": 1.43, "ff_slowrc": 2.33}


def injection_step(corner_name, design=DESIGN):
    """The switch's step on 50 fF, shared onto the whole hold capacitance."""
    try:
        step = SWITCH_STEP_50FF_MV[corner_name] * 1e-3
    except KeyError:
        raise SizingError(f"no injection figure for {corner_name}") from None
    return step * 0.05 / design.hold_pf


def total_noise(*terms):
    return math.sqrt(sum(term * term for term in terms))


def smallest_c5(temp_c, kappa_value, cd_f, other_v, limit_v):
    """Smallest C_5 (F) that keeps the sampled autozero and sampling noise, with the other terms, within
    the limit; C_5 is held to 0.3 C_d from above, so None when even that is not enough."""
    def total(c5):
        return total_noise(autozero_noise(temp_c, kappa_value, cd_f + c5), sampling_noise(temp_c, cd_f, c5), other_v)

    high = 0.3 * cd_f
    if total(high) > limit_v:
        return None
    low = high / 1000
    if total(low) <= limit_v:
        return low
    # brentq's default xtol of 2e-12 is absolute, far coarser than a C_5 in farads
    return brentq(lambda c5: total(c5) - limit_v, low, high, xtol=1e-9 * low)


def noise_terms(calibration, design=DESIGN):
    """Autozero sample, sampling, flicker drift and decision noise (V rms) of one calibrated condition."""
    white, flicker = split_density(calibration.density)
    tc = design.tc_us * 1e-6
    temp = calibration.corner.temp
    return (calibration.autozero_v,
            sampling_noise(temp, design.cd_pf * 1e-12, design.c5_pf * 1e-12),
            flicker_drift(flicker, design.conversion_ms * 1e-3, 1 / (2 * tc)),
            decision_noise(white, tc))
