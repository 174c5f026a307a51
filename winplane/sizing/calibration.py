"""ngspice decks of the comparator on the kit models, and what they print."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from winplane.netlist import subckt_devices
from winplane.sizing.decision import DECISION_LSB
from winplane.sizing.design import DESIGN, NFET, PFET, PORTS, Condition, Device, SizingError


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
    reference_w, reference_l = design.reference
    width, length = design.vbpc_device
    nodes = ["VDD"] + [f"NPC{index}" for index in range(1, design.vbpc_stack)] + ["VBPC"]
    lines = [f"XRP VBP VBP VDD VDD {PFET} L={reference_l:g} W={reference_w:g} nf=1 m=1",
             f"IBP VBP 0 {design.reference_na * 1e-9:.6g}"]
    for index in range(design.vbpc_stack):
        lines.append(f"XRC{index} {nodes[index + 1]} VBPC {nodes[index]} VDD {PFET} L={length} W={width} nf=1 m=1")
    lines += [f"IBPC VBPC 0 {design.reference_na * 1e-9:.6g}"]
    sink = design.device("MN")
    lines += [f"XRN VBN VBN 0 0 {NFET} L={sink.l} W={sink.w} nf=1 m=1",
              f"IBN VDD VBN {design.sense_na * 1e-9:.6g}"]
    return "\n".join(lines)


OP_PARAMETERS = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vdsat", "vth", "cgg")
NODES = ("COMP", "S", "X", "G", "MID", "Y", "SENSE", "WRITEB", "VBP", "VBPC", "VBN")


def _library():
    return Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")


def tile_load(comp, v5, gate, design=DESIGN, suffix=""):
    """What COMP drives in the tile: the autozero switch (A on COMP, B on V5) and the wiring."""
    width, length, fingers = design.switch
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return [f"XAZS{suffix} {comp} {gate} {v5} 0 {NFET} L={length} W={width} nf={fingers} "
            f"ad={drains * finger * 0.29:.5g} as={sources * finger * 0.29:.5g} "
            f"pd={2 * drains * (finger + 0.29):.5g} ps={2 * sources * (finger + 0.29):.5g}",
            f"CWIRE{suffix} {comp} 0 {design.wire_ff}f"]


def _deck_head(title, corner, design):
    """Models, the comparator on its own supply VDDC with the tile's load on COMP and the switch open,
    and the bench reference on VDD."""
    return [f"* {title}", f".lib {_library()} {corner.process}", f".temp {corner.temp}", ".option gmin=1e-15",
            subcircuit(design), f"VDD VDD 0 {corner.vdd}", f"VDDC VDDC 0 {corner.vdd}", _reference(design),
            "XDUT RAMP V5 COMP WRITE VBP VBPC VBN VDDC 0 mcbs_comparator", *tile_load("COMP", "V5", "0", design)]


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
        # closed autozero loop through the switch, V5 on the pixel and hold capacitance
        "XAZ RAMPZ V5Z COMPZ WRITEZ VBP VBPC VBN VDD 0 mcbs_comparator",
        *tile_load("COMPZ", "V5Z", "VDD", design, "Z"),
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


def run_ngspice(deck, folder, name, timeout=300, init=None):
    """Runs one deck in its folder and returns the figures it printed; init, if given, is written to the
    folder's .spiceinit first."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SizingError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SizingError("PDK_ROOT is not set")
    if init is not None:
        Path(folder, ".spiceinit").write_text(init)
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


def bench_deck(text, corner, design=DESIGN):
    """A netlisted comparator bench moved to a corner and to the design's sizes: its models, supply,
    temperature, autozero level, VBP reference and comparator subcircuit are replaced."""
    reference_w, reference_l = design.reference
    changes = (
        (r"(?m)^\.lib (\S+) tt$", lambda match: f".lib {match.group(1)} {corner.process}\n.temp {corner.temp}"),
        (r"(?m)^\.param vdd=1\.8$", lambda match: f".param vdd={corner.vdd}"),
        (r"(?m)^\.param vaz=\{vdd/2 - [0-9.]+\}$", lambda match: f".param vaz={{vdd/2 - {design.vaz_offset}}}"),
        (r"(?m)^(XMRP VBP VBP VDD VDD \S+) L=\S+ W=\S+ ",
         lambda match: f"{match.group(1)} L={reference_l:g} W={reference_w:g} "),
        (r"(?ms)^\.subckt mcbs_comparator .*?^\.ends$", lambda match: subcircuit(design)),
    )
    for pattern, change in changes:
        text, count = re.subn(pattern, change, text, count=1)
        if count != 1:
            raise SizingError(f"the bench has no line for {pattern!r} to change")
    return text


def decision_figures(corner, folder, bench_text, design=DESIGN):
    """The decision bench's trip gap, deciding overdrives, plane spread and false trips at one corner."""
    values = run_ngspice(bench_deck(bench_text, corner, design), folder, f"decision_{corner.name}", timeout=600)
    keys = ("trip_gap_v", "ov_coarse_lsb", "ov_fine_lsb", "plane_spread_lsb", "false_trips")
    missing = [key for key in keys if key not in values]
    if missing:
        raise SizingError(f"{corner.name}: the decision bench printed no {', '.join(missing)}")
    return {key: values[key] for key in keys}
