"""Corners, devices and drawn sizes of the MCBS comparator."""

from dataclasses import dataclass, field


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# gate oxide capacitance of the 1.8 V devices, about 8.4 fF/um2
OXIDE_F_PER_UM2 = 8.4e-15

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    note: str = ""


# The five corners of the specification, then the crossings that the ranges allow. The comparator
# holds no resistor or capacitor of its own, so the two crossings of the passives simulate the same
# devices as ss_1v62 and ff_1v62; they are listed so that every table names them.
CORNERS = (
    Condition("tt", "tt", 1.80, 27),
    Condition("ss_1v62", "ss", 1.62, 85),
    Condition("ss_1v98", "ss", 1.98, 85),
    Condition("ff_1v62", "ff", 1.62, -20),
    Condition("ff_1v98", "ff", 1.98, -20),
)
CROSSINGS = (
    Condition("ss_1v62_cold", "ss", 1.62, -20, "slow and cold"),
    Condition("ff_1v62_hot", "ff", 1.62, 85, "fast and hot at low supply"),
    Condition("ss_fastrc", "ss", 1.62, 85, "ss with fast passives, same devices as ss_1v62"),
    Condition("ff_slowrc", "ff", 1.62, -20, "ff with slow passives, same devices as ff_1v62"),
)
CALIBRATION_CORNERS = ("ss_1v62", "ff_1v62", "ff_1v98")


def condition(name):
    for item in CORNERS + CROSSINGS:
        if item.name == name:
            return item
    raise SizingError(f"no corner or crossing named {name!r}")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    m: int = 1

    @property
    def model(self):
        return NFET if self.kind == "n" else PFET

    @property
    def gate_area(self):
        return self.w * self.l * self.m


# Port order of the symbol, kept by the schematic and every bench.
PORTS = ("RAMP", "V5", "COMP", "WRITE", "VBP", "VBPC", "VBN", "VDD", "VSS")


def _devices(pair=(10, 0.5), ramp=(5, 0.5), wilson=(12, 1), wilson_top=(10, 1), ratio=3, wilson_out=None,
             tail=(1, 2.35, 2), load=(1, 2.35, 2), cascode=(1, 2), sense=(1, 0.5), clamp=(7, 0.5), sink=(0.42, 4),
             inverter=(0.42, 0.15), pull_up=(0.42, 10)):
    # pair sizes MV and ramp MR. wilson sizes the diode MW2 and wilson_top the output device MW3; the
    # input side's MW1 and MW4 carry MR's current and are ratio times narrower, to 0.01 um.
    if ratio <= 0:
        raise SizingError(f"the Wilson ratio {ratio} must be above zero")
    top = wilson_top or wilson
    return (
        Device("MT", "p", "S", "VBP", "VDD", "VDD", *tail),
        Device("MR", "p", "X", "RAMP", "S", "S", *ramp),
        Device("MV", "p", "VSS", "V5", "S", "S", *pair),
        Device("MW4", "n", "X", "X", "MID", "VSS", round(top[0] / ratio, 2), top[1]),
        Device("MW1", "n", "MID", "G", "VSS", "VSS", round(wilson[0] / ratio, 2), wilson[1]),
        Device("MW2", "n", "G", "G", "VSS", "VSS", *wilson),
        Device("MW3", "n", "COMP", "X", "G", "VSS", *(wilson_out or top)),
        Device("ML", "p", "Y", "VBP", "VDD", "VDD", *load),
        Device("MC", "p", "COMP", "VBPC", "Y", "VDD", *cascode),
        Device("MS", "p", "SENSE", "VBPC", "COMP", "VDD", *sense),
        Device("MK", "p", "VSS", "VBPC", "COMP", "VDD", *clamp),
        Device("MN", "n", "SENSE", "VBN", "VSS", "VSS", *sink),
        Device("MP1", "p", "PULL", "VBP", "VDD", "VDD", *pull_up),
        Device("MP3", "p", "WRITEB", "VBP", "PULL", "VDD", *pull_up),
        Device("MN1", "n", "WRITEB", "SENSE", "VSS", "VSS", *inverter),
        Device("MP2", "p", "WRITE", "WRITEB", "VDD", "VDD", *inverter),
        Device("MN2", "n", "WRITE", "WRITEB", "VSS", "VSS", *inverter),
    )


@dataclass(frozen=True)
class Design:
    devices: tuple = field(default_factory=_devices)
    # The benches bias VBP with one W=1 L=2 unit at 40 nA, and the tail's two longer units take about
    # 67 nA from it; tail_na is that current as the calibration reads it, not an input of the decks.
    tail_na: float = 67.0
    reference: tuple = (1, 2)
    reference_na: float = 40.0
    sense_na: float = 1.0
    # VBPC from a stack of long narrow devices at the reference current, VBN from one sink device
    vbpc_stack: int = 4
    vbpc_device: tuple = (0.42, 8)
    # autozero level at each supply, tc and the pixel
    vaz_offset: float = 0.18
    tc_us: float = 10.0
    cd_pf: float = 2.5
    c5_pf: float = 0.75
    bits: int = 8
    # what COMP drives in the tile: the autozero switch of wp_switch_n (W, L, fingers; its A side on
    # COMP) and the wiring, from the primitives' extraction
    switch: tuple = (2, 0.15, 2)
    wire_ff: float = 5.26

    def device(self, name):
        for item in self.devices:
            if item.name == name:
                return item
        raise SizingError(f"no device {name}")

    def vaz(self, vdd):
        return vdd / 2 - self.vaz_offset

    @property
    def hold_pf(self):
        return self.cd_pf + self.c5_pf

    @property
    def conversion_ms(self):
        return (2 ** self.bits - 1) * self.tc_us / 1000


DESIGN = Design()


def thermal_voltage(temp_c):
    if temp_c < -KELVIN:
        raise SizingError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE
