"""Decision time from the resting rail, and the static supply current."""

import math
from dataclasses import dataclass

from winplane.sizing.design import DESIGN, OXIDE_F_PER_UM2, SizingError
from winplane.sizing.equations import predict


# The decision bench and this code take the smallest LSB that the plan gives at 1.62 V, below every
# window's own LSB, so the overdrives are conservative.
DECISION_LSB = 1.2e-3


@dataclass
class Decision:
    corner: str
    trip_gap: float
    t_half_us: float
    t_one_us: float
    restore_us: float
    overdrive_tc_lsb: float


def decision_time(c_out, gap, gm, overdrive, restore):
    """COMP slews the trip gap on G_m V_ov into C_out, then the restoring stage takes its own time."""
    if overdrive <= 0 or gm <= 0:
        raise SizingError("overdrive and G_m must be above zero")
    return c_out * gap / (gm * overdrive) + restore


def decision(calibration, c_out, lsb, design=DESIGN):
    """COMP travels the trip gap at G_m V_ov / C_out, then the starved stage turns the inverters."""
    prediction = predict(calibration, c_out, design)
    gap = calibration.comp_rest - calibration.comp_trip
    if gap <= 0:
        raise SizingError(f"{calibration.corner.name}: COMP rests at or below the trip")
    # SENSE falls from COMP's level to MN1's threshold on the sink current, then the pull-up lifts
    # WRITEB to mid-supply; both currents are read at rest. MP3's large gate area faces VBP, not
    # WRITEB, so only the second inverter's gates load WRITEB.
    # MS is off at autozero, where the operating point is read, but in triode at rest, so its half of
    # the channel under the gate is taken from the oxide capacitance.
    op = calibration.op
    sense_device = design.device("MS")
    c_sense = op("MN1", "cgg") + OXIDE_F_PER_UM2 * sense_device.w * sense_device.l / 2
    c_writeb = op("MP2", "cgg") + op("MN2", "cgg")
    sink, pull_up = calibration.restoring_a.get("sink", 0), calibration.restoring_a.get("pull_up", 0)
    if sink <= 0 or pull_up <= 0:
        raise SizingError(f"{calibration.corner.name}: no sink or pull-up current at rest")
    restore = (c_sense * (calibration.comp_rest - op("MN1", "vth")) / sink
               + c_writeb * calibration.corner.vdd / 2 / pull_up)

    def time(overdrive):
        return decision_time(c_out, gap, prediction.gm_a_per_v, overdrive, restore)

    slew_time = design.tc_us * 1e-6 - restore
    overdrive = c_out * gap / (prediction.gm_a_per_v * slew_time) if slew_time > 0 else math.inf
    return Decision(calibration.corner.name, gap, time(0.5 * lsb) * 1e6, time(lsb) * 1e6, restore * 1e6,
                    overdrive / lsb)


def supply_na(calibration):
    """The comparator's largest supply current of its three states, and the state."""
    if not calibration.supply_a:
        raise SizingError(f"{calibration.corner.name}: no supply current was measured")
    state = max(calibration.supply_a, key=calibration.supply_a.get)
    return calibration.supply_a[state] * 1e9, state
