"""Pelgrom hand figure of the comparator's raw input offset at autozero, beside the simulated one."""

import math
from dataclasses import dataclass

from winplane.pelgrom import difference_sigma, not_negative, vt_sigma
from winplane.sizing.design import DESIGN, SizingError
from winplane.sizing.text import table
from winplane.wilson import positive_number


# sigma of stored_mv in the offset bench (300 us of autozero from a saturated pixel), in mV
SIMULATED_RUN = "signoff sim signoff/mcbs.toml offset, 40 samples"
SIMULATED_OFFSET_MV = {"tt": 7.54, "ss_1v62": 6.88, "ss_1v98": 6.87, "ff_1v62": 8.53, "ff_1v98": 8.44}

# The restoring stage hangs off COMP through MS and MK, whose sources sit at COMP. At autozero COMP
# is far below its trip, so the stage is off and adds no current to COMP. The core's sink MBN, which
# COMP feeds through MBS during autozero, carries under a nanoampere from a W=0.42 L=12 device; its
# threshold error reaches the input at some tens of microvolts and is left out.
RESTORING_STAGE = ("MS", "MK", "MN", "MP1", "MP3", "MN1", "MP2", "MN2")

# No device of the comparator should count several times the pair. A larger factor means the
# calibration is not at autozero balance, and the hand figure would mean nothing.
REFERRAL_LIMIT = 5.0


@dataclass(frozen=True)
class Contribution:
    device: str
    vt_sigma_v: float
    factor: float

    @property
    def input_v(self):
        return self.vt_sigma_v * self.factor


def _figure(calibration, device, parameter, positive=True, magnitude=False):
    check = positive_number if positive else not_negative
    value = calibration.op(device, parameter)
    # the p-channel devices print their drain currents below zero
    if magnitude and isinstance(value, float):
        value = abs(value)
    try:
        return check(f"{calibration.corner.name}: {parameter} of {device}", value)
    except ValueError as error:
        raise SizingError(str(error)) from None


def referral_factors(calibration):
    """Input-referred volts per volt of each counted device's threshold shift, from the calibrated
    small-signal figures at autozero balance."""
    def figure(device, parameter, positive=True):
        return _figure(calibration, device, parameter, positive)

    # G_m from RAMP to COMP: the pair's gm in series, times the Wilson's current ratio k
    gm_ramp, gm_v5 = figure("MR", "gm"), figure("MV", "gm")
    ratio = _figure(calibration, "MW3", "id", magnitude=True) / _figure(calibration, "MR", "id", magnitude=True)
    gm = ratio * gm_ramp * gm_v5 / (gm_ramp + gm_v5)

    # MV drains to VSS, so only MR's current reaches the mirror. A tail error splits between the pair
    # as their gm, and MR's part, k times at COMP and over G_m, is gm_T / gm_V whatever k is.
    factors = {"MR": 1.0, "MV": 1.0, "MT": figure("MT", "gm") / gm_v5}

    # MW1 carries MR's current and MW2 k times it. A shift of either moves the diode MW2's current,
    # which is COMP's, by MW2's own gm, so an input-side error comes out k times larger.
    mirror = figure("MW2", "gm")
    factors["MW1"] = factors["MW2"] = mirror / gm
    # the load's error reaches COMP once, not through the mirror
    factors["ML"] = figure("ML", "gm") / gm

    # A shift of MW3 or MW4 only moves X and MID. MW1's current is held by the input, so the error
    # reaches COMP through MW1's drain conductance alone (the body effect of MW4 makes it smaller
    # still). In the same way a shift of the cascode MC moves Y and reaches COMP through ML's gds.
    factors["MW3"] = factors["MW4"] = figure("MW1", "gds", False) / figure("MW1", "gm") * mirror / gm
    gm_cascode = figure("MC", "gm")
    load_gds = figure("ML", "gds", False)
    factors["MC"] = load_gds * gm_cascode / (gm_cascode + figure("MC", "gmbs", False) + load_gds) / gm

    for device, factor in factors.items():
        if factor > REFERRAL_LIMIT:
            raise SizingError(f"{calibration.corner.name}: {device} counts {factor:.3g} times the pair, over "
                              f"{REFERRAL_LIMIT:g}; the calibration is not at autozero balance")
    return factors


def contributions(calibration, design=DESIGN, models=None):
    """Each counted device's threshold sigma and its referral factor, in the design's device order."""
    factors = referral_factors(calibration)
    names = [device.name for device in design.devices]
    missing = [name for name in factors if name not in names]
    if missing:
        raise SizingError(f"the design has no {', '.join(missing)}")
    unknown = [name for name in names if name not in factors and name not in RESTORING_STAGE]
    if unknown:
        raise SizingError(f"no referral to the input for {', '.join(unknown)}")

    # The netlist gives MT mult=2 as well as m=2, and the kit divides its sigma by sqrt(mult), so the
    # whole gate area counts as for separate units.
    counted = []
    for device in design.devices:
        if device.name in factors:
            sigma = vt_sigma(device.model, device.w, device.l, device.m, models)
            counted.append(Contribution(device.name, sigma, factors[device.name]))
    return tuple(counted)


def offset_sigma(calibration, design=DESIGN, models=None):
    """Input-referred sigma (V) of the comparator's offset at autozero from threshold mismatch."""
    return difference_sigma(*(item.input_v for item in contributions(calibration, design, models)))


def largest(items):
    """Contributions from the largest input-referred sigma down."""
    return sorted(items, key=lambda item: item.input_v, reverse=True)


def simulated_sigma_mv(corner_name):
    try:
        return SIMULATED_OFFSET_MV[corner_name]
    except KeyError:
        raise SizingError(f"no simulated offset at {corner_name} in the {SIMULATED_RUN}") from None


def offset_table(calibrations, design=DESIGN, models=None):
    """Hand sigma of the raw input offset against the simulated one, one row per calibration."""
    rows = []
    for item in calibrations:
        simulated = simulated_sigma_mv(item.corner.name)
        hand = offset_sigma(item, design, models) * 1e3
        rows.append((item.corner.name, f"{hand:.2f}", f"{simulated:.2f}", f"{hand / simulated:.2f}"))
    return table(f"raw input offset at autozero, sigma in mV (simulated: {SIMULATED_RUN})",
                 ("corner", "hand", "simulated", "hand/simulated"), rows)


def contribution_table(calibration, design=DESIGN, models=None):
    """Each device's part of the hand sigma at one corner, largest first."""
    items = largest(contributions(calibration, design, models))
    total = sum(item.input_v ** 2 for item in items)
    rows = [(item.device, f"{item.vt_sigma_v * 1e3:.2f}", f"{item.factor:.3f}", f"{item.input_v * 1e3:.2f}",
             f"{100 * item.input_v ** 2 / total:.1f}") for item in items]
    return table(f"threshold mismatch referred to the input at {calibration.corner.name} "
                 f"(total {math.sqrt(total) * 1e3:.2f} mV)",
                 ("device", "VT sigma (mV)", "factor", "at the input (mV)", "share of variance (%)"), rows)
