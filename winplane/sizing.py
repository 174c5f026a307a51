"""Sizing of the MCBS comparator from the paper's gain and GBW equations, calibrated on the kit models."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from winplane.netlist import subckt_devices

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


def _devices(pair=(30, 1), wilson=(10, 1), wilson_out=None, tail=(2, 4, 2), load=(2, 4), cascode=(2, 4),
             sense=(1, 0.5), clamp=(3, 0.5), sink=(0.42, 4), inverter=(0.42, 0.15), pull_up=(1, 16)):
    return (
        Device("MT", "p", "S", "VBP", "VDD", "VDD", tail[0], tail[1], tail[2]),
        Device("MR", "p", "X", "RAMP", "S", "S", *pair),
        Device("MV", "p", "VSS", "V5", "S", "S", *pair),
        Device("MW4", "n", "X", "X", "MID", "VSS", *wilson),
        Device("MW1", "n", "MID", "G", "VSS", "VSS", *wilson),
        Device("MW2", "n", "G", "G", "VSS", "VSS", *wilson),
        Device("MW3", "n", "COMP", "X", "G", "VSS", *(wilson_out or wilson)),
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
    tail_na: float = 80.0
    sense_na: float = 1.0
    # bench reference: VBP from one tail unit at half the tail current, VBPC from a stack of
    # long narrow devices, VBN from one sink device
    vbpc_stack: int = 4
    vbpc_device: tuple = (0.42, 8)
    # autozero level at each supply, tc and the pixel
    vaz_offset: float = 0.21
    tc_us: float = 10.0
    cd_pf: float = 2.5
    c5_pf: float = 0.45
    bits: int = 8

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


# paper's equations (6) and (7)

def gain_eq6(early_v, kappa, ut):
    return (early_v * kappa / ut) ** 2 / 6


def gbw_eq7(tail_a, kappa, ut, c_out):
    if c_out <= 0:
        raise SizingError("output capacitance must be above zero")
    return tail_a * kappa / (8 * math.pi * ut * c_out)


def db(value):
    if value <= 0:
        raise SizingError(f"gain {value} has no decibel value")
    return 20 * math.log10(value)


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def unity_frequency(response):
    """Frequency where |response(f)| falls through one, by bisection on a log scale."""
    low, high = 1e-3, 1e13
    if abs(response(low)) <= 1:
        raise SizingError("the gain is at or below one at low frequency")
    if abs(response(high)) > 1:
        raise SizingError("no unity crossing below 10 THz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def wilson_response(frequency, gm_in, gm_diode, gm_out, c_x, c_g):
    """Current gain of the four-transistor Wilson mirror with its input node X and gate node G.

    Node X carries the input current against MW1's mirrored current, node G the diode MW2 under the
    output device MW3. With equal g_m and C_X = C_G it is one pole at g_m / C, because the zero of G's
    branch cancels one of the pair of poles.
    """
    s = 2j * math.pi * frequency
    return gm_out * gm_in * (gm_diode + c_g * s) / (
        (gm_diode + gm_out + c_g * s) * c_x * s * gm_diode + gm_in * gm_out * gm_diode)


# netlists

def _instance(device, prefix=""):
    # Areas and perimeters as xschem's kit symbols give them, so that sizing and the schematic agree.
    width = device.w
    return (f"X{prefix}{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"L={device.l} W={width} nf=1 m={device.m} ad={width * 0.29:.5g} as={width * 0.29:.5g} "
            f"pd={2 * (width + 0.29):.5g} ps={2 * (width + 0.29):.5g}")


def subcircuit(design=DESIGN):
    lines = [f".subckt mcbs_comparator {' '.join(PORTS)}"]
    lines += [_instance(device) for device in design.devices]
    lines.append(".ends")
    return "\n".join(lines)


def _reference(design):
    tail = design.device("MT")
    width, length = design.vbpc_device
    nodes = ["VDD"] + [f"NPC{index}" for index in range(1, design.vbpc_stack)] + ["VBPC"]
    lines = [f"XRP VBP VBP VDD VDD {PFET} L={tail.l} W={tail.w} nf=1 m=1",
             f"IBP VBP 0 {design.tail_na / tail.m * 1e-9:.6g}"]
    for index in range(design.vbpc_stack):
        lines.append(f"XRC{index} {nodes[index + 1]} VBPC {nodes[index]} VDD {PFET} L={length} W={width} nf=1 m=1")
    lines += [f"IBPC VBPC 0 {design.tail_na / 2 * 1e-9:.6g}"]
    sink = design.device("MN")
    lines += [f"XRN VBN VBN 0 0 {NFET} L={sink.l} W={sink.w} nf=1 m=1",
              f"IBN VDD VBN {design.sense_na * 1e-9:.6g}"]
    return "\n".join(lines)


OP_PARAMETERS = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vdsat", "vth", "cgg")
NODES = ("COMP", "S", "X", "G", "MID", "Y", "SENSE", "WRITEB", "VBP", "VBPC", "VBN")


def _library():
    return Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")


def _deck_head(title, corner, design):
    """Models, the comparator on its own supply VDDC, and the bench reference on VDD."""
    return [f"* {title}", f".lib {_library()} {corner.process}", f".temp {corner.temp}", ".option gmin=1e-15",
            subcircuit(design), f"VDD VDD 0 {corner.vdd}", f"VDDC VDDC 0 {corner.vdd}", _reference(design),
            "XDUT RAMP V5 COMP WRITE VBP VBPC VBN VDDC 0 mcbs_comparator"]


def calibration_deck(corner, design=DESIGN):
    """ngspice deck: operating point at autozero balance and the open-loop ac response."""
    vaz = design.vaz(corner.vdd)
    probes = []
    for device in design.devices:
        name = f"@m.xdut.x{device.name.lower()}.m{device.model}"
        probes += [f"{name}[{parameter}]" for parameter in OP_PARAMETERS]
    lines = _deck_head(f"sizing calibration at {corner.name}", corner, design) + [
        f"VRAMP RAMP 0 dc {vaz} ac 1",
        "LFB COMP V5 1e9",
        "CFB V5 0 1",
        # closed autozero loop: the switch as 10 kohm, V5 on the pixel and hold capacitance
        "XAZ RAMPZ V5Z V5Z WRITEZ VBP VBPC VBN VDD 0 mcbs_comparator",
        f"VRAMPZ RAMPZ 0 dc {vaz} ac 1",
        f"CHOLD V5Z 0 {design.hold_pf}p",
        ".control",
        "set num_threads=1",
        "op",
        "let supply_az = -i(vddc)",
        "print supply_az",
    ]
    lines += [f"print {probe}" for probe in probes]
    lines += [f"print v(xdut.{node.lower()})" if node not in ("COMP", "VBP", "VBPC", "VBN") else f"print v({node.lower()})"
              for node in NODES]
    lines += [
        "ac dec 40 1 1e10",
        "let gain = mag(v(comp))",
        "meas ac gain_dc find gain at=10",
        "let gain_db = db(gain)",
        "meas ac f3db when gain_db=db(gain_dc)-3 fall=1",
        "meas ac unity when gain=1 fall=1",
        "print gain_dc f3db unity",
        "noise v(comp) vramp dec 10 1 1e7 1",
        "setplot noise1",
    ]
    # dec 10 from 1 Hz puts each decade at an index of ten
    for exponent in range(1, 7):
        lines += [f"let density_{exponent} = inoise_spectrum[{10 * exponent}]", f"print density_{exponent}"]
    # flicker under 1 kHz is the drift term of the noise table, not part of the frozen sample
    lines += [
        "noise v(v5z) vrampz dec 20 1e3 1e9 1",
        "setplot noise4",
        "let autozero_v = onoise_total",
        "print autozero_v",
        ".endc",
    ]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def trip_deck(corner, design=DESIGN):
    """Open loop: V5 at the autozero level, RAMP swept, for the trip of WRITE and COMP's rest level."""
    vaz = design.vaz(corner.vdd)
    lsb = DECISION_LSB
    lines = _deck_head(f"sizing trip at {corner.name}", corner, design) + [
        f"VRAMP RAMP 0 {vaz}",
        f"V5 V5 0 {vaz}",
        ".control",
        "set num_threads=1",
        f"dc VRAMP {vaz - 20 * lsb:.6g} {vaz + 20 * lsb:.6g} {lsb / 50:.6g}",
        f"meas dc vtrip find v(ramp) when v(write)={corner.vdd / 2}",
        f"meas dc comp_trip find v(comp) when v(write)={corner.vdd / 2}",
        f"meas dc supply_low find i(vddc) at={vaz - 10 * lsb:.6g}",
        f"save all @m.xdut.xmp3.m{PFET}[id] @m.xdut.xmn.m{NFET}[id]",
        f"dc VRAMP {vaz:.6g} {vaz + 200 * lsb:.6g} {lsb:.6g}",
        f"meas dc comp_rest find v(comp) at={vaz + 128 * lsb:.6g}",
        f"meas dc pull_up find @m.xdut.xmp3.m{PFET}[id] at={vaz + 128 * lsb:.6g}",
        f"meas dc sink find @m.xdut.xmn.m{NFET}[id] at={vaz + 128 * lsb:.6g}",
        f"meas dc supply_rest find i(vddc) at={vaz + 128 * lsb:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


_VALUE = re.compile(r"^\s*([\w@\[\].()]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def parse_printed(text):
    values = {}
    for match in _VALUE.finditer(text):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def run_ngspice(deck, folder, name, timeout=300):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SizingError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SizingError("PDK_ROOT is not set")
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    try:
        done = subprocess.run([ngspice, "-b", path.name], capture_output=True, text=True, timeout=timeout,
                              cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice took over {timeout} s on {name}") from None
    text = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(text)
    if done.returncode:
        raise SizingError(f"ngspice exited {done.returncode} on {name}: {text[-400:]}")
    if re.search(r"(?i)fatal|simulation\(s\) aborted|no such vector|error:", text):
        raise SizingError(f"ngspice reported an error on {name}: {text[-400:]}")
    return parse_printed(text)


@dataclass
class Calibration:
    corner: Condition
    devices: dict
    nodes: dict
    gain_dc: float
    f3db_hz: float
    unity_hz: float
    vtrip: float
    comp_trip: float
    comp_rest: float
    density: dict = field(default_factory=dict)
    supply_a: dict = field(default_factory=dict)
    autozero_v: float = 0.0
    restoring_a: dict = field(default_factory=dict)

    @property
    def gbw_hz(self):
        """Gain-bandwidth product of the ac run: low-frequency gain times the -3 dB frequency."""
        return self.gain_dc * self.f3db_hz

    def op(self, device, parameter):
        try:
            return self.devices[device][parameter]
        except KeyError:
            raise SizingError(f"{self.corner.name}: no {parameter} for {device}") from None


REQUIRED = ("gain_dc", "f3db", "unity", "supply_az", "autozero_v") + tuple(f"density_{exponent}" for exponent in range(1, 7))


def read_calibration(corner, values, trip, design=DESIGN):
    devices = {}
    for device in design.devices:
        prefix = f"@m.xdut.x{device.name.lower()}.m{device.model}"
        devices[device.name] = {}
        for parameter in OP_PARAMETERS:
            key = f"{prefix}[{parameter}]"
            if key not in values:
                raise SizingError(f"{corner.name}: the calibration printed no {key}")
            devices[device.name][parameter] = values[key]
    nodes = {}
    for node in NODES:
        key = f"v(xdut.{node.lower()})" if node not in ("COMP", "VBP", "VBPC", "VBN") else f"v({node.lower()})"
        if key not in values:
            raise SizingError(f"{corner.name}: the calibration printed no {key}")
        nodes[node] = values[key]
    for key in REQUIRED:
        if key not in values:
            raise SizingError(f"{corner.name}: the calibration printed no {key}")
    for key in ("vtrip", "comp_trip", "comp_rest", "supply_rest", "supply_low", "pull_up", "sink"):
        if key not in trip:
            raise SizingError(f"{corner.name}: the trip run printed no {key}")
    density = {10.0 ** exponent: values[f"density_{exponent}"] for exponent in range(1, 7)}
    supply = {"autozero": values["supply_az"], "resting high": -trip["supply_rest"], "decided low": -trip["supply_low"]}
    return Calibration(corner, devices, nodes, values["gain_dc"], values["f3db"], values["unity"],
                       trip["vtrip"], trip["comp_trip"], trip["comp_rest"], density, supply, values["autozero_v"],
                       {"pull_up": abs(trip["pull_up"]), "sink": abs(trip["sink"])})


def calibrate(corner, folder, design=DESIGN):
    values = run_ngspice(calibration_deck(corner, design), folder, f"calibrate_{corner.name}")
    trip = run_ngspice(trip_deck(corner, design), folder, f"trip_{corner.name}")
    return read_calibration(corner, values, trip, design)


def schematic_devices(text, cell="mcbs_comparator"):
    """Devices of one subcircuit in a netlist: name (without the X), nets, model, W, L and m."""
    try:
        ports, lines = subckt_devices(text, cell)
    except ValueError as error:
        raise SizingError(str(error)) from None
    found = {}
    for words, values in lines:
        if len(words) < 6:
            raise SizingError(f"{cell}: the line of {words[0]} is cut short")
        try:
            sizes = tuple(float(values[key]) for key in ("w", "l"))
            multiple = int(float(values.get("m", "1")))
            fingers = int(float(values.get("nf", "1")))
        except (KeyError, ValueError):
            raise SizingError(f"{cell}: {words[0]} has no plain W, L, nf or m") from None
        if fingers != 1:
            raise SizingError(f"{cell}: {words[0]} has nf={fingers}, and the sizing draws every device as nf=1")
        kind = {NFET: "n", PFET: "p"}.get(words[5])
        if kind is None:
            raise SizingError(f"{cell}: {words[0]} is a {words[5]}, not a kit nfet_01v8 or pfet_01v8")
        name = words[0][1:].upper()
        found[name] = Device(name, kind, *words[1:5], *sizes, multiple)
    return ports, found


def compare_schematic(text, design=DESIGN):
    """Differences between a netlisted schematic and the design, as lines; none when they agree."""
    ports, found = schematic_devices(text)
    problems = []
    if ports != PORTS:
        problems.append(f"ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    for device in design.devices:
        drawn = found.pop(device.name, None)
        if drawn is None:
            problems.append(f"{device.name} is missing")
        elif drawn != device:
            problems.append(f"{device.name} is {drawn}, not {device}")
    problems += [f"{name} is not in the design" for name in sorted(found)]
    return problems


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
    gm_r, gm_v = op("MR", "gm"), op("MV", "gm")
    gm = gm_r * gm_v / (gm_r + gm_v)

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
    return Prediction(calibration.corner.name, ut, kappa_p, kappa_n, early_p, early_n, gm, r_wilson, r_cascode,
                      gain, gain_eq6(mean_early, mean_kappa, ut), c_out, pole_out, pole_x, pole_g,
                      gain * pole_out, gbw_eq7(tail, mean_kappa, ut, c_out), unity, tail)


def output_capacitance(calibration):
    """C_out from the ac run: the dominant pole and the low-frequency gain give R_out and C."""
    op = calibration.op
    gm_r, gm_v = op("MR", "gm"), op("MV", "gm")
    gm = gm_r * gm_v / (gm_r + gm_v)
    r_out = calibration.gain_dc / gm
    return 1 / (2 * math.pi * r_out * calibration.f3db_hz)


# headroom, window, decision and static current

AUTOZERO_MARGIN = 0.05
# The decision bench and this code take the smallest LSB that the plan gives at 1.62 V, below every
# window's own LSB, so the overdrives are conservative.
DECISION_LSB = 1.2e-3
NOISE_LIMIT_LSB = 0.15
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


def noise_ok(total_v, lsb_v):
    if lsb_v <= 0:
        raise SizingError("the LSB must be above zero")
    return total_v / lsb_v <= NOISE_LIMIT_LSB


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


# noise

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


def autozero_noise(temp_c, kappa_value, hold_f):
    """rms noise frozen on the hold node when the autozero loop opens, sqrt(4 kT / (kappa C)).

    In weak inversion each device has 2 q I_d of shot noise. Referred to the input through
    G_m = kappa I_d / (2 U_T), the two pair devices count a quarter each (half their noise current
    returns through the tail node), the tail a half, and MW1, MW2 and the load ML one each, so the
    density is 4 x 2 q I_d / G_m^2. Over the closed loop's noise bandwidth G_m / (4 C) that is
    4 kT / (kappa C).
    """
    if hold_f <= 0 or kappa_value <= 0:
        raise SizingError("hold capacitance and kappa must be above zero")
    kt = BOLTZMANN * (temp_c + KELVIN)
    return math.sqrt(4 * kt / (kappa_value * hold_f))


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
    # 2 (1 - cos 2 pi f T) integrated against 1/f from 1/(100 T) to the bandwidth, numerically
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
    for _ in range(100):
        middle = math.sqrt(low * high)
        if total(middle) > limit_v:
            low = middle
        else:
            high = middle
    return high


# area

# The kit's spacings that set a group's footprint (um): n-well to n-well, n+ diffusion to n-well,
# diffusion to tap, n-well around a tap, and the drawn widths of a tap ring and a contacted diffusion.
NWELL_SPACE = 1.27
NDIFF_TO_NWELL = 0.34
DIFF_TO_TAP = 0.27
NWELL_AROUND_TAP = 0.18
TAP_WIDTH = 0.41
CONTACTED_DIFF = 0.58


GROUPS = (
    ("input pair, floating well", ("MR", "MV"), True, True),
    ("tail, load and cascode", ("MT", "ML", "MC"), True, True),
    ("Wilson mirror", ("MW1", "MW2", "MW3", "MW4"), False, True),
    ("restoring stage p-channel", ("MS", "MK", "MP1", "MP3", "MP2"), True, False),
    ("restoring stage n-channel", ("MN", "MN1", "MN2"), False, False),
)


FINGER_WIDTHS = (0.42, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 7.5, 10, 15, 30)


def group_area(devices, in_well, matched=True, finger_widths=FINGER_WIDTHS):
    """Footprint of one row of a group's devices, split into fingers of at most one width, with a tap
    ring around the row and, for a matched group, an end dummy of the longest length at each side.
    The finger width that gives the smallest area is taken."""
    ring = 2 * (DIFF_TO_TAP + TAP_WIDTH) + (2 * NWELL_AROUND_TAP if in_well else 0)
    dummy_length = max(device.l for device in devices) if matched else 0
    best = None
    if not devices:
        raise SizingError("a group has no devices")
    for finger in finger_widths:
        # a device narrower than the finger width is drawn as one finger of its own width
        counts = [math.ceil(device.w / finger - 1e-9) * device.m if device.w > finger else device.m
                  for device in devices]
        height = max(min(device.w, finger) for device in devices)
        gates = sum(counts) + (2 if matched else 0)
        row = (sum(count * device.l for count, device in zip(counts, devices)) + 2 * dummy_length
               + (gates + 1) * CONTACTED_DIFF)
        area = (row + ring) * (height + ring)
        if best is None or area < best:
            best = area
    return best


def area_table(design=DESIGN):
    rows = []
    for label, names, in_well, matched in GROUPS:
        devices = [design.device(name) for name in names]
        gate = sum(device.gate_area for device in devices)
        rows.append((label, gate, group_area(devices, in_well, matched)))
    wells = sum(1 for _, _, in_well, _ in GROUPS if in_well)
    # spacing between groups: one n-well space per well edge facing another group
    spacing = wells * NWELL_SPACE * 10 + (len(GROUPS) - wells) * NDIFF_TO_NWELL * 10
    return rows, spacing


# the tail_shrunk fault

def falloff(fraction):
    """G_m of the pair, against the balanced pair, when the tail carries `fraction` of its design current.

    The load carries half the design tail from the same VBP, so the V5 device keeps (fraction - 0.5) of
    it, and G_m = kappa/U_T x I_R I_V / I_tail falls by 2 (fraction - 0.5) / fraction.
    """
    if fraction <= 0.5:
        raise SizingError(f"a tail of {fraction:.2f} cannot carry the load, so COMP sticks at a rail")
    return 2 * (fraction - 0.5) / fraction


def tail_fault(gbw_hz, minimum_hz=1e6, balance=0.10):
    """The smallest tail current (as a fraction) that still balances the load, the fraction under which the
    GBW falls below the row, and the GBW at the smallest fraction. "Balances" asks that the V5 device keep
    `balance` of the RAMP device's current."""
    if gbw_hz <= 0:
        raise SizingError("GBW must be above zero")
    narrowest = 0.5 * (1 + balance)
    # falloff(f) gbw = minimum  ->  2 (f - 0.5) / f = r  ->  f = 1 / (2 - r)
    ratio = minimum_hz / gbw_hz
    below = 1 / (2 - ratio) if ratio < 1 else 1.0
    return narrowest, below, falloff(narrowest) * gbw_hz


# Tail variants tried against the drawn one (W, L), all with the drawn multiplier; the narrow-width
# behaviour of the kit's p-channel models in weak inversion makes the current far from W-proportional.
TAIL_VARIANTS = ((2, 4), (1.5, 4), (1.1, 4), (1, 4), (2, 6), (2, 7), (2, 8))


def tail_scan_deck(corner, design=DESIGN):
    tail = design.device("MT")
    lines = [f"* tail variants at {corner.name}", f".lib {_library()} {corner.process}", f".temp {corner.temp}",
             f"VDD VDD 0 {corner.vdd}", _reference(design)]
    for index, (width, length) in enumerate(TAIL_VARIANTS):
        # drain near the tail node at autozero, a third of a volt under VDD
        lines += [f"XT{index} D{index} VBP VDD VDD {PFET} L={length} W={width} nf=1 m={tail.m}",
                  f"VD{index} D{index} 0 {corner.vdd - 0.35:.3f}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{index})" for index in range(len(TAIL_VARIANTS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_fractions(values):
    """Current of each tail variant over the drawn tail's, from the printed drain currents."""
    currents = []
    for index in range(len(TAIL_VARIANTS)):
        key = f"i(vd{index})"
        if key not in values:
            raise SizingError(f"the tail scan printed no {key}")
        currents.append(abs(values[key]))
    if currents[0] <= 0:
        raise SizingError("the drawn tail carries no current")
    return {variant: current / currents[0] for variant, current in zip(TAIL_VARIANTS, currents)}


# sizing steps from the equations

STATIC_LIMIT_NA = 150.0
# the tile's own share beyond the comparator: bias lines, latch, switches and their leakage
OTHER_STATIC_NA = 10.0
GBW_TARGET_HZ = 2e6
GAIN_TARGET_DB = 66.0


def tail_budget_na(restoring_na, limit_na=STATIC_LIMIT_NA, other_na=OTHER_STATIC_NA):
    """Largest tail current that the static row allows: the load adds half the tail."""
    budget = (limit_na - other_na - restoring_na) / 1.5
    if budget <= 0:
        raise SizingError("the static row leaves no tail current")
    return budget


def c_out_budget(tail_a, kappa_value, ut, gbw_hz=GBW_TARGET_HZ):
    """Largest output capacitance that equation (7) allows for a GBW."""
    if gbw_hz <= 0:
        raise SizingError("the GBW target must be above zero")
    return tail_a * kappa_value / (8 * math.pi * ut * gbw_hz)


def early_voltage_for_gain(gain_db, kappa_value, ut):
    """Early voltage that equation (6) asks for a gain."""
    return ut * math.sqrt(6 * 10 ** (gain_db / 20)) / kappa_value


def narrowest_ratio(margin_v, kappa_value, ut, minimum_v=AUTOZERO_MARGIN):
    """Factor by which a device's W/L may shrink before a side of the autozero window falls to the
    minimum margin; in weak inversion V_GS rises by n U_T ln(1 / factor), with n = 1 / kappa."""
    if kappa_value <= 0:
        raise SizingError("kappa must be above zero")
    return math.exp(-(margin_v - minimum_v) * kappa_value / ut)


def hand_sizing(calibrations, c_out, design=DESIGN):
    """The sizing steps with their equations, against what is drawn."""
    lines = ["sizing steps"]
    restoring = design.sense_na + max(item.restoring_a.get("pull_up", 0) for item in calibrations) * 1e9
    budget = tail_budget_na(restoring)
    lines.append(f"tail: the static row leaves ({STATIC_LIMIT_NA:g} - {OTHER_STATIC_NA:g} - {restoring:.1f}) / 1.5 "
                 f"= {budget:.0f} nA for the tail; drawn {design.tail_na:g} nA")

    predictions = [(item, predict(item, c_out, design)) for item in calibrations]
    item, model = min(predictions, key=lambda pair: c_out_budget(design.tail_na * 1e-9, pair[1].kappa_p, pair[1].ut))
    limit = c_out_budget(design.tail_na * 1e-9, model.kappa_p, model.ut)
    lines.append(f"C_out: equation (7) allows {limit * 1e15:.1f} fF for {GBW_TARGET_HZ / 1e6:g} MHz at "
                 f"{item.corner.name} (kappa {model.kappa_p:.2f}); calibrated {c_out * 1e15:.1f} fF")

    item, model = min(predictions, key=lambda pair: pair[1].gain)
    kappa_mean = (model.kappa_p + model.kappa_n) / 2
    needed = early_voltage_for_gain(GAIN_TARGET_DB, kappa_mean, model.ut)
    lines.append(f"gain: equation (6) asks V_E of {needed:.1f} V for {GAIN_TARGET_DB:g} dB at {item.corner.name}, "
                 f"where the n-channel V_E is {model.early_n:.1f} V and the p-channel {model.early_p:.1f} V; "
                 f"the model with each device's figures gives {db(model.gain):.1f} dB")

    pair_factor, wilson_factor = 1.0, 1.0
    pair_corner = wilson_corner = ""
    for item, model in predictions:
        room = headroom(item, design)
        factor = narrowest_ratio(room.ceiling - room.vaz, model.kappa_p, model.ut)
        if pair_corner == "" or factor > pair_factor:
            pair_factor, pair_corner = factor, item.corner.name
        factor = narrowest_ratio(room.vaz - room.floor, model.kappa_n, model.ut)
        if wilson_corner == "" or factor > wilson_factor:
            wilson_factor, wilson_corner = factor, item.corner.name
    pair, wilson = design.device("MR"), design.device("MW2")
    lines.append(f"headroom: the pair may narrow to W/L {pair.w / pair.l * pair_factor:.1f} ({pair_corner}) and the "
                 f"Wilson to W/L {wilson.w / wilson.l * wilson_factor:.1f} ({wilson_corner}) before a side of the "
                 f"autozero window falls to {AUTOZERO_MARGIN * 1e3:g} mV; drawn {pair.w / pair.l:g} and "
                 f"{wilson.w / wilson.l:g}")
    return "\n".join(lines)


# printout

def _table(title, header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    lines = [title]
    for row in [header, *rows]:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def report(calibrations, design=DESIGN):
    by_name = {item.corner.name: item for item in calibrations}
    c_out = c_out_mean(calibrations)

    out = [f"mcbs_comparator sizing: tail {design.tail_na:g} nA, T_c {design.tc_us:g} us, "
           f"conversion {design.conversion_ms:.2f} ms, C_d {design.cd_pf:g} pF, C_5 {design.c5_pf:g} pF",
           f"C_out calibrated from the ac runs at {', '.join(CALIBRATION_CORNERS)}: "
           + ", ".join(f"{name} {output_capacitance(by_name[name]) * 1e15:.1f} fF" for name in CALIBRATION_CORNERS)
           + f", mean {c_out * 1e15:.1f} fF", "", hand_sizing(calibrations, c_out, design), ""]

    rows = []
    for item in calibrations:
        model = predict(item, c_out, design)
        rows.append((item.corner.name, f"{model.kappa_p:.2f}/{model.kappa_n:.2f}", f"{model.early_p:.1f}/{model.early_n:.1f}",
                     f"{db(model.gain_eq6):.1f}", f"{db(model.gain):.1f}", f"{db(item.gain_dc):.1f}",
                     f"{model.pole_out_hz / 1e3:.2f}", f"{item.f3db_hz / 1e3:.2f}",
                     f"{model.gbw_eq7_hz / 1e6:.2f}", f"{model.gbw_hz / 1e6:.2f}", f"{item.gbw_hz / 1e6:.2f}",
                     f"{model.pole_x_hz / 1e6:.2f}", f"{model.pole_g_hz / 1e6:.2f}",
                     f"{model.unity_hz / 1e6:.2f}", f"{item.unity_hz / 1e6:.2f}", f"{model.tail_a * 1e9:.1f}"))
    out.append(_table("gain and GBW (GBW is gain times the -3 dB frequency; unity is where the gain crosses one)",
                      ("corner", "kappa p/n", "V_E p/n (V)", "eq6 dB", "model dB", "ac dB", "p_out kHz", "ac kHz",
                       "eq7 MHz", "model MHz", "ac MHz", "p_X MHz", "p_G MHz", "unity model", "unity ac",
                       "tail nA"), rows))

    rows = []
    lsbs = {}
    for item in calibrations:
        room = headroom(item, design)
        lsbs[item.corner.name] = room.lsb
        rows.append((item.corner.name, f"{room.vaz:.3f}", f"{room.floor:.3f}", f"{room.ceiling:.3f}",
                     f"{room.margin * 1e3:.0f}" + ("" if room.ok else " (miss)"),
                     f"{room.window_low:.3f}", f"{room.window:.3f}", f"{room.lsb * 1e3:.2f}"))
    out += ["", _table("autozero headroom and input window (V; margin in mV, at least 50)",
                       ("corner", "V_az", "floor", "ceiling", "margin", "window low", "window", "LSB mV"), rows)]

    rows = []
    for item in calibrations:
        result = decision(item, c_out, DECISION_LSB, design)
        rows.append((item.corner.name, f"{result.trip_gap:.3f}", f"{result.restore_us:.2f}", f"{result.t_half_us:.2f}",
                     f"{result.t_one_us:.2f}", f"{result.overdrive_tc_lsb:.2f}",
                     *(f"{item.supply_a[state] * 1e9:.1f}" for state in ("autozero", "resting high", "decided low")),
                     "{:.1f} ({})".format(*supply_na(item))))
    out += ["", _table(f"decision from the resting rail (T_c {design.tc_us:g} us, LSB {DECISION_LSB * 1e3:g} mV as in the "
                       "decision bench) and static current (nA)",
                       ("corner", "trip gap V", "restore us", "t 0.5 LSB us", "t 1 LSB us", "ov at T_c LSB",
                        "autozero", "resting high", "decided low", "largest"), rows)]

    rows = []
    c5_rows = []
    for item in calibrations:
        model = predict(item, c_out, design)
        temp = item.corner.temp
        white, flicker = split_density(item.density)
        tc = design.tc_us * 1e-6
        hand = autozero_noise(temp, model.kappa_p, design.hold_pf * 1e-12)
        terms = (item.autozero_v,
                 sampling_noise(temp, design.cd_pf * 1e-12, design.c5_pf * 1e-12),
                 flicker_drift(flicker, design.conversion_ms * 1e-3, 1 / (2 * tc)),
                 decision_noise(white, tc))
        total = total_noise(*terms)
        lsb = lsbs[item.corner.name]
        # the bound scales the simulated autozero term with the hand figure's 1 / sqrt(C)
        c5_low = smallest_c5(temp, model.kappa_p * (hand / item.autozero_v) ** 2, design.cd_pf * 1e-12,
                             total_noise(*terms[2:]), NOISE_LIMIT_LSB * lsb)
        c5_rows.append((item.corner.name, "none" if c5_low is None else f"{c5_low * 1e12:.3f}",
                        f"{0.3 * design.cd_pf:.2f}"))
        rows.append((item.corner.name, f"{math.sqrt(white) * 1e9:.0f}", f"{math.sqrt(flicker) * 1e6:.1f}",
                     f"{hand * 1e6:.0f}", *(f"{term * 1e6:.0f}" for term in terms), f"{total * 1e6:.0f}",
                     f"{total / lsb:.3f}" + ("" if noise_ok(total, lsb) else " (miss)"),
                     f"{injection_step(item.corner.name, design) * 1e6:.0f}"))
    out += ["", _table("input noise (white nV/rtHz, flicker sqrt(K) uV, terms and total in uV rms)",
                       ("corner", "white", "flicker", "autozero hand", "autozero", "sampling", "drift", "decision", "total",
                        "total LSB", "injection step"), rows)]
    out.append("The injection step is the same at every autozero, so the fit removes it and it is not in the total.")
    out += ["", _table(f"bounds on C_5 with C_d of {design.cd_pf:g} pF (pF; the lower bound keeps the total within "
                       f"{NOISE_LIMIT_LSB} LSB)", ("corner", "lowest", "highest"), c5_rows)]

    rows, spacing = area_table(design)
    out += ["", _table("area (um2)", ("group", "gate", "footprint"),
                       [(label, f"{gate:.1f}", f"{footprint:.1f}") for label, gate, footprint in rows])]
    out.append(f"spacing between groups, about {spacing:.0f} um2; comparator about "
               f"{sum(row[2] for row in rows) + spacing:.0f} um2")

    worst = slowest([predict(item, c_out, design) for item in calibrations]).gbw_hz
    narrowest, below, fault_gbw = tail_fault(worst)
    out += ["", f"tail_shrunk by hand: the smallest tail current that balances the load is {narrowest:.2f} of the "
                f"design's (GBW there about {fault_gbw / 1e6:.2f} MHz at the slowest corner); the GBW falls "
                f"below 1 MHz under {below:.2f} of it"]
    return "\n".join(out)


def c_out_mean(calibrations):
    by_name = {item.corner.name: item for item in calibrations}
    missing = [name for name in CALIBRATION_CORNERS if name not in by_name]
    if missing:
        raise SizingError(f"C_out is calibrated at {', '.join(missing)}, which was not run")
    return sum(output_capacitance(by_name[name]) for name in CALIBRATION_CORNERS) / len(CALIBRATION_CORNERS)


def tail_report(scans, design=DESIGN):
    """Table of the tail variants' currents against the drawn tail's, at each corner."""
    header = ("corner",) + tuple(f"W={width} L={length}" for width, length in TAIL_VARIANTS)
    rows = [(item.corner.name,) + tuple(f"{fractions[variant]:.2f}" for variant in TAIL_VARIANTS)
            for item, fractions in scans]
    return _table(f"tail_shrunk: tail current of each variant over the drawn tail's (m={design.device('MT').m}, "
                  "drain 0.35 V under VDD)", header, rows)


# Tail lengths tried for the tail_shrunk fault; the bench reference keeps the drawn tail
FAULT_LENGTHS = (6.0, 6.5, 7.0, 7.2)
# the V5 device must keep this much current for the pair to count as balanced
BALANCE_A = 1e-9


def tail_fault_deck(corner, length, design=DESIGN):
    """The calibration deck with only the comparator's tail lengthened."""
    tail = design.device("MT")
    deck = calibration_deck(corner, design)
    drawn = _instance(tail)
    if drawn not in deck:
        raise SizingError("the calibration deck has no tail device to change")
    return deck.replace(drawn, _instance(replace(tail, l=length)), 1)


def tail_fault_choice(results, minimum_hz=1e6):
    """Shortest tail length at which the GBW falls below the row at one or more corners while every corner
    keeps the pair balanced. `results` maps (length, corner) to (gbw_hz, v5_device_a), or to None for a
    run that failed."""
    lengths = sorted({length for length, _ in results})
    for length in lengths:
        runs = [value for (each, _), value in results.items() if each == length]
        if any(value is None for value in runs):
            continue
        balanced = all(current >= BALANCE_A for _, current in runs)
        if balanced and any(gbw < minimum_hz for gbw, _ in runs):
            return length
    return None


def tail_fault_scan(folder, jobs=4, design=DESIGN):
    """GBW and the V5 device's current with the tail lengthened, at the binding corners."""
    jobs_list = [(length, corner) for length in FAULT_LENGTHS for corner in CORNERS]

    def run(item):
        length, corner = item
        try:
            values = run_ngspice(tail_fault_deck(corner, length, design), folder, f"fault_{corner.name}_{length}")
            current = abs(values[f"@m.xdut.xmv.m{PFET}[id]"])
            return item, (values["gain_dc"] * values["f3db"], current)
        except (SizingError, KeyError):
            return item, None

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = {(length, corner.name): value for (length, corner), value in pool.map(run, jobs_list)}
    rows = []
    for length in FAULT_LENGTHS:
        cells = []
        for corner in CORNERS:
            value = results[(length, corner.name)]
            cells.append("failed" if value is None else f"{value[0] / 1e6:.2f} / {value[1] * 1e9:.1f}")
        rows.append((f"L={length}",) + tuple(cells))
    text = _table("tail_shrunk by simulation: GBW (MHz) / V5 device current (nA) with the tail lengthened",
                  ("tail",) + tuple(corner.name for corner in CORNERS), rows)
    choice = tail_fault_choice(results)
    if choice is None:
        return text + "\nNo scanned length takes the GBW below 1 MHz with every corner balanced."
    return text + (f"\nThe fault is L={choice}: the GBW falls below 1 MHz at one or more corners and the V5 device "
                   f"keeps at least {BALANCE_A * 1e9:g} nA at every corner.")


# Wilson output device and load lengths tried at the corner of the lowest gain, each alone
SWEEP = (
    ("chosen", {}),
    ("MW3 L=0.5", {"wilson_out": (5, 0.5)}),
    ("MW3 L=2", {"wilson_out": (20, 2)}),
    ("MT, ML, MC L=2", {"tail": (1, 2, 2), "load": (1, 2), "cascode": (1, 2)}),
    ("MT, ML, MC L=8", {"tail": (4, 8, 2), "load": (4, 8), "cascode": (4, 8)}),
)


def sweep(folder, corner_name="ff_1v62", jobs=4):
    """Gain, GBW and autozero margin with the Wilson output length and the load length varied apart."""
    corner = condition(corner_name)
    designs = [(label, replace(DESIGN, devices=_devices(**change))) for label, change in SWEEP]

    def run(item):
        label, design = item
        return label, design, calibrate(corner, Path(folder, label.replace(" ", "_").replace(",", "").replace("=", "")),
                                        design)

    for label, _ in designs:
        Path(folder, label.replace(" ", "_").replace(",", "").replace("=", "")).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(run, designs))
    rows = []
    for label, design, item in results:
        c_out = output_capacitance(item)
        model = predict(item, c_out, design)
        room = headroom(item, design)
        rows.append((label, f"{db(model.gain):.1f}", f"{db(item.gain_dc):.1f}", f"{c_out * 1e15:.1f}",
                     f"{item.gbw_hz / 1e6:.2f}", f"{model.unity_hz / 1e6:.2f}", f"{item.unity_hz / 1e6:.2f}",
                     f"{room.margin * 1e3:.0f}"))
    return _table(f"Wilson output and load lengths at {corner_name} (C_out from each variant's own ac run)",
                  ("variant", "model dB", "ac dB", "C_out fF", "ac GBW MHz", "unity model", "unity ac", "margin mV"),
                  rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m winplane.sizing", description=__doc__)
    parser.add_argument("--corners", default=",".join(item.name for item in CORNERS + CROSSINGS))
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--keep", help="folder for the decks and logs (default: a temporary one)")
    parser.add_argument("--sweep", action="store_true", help="also vary the Wilson output and load lengths")
    parser.add_argument("--out", help="write the printout to this file as well, with a generated-by line")
    args = parser.parse_args(argv)
    try:
        corners = [condition(name) for name in args.corners.split(",")]
        folder = Path(args.keep) if args.keep else Path(tempfile.mkdtemp(prefix="sizing_"))
        folder.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            calibrations = list(pool.map(lambda corner: calibrate(corner, folder), corners))
        text = report(calibrations)
        # the fault is judged at the binding corners only
        binding = [item for item in calibrations if item.corner in CORNERS]
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            scans = list(pool.map(lambda item: (item, tail_fractions(
                run_ngspice(tail_scan_deck(item.corner), folder, f"tail_{item.corner.name}"))), binding))
        text += "\n\n" + tail_report(scans)
        text += "\n\n" + tail_fault_scan(folder, args.jobs)
        if args.sweep:
            text += "\n\n" + sweep(folder / "sweep", jobs=args.jobs)
        print(text)
        if args.out:
            command = "python -m winplane.sizing" + (" --sweep" if args.sweep else "")
            Path(args.out).write_text(f"Generated by {command}; do not edit.\n\n{text}\n")
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
