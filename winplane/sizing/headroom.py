"""Autozero headroom and the input window."""

from dataclasses import dataclass

from winplane.sizing.design import DESIGN


AUTOZERO_MARGIN = 0.05


@dataclass
class Headroom:
    corner: str
    vaz: float
    floor: float
    ceiling: float
    margin: float
    window_low: float
    window: float
    lsb: float

    @property
    def ok(self):
        return self.margin >= AUTOZERO_MARGIN


def headroom(calibration, design=DESIGN):
    op, nodes = calibration.op, calibration.nodes
    vdd = calibration.corner.vdd
    vaz = design.vaz(vdd)
    # COMP (at V5 during autozero) must keep MW3 saturated; V5 must leave the tail its saturation
    floor = nodes["G"] + op("MW3", "vdsat")
    ceiling = vdd - abs(op("MT", "vdsat")) - abs(op("MV", "vgs"))
    ceiling = min(ceiling, nodes["Y"] - abs(op("MC", "vdsat")))
    # the RAMP device keeps its saturation down to the window's low end
    window_low = nodes["X"] + abs(op("MR", "vdsat")) - abs(op("MR", "vgs"))
    window = vaz - window_low
    return Headroom(calibration.corner.name, vaz, floor, ceiling, min(vaz - floor, ceiling - vaz),
                    window_low, window, window / 2 ** design.bits)
