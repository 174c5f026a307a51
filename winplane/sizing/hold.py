"""Hold node, pixel clamps, photodiodes and latch of the MCBS core, sized on the kit models."""

import ast
import itertools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from winplane.netlist import subckt_devices
from winplane.sizing.calibration import _library, calibrate, run_ngspice
from winplane.sizing.decision import DECISION_LSB
from winplane.sizing.design import DESIGN, NFET, PFET, PORTS, SizingError
from winplane.sizing.headroom import headroom
from winplane.sizing.noise import NOISE_LIMIT_LSB, autozero_noise, noise_terms, smallest_c5, total_noise
from winplane.sizing.text import table


# The comparator was sized with C_d of 2.5 pF and C_5 of 0.75 pF. The tile doubles the photodiode and
# takes C_5 down to 0.3 pF, because sharing the junction's charge onto C_5 bent the codes by up to
# 1.8 LSB at 0.3 C_d and still by about 0.5 LSB at 0.1 C_d; every noise term but the sampling one falls
# with the larger C_d.
PIXEL = replace(DESIGN, cd_pf=5.0, c5_pf=0.3)

DROOP_LIMIT_LSB = 0.25
UPPER_C5_RATIO = 0.3
# lowest pixel level used for conversion, and the brightest photocurrent
PIXEL_LOW = 0.15
BRIGHT_A = 1e-9
# Under its heaviest load the clamp keeps the pixel node this far above VSS, where the four off
# select switches leak under 10 fA together at ss and 85 C.
CLAMP_FLOOR = 0.05
# a stored one sits a threshold with body effect under VDD
STORED_DROP = 0.75
RETENTION_DV = 0.2
PLANE_PERIODS = 128
WRITE_LENGTHS = (0.15, 0.25, 0.5, 1, 2)

# MIM density of the kit's nominal parameters: C = density (W + growth)(L + growth), W and L in um
MIM_DENSITY = 2.0e-15
MIM_GROWTH = 0.15

PW2ND = "sky130_fd_pr__diode_pw2nd_05v5"
PD2NW = "sky130_fd_pr__diode_pd2nw_05v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# MPC widths simulated beside the drawn one to fit its p+ leakage as a line in W
CANCEL_WIDTHS = (1.0, 8.0)

# Droop of xschem/hold_tb.sch with MPC at W = 4.1 (LSB over one conversion with all four photocurrents
# at 1 nA, COMP high and COMP low), quoted beside the width the leakage figures choose.
HOLD_BENCH_WIDTH = 4.1
HOLD_BENCH = {"ss_1v62": (0.043, -0.004), "ss_1v98": (0.051, 0.015)}

# The combined library gives every process section the nominal capacitors, so the passives' corners
# come from the kit's own capacitor parameter files. Slow passives are the high capacitance.
PASSIVES = {"tt": "nom", "ss_1v62": "high", "ss_1v98": "high", "ff_1v62": "low", "ff_1v98": "low",
            "ss_1v62_cold": "high", "ff_1v62_hot": "low", "ss_fastrc": "low", "ff_slowrc": "high"}

# reference junctions that separate the photodiode's area and perimeter capacitance
PHOTODIODE_REFERENCES = ((1000.0, 4 * math.sqrt(1000.0)), (2500.0, 200.0))


@dataclass(frozen=True)
class Core:
    """Sizes of the core around the comparator and of the tile's photodiodes (W and L in um, area in
    um2, perimeter in um)."""

    select: tuple = (0.42, 0.15)
    clamp: tuple = (2.4, 1.0)
    # wp_switch_n: MS as W, L and fingers, and its dummy MD
    switch: tuple = DESIGN.switch
    dummy: tuple = (1.0, 0.15)
    # MAZP and MAZN, the inverter that gives the switch's dummy AZB
    inverter: tuple = (0.42, 0.15)
    # MPC, a pfet with drain, gate and source on V5 and its well on VDD
    cancel: tuple = (4.1, 0.15)
    hold: tuple = (12.1, 12.1)
    write: tuple = (0.42, 2.0)
    read: tuple = (0.42, 0.15)
    # XST, a MIM capacitor from the storage node to VSS
    storage: tuple = (2.6, 2.6)
    # MBS onto COMP during autozero and the sink MBN under it on VBN
    balance_switch: tuple = (0.42, 0.15)
    balance_sink: tuple = (0.42, 12.0)
    photodiode: tuple = (4542.0, 269.6)
    # layout of V5's diffusions
    paired_selects: bool = True
    switch_shares_dummy: bool = False


CORE = Core()


def _drain(width):
    # one contacted diffusion as the kit's symbols give it
    return width * 0.29, 2 * (width + 0.29)


def _switch_sources(core):
    width, _, fingers = core.switch
    outer = (fingers + 2) // 2
    return outer * width / fingers * 0.29, 2 * outer * (width / fingers + 0.29)


def p_plus(width):
    """Area (um2) and perimeter (um) of MPC's two p+ diffusions, both on V5."""
    area, perimeter = _drain(width)
    return 2 * area, 2 * perimeter


# hand figures

def share(design=PIXEL):
    """Fraction of a pixel's step that reaches V5 when the pixel is shared onto C_5."""
    if design.cd_pf <= 0 or design.c5_pf <= 0:
        raise SizingError("C_d and C_5 must be above zero")
    return design.cd_pf / (design.cd_pf + design.c5_pf)


def levels(vdd, design=PIXEL, lsb=DECISION_LSB):
    """V5 after sharing the lowest pixel level, the autozero level, and the pixel level of the last code."""
    vaz = design.vaz(vdd)
    fraction = share(design)
    bottom = vaz - 2 ** design.bits * lsb / fraction
    if not PIXEL_LOW < bottom < vaz:
        raise SizingError(f"the last code's pixel level {bottom:.3f} V is outside {PIXEL_LOW} V to {vaz:.3f} V")
    return vaz - (vaz - PIXEL_LOW) * fraction, vaz, bottom


def droop_lsb(current_a, seconds, c_f, lsb=DECISION_LSB):
    """Change of V5 in LSB when a current flows out of a capacitance for a time."""
    if not (c_f > 0 and lsb > 0):
        raise SizingError("capacitance and LSB must be above zero")
    if not math.isfinite(current_a):
        raise SizingError(f"current {current_a} is not a number")
    return current_a * seconds / c_f / lsb


def droop_ok(value):
    return abs(value) <= DROOP_LIMIT_LSB


def storage_needed(off_a, design=PIXEL):
    """Least storage capacitance (F) that keeps a stored level within 0.2 V over half a plane."""
    if not off_a >= 0:
        raise SizingError(f"off current {off_a} is negative or not a number")
    return off_a * PLANE_PERIODS * design.tc_us * 1e-6 * 0.5 / RETENTION_DV


def mim_capacitance(width, length, density=MIM_DENSITY, growth=MIM_GROWTH):
    return density * (width + growth) * (length + growth)


def mim_side(c_f, density=MIM_DENSITY, growth=MIM_GROWTH):
    """Side (um) of the square MIM capacitor of c_f."""
    if not c_f > 0:
        raise SizingError("the capacitance must be above zero")
    side = math.sqrt(c_f / density) - growth
    if side <= 0:
        raise SizingError(f"{c_f:.3g} F is below the smallest MIM capacitor")
    return side


def junction_coefficients(first, second):
    """Capacitance per um2 and per um from two junctions, each as (area, perimeter, capacitance)."""
    (area_1, perimeter_1, c_1), (area_2, perimeter_2, c_2) = first, second
    determinant = area_1 * perimeter_2 - area_2 * perimeter_1
    if determinant == 0:
        raise SizingError("the two reference junctions have the same shape")
    per_area = (c_1 * perimeter_2 - c_2 * perimeter_1) / determinant
    per_perimeter = (area_1 * c_2 - area_2 * c_1) / determinant
    if not (per_area > 0 and per_perimeter >= 0):
        raise SizingError(f"junction capacitance {per_area:.3g} F/um2 and {per_perimeter:.3g} F/um is not physical")
    return per_area, per_perimeter


def square_side(per_area, per_perimeter, c_f):
    """Side (um) of the square junction of c_f: per_area s^2 + 4 per_perimeter s = c_f."""
    if not (per_area > 0 and c_f > 0):
        raise SizingError("capacitance per area and target must be above zero")
    return (-4 * per_perimeter + math.sqrt(16 * per_perimeter ** 2 + 4 * per_area * c_f)) / (2 * per_area)


def cancel_width(points):
    """Width (um) of a p+ diffusion whose leakage is intercept + slope W that leaves the least largest
    residual over all points, each the n+ current, intercept and slope; and that residual. The optimum
    lies where one point cancels exactly or where two points are left with equal and opposite residuals."""
    if not points:
        raise SizingError("no leakage to cancel")
    for n_current, intercept, slope in points:
        if not (all(math.isfinite(value) for value in (n_current, intercept, slope)) and n_current > 0 and slope > 0):
            raise SizingError(f"leakage {n_current}, {intercept}, {slope} per um is not usable")
    excess = [(n_current - intercept, slope) for n_current, intercept, slope in points]
    candidates = [left / slope for left, slope in excess]
    candidates += [(first[0] + second[0]) / (first[1] + second[1])
                   for first, second in itertools.combinations(excess, 2)]

    def largest(width):
        return max(abs(left - width * slope) for left, slope in excess)

    width = min(candidates, key=lambda item: (largest(item), item))
    if width <= 0:
        raise SizingError(f"the p+ leakage is over the n+ at any width (best {width:.3g} um)")
    return width, largest(width)


def write_length(off_currents):
    """M1 length with the least worst off current, from each length's currents."""
    if not off_currents:
        raise SizingError("no write device lengths to choose from")
    worst = {}
    for length, currents in off_currents.items():
        if not currents or any(not current >= 0 for current in currents):
            raise SizingError(f"L={length}: off currents {currents} are missing or not numbers")
        worst[length] = max(currents)
    length = min(worst, key=lambda item: (worst[item], item))
    return length, worst[length]


def c5_misses(c5_f, lowest_f, cd_f):
    """Bounds of C_5 that a value misses, as short texts; none when it lies within both."""
    if not (c5_f > 0 and cd_f > 0):
        raise SizingError("C_5 and C_d must be above zero")
    found = []
    if lowest_f is None:
        found.append("no C_5 up to 0.3 C_d keeps the noise")
    elif c5_f < lowest_f:
        found.append("below the noise bound")
    # at the bound itself C_5 passes, whatever the last bit of the product
    if c5_f > UPPER_C5_RATIO * cd_f * (1 + 1e-9):
        found.append("above 0.3 C_d")
    return found


def lowest_c5(calibration, cd_f, design=PIXEL):
    """Smallest C_5 (F) for the noise limit at one calibrated condition, or None. The calibrated autozero
    sample is scaled as 1 / sqrt(C) from the calibration's hold capacitance."""
    if not calibration.autozero_v > 0:
        raise SizingError(f"{calibration.corner.name}: no autozero noise to scale")
    temp = calibration.corner.temp
    # the kappa that gives the simulated sample in 4 kT / (kappa C)
    kappa_value = (autozero_noise(temp, 1.0, design.hold_pf * 1e-12) / calibration.autozero_v) ** 2
    terms = noise_terms(calibration, design)
    return smallest_c5(temp, kappa_value, cd_f, total_noise(*terms[2:]),
                       NOISE_LIMIT_LSB * headroom(calibration, design).lsb)


def clamp_misses(level_v):
    found = []
    if level_v < CLAMP_FLOOR:
        found.append(f"under {CLAMP_FLOOR:g} V")
    if level_v >= PIXEL_LOW:
        found.append(f"at or above {PIXEL_LOW:g} V")
    return found


def worst_net(fixed, parts):
    """Net current with the largest magnitude when each part may flow or not."""
    totals = [fixed + sum(chosen) for count in range(len(parts) + 1) for chosen in itertools.combinations(parts, count)]
    return max(totals, key=abs)


def replica_residual(parts):
    """Largest current left by a replica that copies every part flowing, when some of them do not."""
    return abs(worst_net(0.0, [-part for part in parts]))


# the n+ sides on V5

def v5_junctions(core=CORE, paired=None, shared=None):
    """The n+ sides on V5 as (device, W, L, gate, area, perimeter, count)."""
    paired = core.paired_selects if paired is None else paired
    shared = core.switch_shares_dummy if shared is None else shared
    width, length = core.select
    area, perimeter = _drain(width)
    if paired:
        area, perimeter = area / 2, perimeter / 2
    switch_w, switch_l, fingers = core.switch
    switch_area, switch_perimeter = _switch_sources(core)
    dummy_w, dummy_l = core.dummy
    dummy_area, dummy_perimeter = _drain(dummy_w)
    if shared:
        # one outer source of the switch becomes the diffusion it shares with the dummy
        inner_area, inner_perimeter = _drain(switch_w / fingers)
        switch_area -= inner_area / 2
        switch_perimeter -= inner_perimeter / 2
        dummy = [("MD", dummy_w, dummy_l, "VDD", dummy_area / 2, dummy_perimeter / 2, 1),
                 ("MD", dummy_w, dummy_l, "VDD", dummy_area, dummy_perimeter, 1)]
    else:
        dummy = [("MD", dummy_w, dummy_l, "VDD", dummy_area, dummy_perimeter, 2)]
    return [("MS", width, length, "0", area, perimeter, 4),
            ("x2", switch_w, switch_l, "0", switch_area, switch_perimeter, 1)] + dummy


def n_plus(core=CORE):
    """Total n+ area (um2) and perimeter (um) on V5 of the chosen layout."""
    sides = v5_junctions(core)
    return sum(side[4] * side[6] for side in sides), sum(side[5] * side[6] for side in sides)


# layouts simulated: apart, selects paired, switch shared (the fourth is put together from these)
LAYOUTS = ((False, False), (True, False), (False, True))
VARIANTS = (
    ("four select drains, the switch and its dummy apart", False, False),
    ("select switches in pairs sharing their V5 drain", True, False),
    ("the switch sharing its V5 side with its dummy", False, True),
    ("both of these", True, True),
)


def _junction_keys(core):
    return [(f"j{int(paired)}{int(shared)}{index}", side) for paired, shared in LAYOUTS
            for index, side in enumerate(v5_junctions(core, paired, shared))]


def _current_keys(core):
    keys = [key for key, _ in _junction_keys(core)]
    keys += ["sel", "sw", "pc"] + [f"pw{index}" for index in range(len(CANCEL_WIDTHS))] + ["pdiode", "q1", "q2"]
    return keys + [f"w{kind}{index}" for index in range(len(WRITE_LENGTHS)) for kind in "oz"]


CAPACITANCES = ("cdl", "cdm", "cdt", "c5", "st1", "st0", "ref0", "ref1")


def hold_keys(core=CORE):
    """Every figure that a hold deck prints."""
    return ([f"{key}_{end}" for key in _current_keys(core) for end in ("lo", "hi")]
            + ["bright_v", "dark_v", "vbn_v", "dark_a"] + [f"{key}_f" for key in CAPACITANCES]
            + ["bend_low", "bend_bottom"])


# the deck

def _nfet(name, drain, gate, source, width, length, ad, pd, area, perimeter):
    return (f"X{name} {drain} {gate} {source} 0 {NFET} L={length:g} W={width:g} nf=1 "
            f"ad={ad:.5g} pd={pd:.5g} as={area:.5g} ps={perimeter:.5g}")


def _mos(name, drain, gate, source, size):
    width, length = size
    return _nfet(name, drain, gate, source, width, length, *_drain(width), *_drain(width))


def hold_deck(corner, comp_v, core=CORE, design=PIXEL):
    """ngspice deck of one condition: V5's leakage at both ends of its range, the clamps and the write
    device's off currents (dc), the capacitances (ac) and the clamps' bend of the lowest levels (tran)."""
    try:
        passives = PASSIVES[corner.name]
    except KeyError:
        raise SizingError(f"no passives' corner for {corner.name}") from None
    vdd = corner.vdd
    v5_low, vaz, bottom = levels(vdd, design)
    middle = (PIXEL_LOW + vaz) / 2
    one = vdd - STORED_DROP
    sink = design.device("MN")
    photodiode = f"{PW2ND} area={core.photodiode[0]:g} perim={core.photodiode[1]:g}"
    clamp = core.clamp

    lines = [f"* hold node, clamps and latch at {corner.name}", f".lib {_library()} {corner.process}"]
    if passives != "nom":
        lines.append(f".include {_library().parent}/continuous/parameters_cap_{passives}.spice")
    lines += [f".temp {corner.temp}", ".option gmin=1e-15", f"VDD VDD 0 {vdd}", f"VV5 V5 0 {v5_low:.6g}",
              f"VCOMP COMP 0 {comp_v:.6g}",
              f"XRN VBN VBN 0 0 {NFET} L={sink.l:g} W={sink.w:g} nf=1", f"IBN VDD VBN {design.sense_na * 1e-9:.6g}"]

    # n+ sides on V5: each device has the side on both of its terminals, so no channel conducts
    for key, (_, width, length, gate, area, perimeter, _) in _junction_keys(core):
        lines += [f"V{key} V5 {key} 0", _nfet(key, key, gate, key, width, length, area, perimeter, area, perimeter)]

    # a pixel at the clamp with the brightest photocurrent, a dark one, an off select switch onto the
    # bright pixel, and the autozero switch with COMP at rest as one finger with both fingers' diffusions
    lines += [_mos("CLB", "VDD", "VBN", "PB", clamp), f"XDB 0 PB {photodiode}", f"IB PB 0 {BRIGHT_A:g}",
              _mos("CLK", "VDD", "VBN", "PK", clamp), f"XDK 0 PK {photodiode}",
              "Vsel V5 sel 0", _mos("sel", "sel", "0", "PB", core.select)]
    switch_w, switch_l, fingers = core.switch
    drains = (fingers + 1) // 2
    lines += ["Vsw V5 sw 0", _nfet("sw", "COMP", "0", "sw", switch_w, switch_l, drains * switch_w / fingers * 0.29,
                                   2 * drains * (switch_w / fingers + 0.29), *_switch_sources(core))]

    # MPC as drawn and at the widths of the fit, each with its well on an ammeter from VDD
    cancel_w, cancel_l = core.cancel
    for key, width in [("pc", cancel_w)] + [(f"pw{index}", width) for index, width in enumerate(CANCEL_WIDTHS)]:
        area, perimeter = _drain(width)
        lines += [f"V{key} VDD {key} 0",
                  f"X{key} V5 V5 V5 {key} {PFET} L={cancel_l:g} W={width:g} nf=1 ad={area:.5g} pd={perimeter:.5g} "
                  f"as={area:.5g} ps={perimeter:.5g}"]

    # The kit's pd2nw diode of MPC's p+ size, for comparison only. Its anode series resistance is under
    # a nanoohm, where no current can be read at this gmin, so the ammeter is on the cathode.
    area, perimeter = p_plus(cancel_w)
    lines += ["Vpdiode VDD pdiode 0", f"Xpdiode V5 pdiode {PD2NW} area={area:.6g} perim={perimeter:.6g}"]

    # clamp current at the lowest level and 50 mV above it
    for key, level in (("q1", PIXEL_LOW), ("q2", PIXEL_LOW + 0.05)):
        lines += [_mos(key, "VDD", "VBN", key, clamp), f"V{key} {key} 0 {level}"]

    # write device off with a one (BITX low) and a zero (BITX high) stored, at every length
    for index, write_l in enumerate(WRITE_LENGTHS):
        size = (core.write[0], write_l)
        lines += [f"Vwo{index} wo{index} 0 {one:.6g}", _mos(f"wo{index}", "0", "0", f"wo{index}", size),
                  f"Vwz{index} wz{index} 0 0", _mos(f"wz{index}", "VDD", "0", f"wz{index}", size)]

    # capacitances: the photodiode at both ends and the middle of the pixel range, C_5, the storage node
    # held with RWL and BL at VDD, and the photodiode's reference junctions
    for key, level in (("cdl", PIXEL_LOW), ("cdm", middle), ("cdt", vaz)):
        lines += [f"V{key} {key} 0 dc {level:.6g} ac 1", f"X{key} 0 {key} {photodiode}"]
    lines += [f"Vc5 c5 0 dc {vaz:.6g} ac 1", f"Xc5 c5 0 {MIM} W={core.hold[0]:g} L={core.hold[1]:g}"]
    for key, level, bitx in (("st1", one, "0"), ("st0", 0, "VDD")):
        lines += [f"V{key} {key} 0 dc {level:.6g} ac 1", _mos(f"{key}w", bitx, "0", key, core.write),
                  _mos(f"{key}r", "VDD", key, "VDD", core.read),
                  f"X{key}s {key} 0 {MIM} W={core.storage[0]:g} L={core.storage[1]:g}"]
    for index, (area, perimeter) in enumerate(PHOTODIODE_REFERENCES):
        lines += [f"Vref{index} ref{index} 0 dc {middle:.6g} ac 1",
                  f"Xref{index} 0 ref{index} {PW2ND} area={area:g} perim={perimeter:.6g}"]

    # The lowest level and the last code's level, each integrated from the autozero level with and
    # without a clamp; the photocurrents scale with the step so that both arrive together. The copy
    # without a clamp is throttled under a third of the lowest level, because a junction driven into
    # forward bias stalls the transient at -20 C.
    current_b = BRIGHT_A * (vaz - bottom) / (vaz - PIXEL_LOW)
    for key, current in (("ta", BRIGHT_A), ("tb", current_b)):
        lines += [_mos(f"{key}c", "VDD", "VBN", f"{key}c", clamp), f"X{key}cd 0 {key}c {photodiode}",
                  f"I{key}c {key}c 0 {current:.6g}", f"X{key}fd 0 {key}f {photodiode}",
                  f"B{key}f {key}f 0 i={current:.6g}*0.5*(1+tanh((v({key}f)-{PIXEL_LOW / 3:.4g})/0.005))"]
    lines.append(f".ic v(tac)={vaz:.6g} v(taf)={vaz:.6g} v(tbc)={vaz:.6g} v(tbf)={vaz:.6g}")
    stop = 1.5 * design.cd_pf * 1e-12 * (vaz - PIXEL_LOW) / BRIGHT_A

    lines += [".control", "set num_threads=1", f"dc VV5 {v5_low:.6g} {vaz:.6g} {vaz - v5_low:.6g}"]
    for key in _current_keys(core):
        lines += [f"let {key}_lo = i(v{key})[0]", f"let {key}_hi = i(v{key})[1]", f"print {key}_lo {key}_hi"]
    lines += ["let bright_v = v(pb)[0]", "let dark_v = v(pk)[0]", "let vbn_v = v(vbn)[0]", "let dark_a = -i(vcdm)[0]",
              "print bright_v dark_v vbn_v dark_a", "ac lin 1 1k 1k"]
    for key in CAPACITANCES:
        lines += [f"let {key}_f = -imag(i(v{key}))/(2*pi*1e3)", f"print {key}_f"]
    lines += [f"tran {stop / 500:.4g} {stop:.4g}",
              f"meas tran bend_low find v(tac) when v(taf)={PIXEL_LOW} fall=1",
              f"meas tran bend_bottom find v(tbc) when v(tbf)={bottom:.6g} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class HoldRun:
    corner: object
    comp_v: float
    values: dict

    def __getitem__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise SizingError(f"{self.corner.name}: the hold deck printed no {key}") from None


def read_hold(corner, comp_v, values, core=CORE):
    """The figures of one hold deck; fails on one it did not print or one that is not a number."""
    for key in hold_keys(core):
        if key not in values:
            raise SizingError(f"{corner.name}: the hold deck printed no {key}")
        if not math.isfinite(values[key]):
            raise SizingError(f"{corner.name}: the hold deck printed {key} = {values[key]}")
    return HoldRun(corner, comp_v, {key: values[key] for key in hold_keys(core)})


def run_hold(corner, folder, core=CORE, design=PIXEL):
    """The comparator's calibration (COMP's resting level and the noise terms), then the hold deck."""
    calibration = calibrate(corner, folder, design)
    values = run_ngspice(hold_deck(corner, calibration.comp_rest, core, design), folder, f"hold_{corner.name}")
    return calibration, read_hold(corner, calibration.comp_rest, values, core)


def run_holds(corners, folder, jobs=4, core=CORE, design=PIXEL):
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(lambda corner: run_hold(corner, folder, core, design), corners))


# figures of a run

def junction_current(run, core=CORE, paired=None, shared=None, end="lo"):
    """n+ leakage out of V5 (A) of one layout; each simulated device carries its side twice."""
    paired = core.paired_selects if paired is None else paired
    shared = core.switch_shares_dummy if shared is None else shared
    total = 0.0
    for index, side in enumerate(v5_junctions(core, paired, shared)):
        # select drains from the devices of the selects' layout, the switch and dummy from the switch's
        paired_run, shared_run = (paired, False) if index == 0 else (False, shared)
        total += run[f"j{int(paired_run)}{int(shared_run)}{index}_{end}"] / 2 * side[6]
    return total


def channels(run, end="lo"):
    """Channel leakage out of V5 (A) of the four off select switches onto bright pixels, and of the
    autozero switch with COMP at rest: each device as drawn less its own V5 side."""
    select = run[f"sel_{end}"] - run[f"j000_{end}"] / 2
    switch = run[f"sw_{end}"] - run[f"j001_{end}"] / 2
    return 4 * select, switch


@dataclass
class Droop:
    condition: str
    v5: float
    junction_a: float
    selects_a: float
    switch_a: float
    p_a: float
    c5_f: float
    conversion_s: float

    def lsb(self, current):
        return droop_lsb(current, self.conversion_s, self.c5_f)

    @property
    def net_a(self):
        return worst_net(self.junction_a - self.p_a, [self.selects_a, self.switch_a])

    @property
    def droop(self):
        return self.lsb(self.net_a)

    @property
    def uncancelled(self):
        return self.lsb(worst_net(self.junction_a, [self.selects_a, self.switch_a]))


def droops(run, core=CORE, design=PIXEL):
    """The chosen layout's droop with MPC as drawn, at both ends of V5's range."""
    v5_low, vaz, _ = levels(run.corner.vdd, design)
    found = []
    for end, v5 in (("lo", v5_low), ("hi", vaz)):
        found.append(Droop(run.corner.name, v5, junction_current(run, core, end=end), *channels(run, end),
                           run[f"pc_{end}"], run["c5_f"], design.conversion_ms * 1e-3))
    return found


def worst_droop(items):
    if not items:
        raise SizingError("no droop to judge")
    return max(items, key=lambda item: abs(item.droop))


def hot(runs):
    return [run for run in runs if run.corner.temp >= 85]


def slow_hot(runs):
    return [run for run in hot(runs) if run.corner.process == "ss"]


def cancel_line(run, end="lo"):
    """MPC's leakage into V5 as intercept (A) and slope (A per um of W), from the widths of the fit."""
    (first_w, second_w), first, second = CANCEL_WIDTHS, run[f"pw0_{end}"], run[f"pw1_{end}"]
    slope = (second - first) / (second_w - first_w)
    return first - slope * first_w, slope


def cancel_current(run, width, end="lo"):
    intercept, slope = cancel_line(run, end)
    return intercept + slope * width


def cancel_choice(runs, core=CORE):
    """MPC's width that best cancels the chosen layout's n+ leakage at ss and 85 C, at both ends of
    V5's range, and the largest current (A) it leaves."""
    points = [(junction_current(run, core, end=end), *cancel_line(run, end))
              for run in slow_hot(runs) for end in ("lo", "hi")]
    if not points:
        raise SizingError("no ss 85 C condition to size MPC at")
    return cancel_width(points)


def write_choice(runs):
    """M1's length from its off currents at the 85 C conditions, with both stored levels."""
    if not hot(runs):
        raise SizingError("no 85 C condition to choose M1's length at")
    return write_length({length: [abs(run[f"w{kind}{index}_lo"]) for run in hot(runs) for kind in "oz"]
                         for index, length in enumerate(WRITE_LENGTHS)})


def write_off(run, core=CORE):
    """Off current (A) of the drawn M1 with a stored one and a stored zero."""
    try:
        index = WRITE_LENGTHS.index(core.write[1])
    except ValueError:
        raise SizingError(f"M1's L of {core.write[1]} is not among {WRITE_LENGTHS}") from None
    return abs(run[f"wo{index}_lo"]), abs(run[f"wz{index}_lo"])


def clamp_bends(run, design=PIXEL):
    """Error (LSB on V5) that the clamp leaves on the lowest level and on the last code's level."""
    _, _, bottom = levels(run.corner.vdd, design)
    fraction = share(design)
    return ((run["bend_low"] - PIXEL_LOW) * fraction / DECISION_LSB,
            (run["bend_bottom"] - bottom) * fraction / DECISION_LSB)


def photodiode_choice(run, design=PIXEL):
    """Side of the square photodiode with C_d at the middle of the pixel range, from the two
    reference junctions of a run."""
    references = [(area, perimeter, run[f"ref{index}_f"])
                  for index, (area, perimeter) in enumerate(PHOTODIODE_REFERENCES)]
    per_area, per_perimeter = junction_coefficients(*references)
    return square_side(per_area, per_perimeter, design.cd_pf * 1e-12), per_area, per_perimeter


# the printout

def _verdict(found):
    return " (miss: " + ", ".join(found) + ")" if found else ""


def _pa(current):
    return f"{current * 1e12:.3f}"


def lever_report(runs, core=CORE, design=PIXEL):
    """Worst droop (LSB) at each 85 C condition for each lever."""
    conversion_s = design.conversion_ms * 1e-3
    chosen = (core.paired_selects, core.switch_shares_dummy)
    width, _ = cancel_choice(runs, core)

    def worst(run, current_of, c5_f=None, seconds=conversion_s):
        return max((droop_lsb(current_of(run, end), seconds, c5_f or run["c5_f"]) for end in ("lo", "hi")), key=abs)

    def layout(paired, shared, cancelled=None):
        def current(run, end):
            fixed = junction_current(run, core, paired, shared, end)
            if cancelled == "drawn":
                fixed -= run[f"pc_{end}"]
            elif cancelled == "chosen":
                fixed -= cancel_current(run, width, end)
            return worst_net(fixed, list(channels(run, end)))
        return current

    def replica(run, end):
        return replica_residual(list(channels(run, end)))

    def row(text, current_of, **options):
        return (text,) + tuple(f"{worst(run, current_of, **options):+.2f}" for run in hot(runs))

    rows = [row(text, layout(paired, shared)) for text, paired, shared in VARIANTS]
    rows += [
        ("chosen layout, C_5 up to 0.3 C_d at the middle of the pixel range",)
        + tuple(f"{worst(run, layout(*chosen), c5_f=UPPER_C5_RATIO * run['cdm_f']):+.2f}" for run in hot(runs)),
        row(f"chosen layout, T_c of {design.tc_us / 2:g} us", layout(*chosen), seconds=conversion_s / 2),
        row(f"chosen layout and MPC as drawn (W = {core.cancel[0]:g})", layout(*chosen, "drawn")),
        row(f"chosen layout and MPC at the chosen W = {width:.2f}", layout(*chosen, "chosen")),
        row("chosen layout and a replica hold node that the ramp follows", replica),
    ]
    return table(f"levers on the droop (LSB over {design.conversion_ms:.2f} ms at the worse end of V5's range, "
                 f"limit {DROOP_LIMIT_LSB:g}); MPC and the replica leave the channels, which differ from pixel "
                 "to pixel",
                 ("lever",) + tuple(run.corner.name for run in hot(runs)), rows)


def hold_report(pairs, core=CORE, design=PIXEL):
    """Tables of the hold node, clamps, photodiodes and latch from (calibration, hold run) pairs."""
    runs = [run for _, run in pairs]
    by_name = {run.corner.name: run for run in runs}
    if "tt" not in by_name or not hot(runs):
        raise SizingError("the hold printout needs tt and at least one 85 C condition")
    tt = by_name["tt"]

    # figures behind each size
    lowest_clamp = min(runs, key=lambda run: run["bright_v"])
    width, residual = cancel_choice(runs, core)
    length, worst_off = write_choice(runs)
    margins = [(min(run["st1_f"] / storage_needed(write_off(run, core)[0], design),
                    run["st0_f"] / storage_needed(write_off(run, core)[1], design)), run.corner.name)
               for run in hot(runs)]
    side, per_area, per_perimeter = photodiode_choice(tt, design)
    middle = (PIXEL_LOW + design.vaz(tt.corner.vdd)) / 2
    select_area, select_perimeter = v5_junctions(core)[0][4:6]
    rows = [
        ("MS0..MS3", "nfet_01v8", f"W={core.select[0]:g} L={core.select[1]:g}",
         f"kept at L = 0.15, in pairs: ad={select_area:.4g} pd={select_perimeter:.3g} each"),
        ("MCL0..MCL3", "nfet_01v8", f"W={core.clamp[0]:g} L={core.clamp[1]:g}",
         f"lowest clamp level {lowest_clamp['bright_v']:.3f} V ({lowest_clamp.corner.name}), "
         f"at least {CLAMP_FLOOR:g} V"),
        ("x2", "wp_switch_n",
         f"MS W={core.switch[0]:g} nf={core.switch[2]} L={core.switch[1]:g}, MD W={core.dummy[0]:g}",
         "the primitive, " + ("its V5 side shared with MD" if core.switch_shares_dummy else "MD's sides apart")),
        ("MAZP, MAZN", "pfet_01v8, nfet_01v8", f"W={core.inverter[0]:g} L={core.inverter[1]:g}",
         "smallest inverter, AZB for MD"),
        ("MPC", "pfet_01v8", f"W={core.cancel[0]:g} L={core.cancel[1]:g}",
         f"p+ against V5's n+ at ss 85 C: W = {width:.2f}"),
        ("XC5", "cap_mim_m3_1", f"W={core.hold[0]:g} L={core.hold[1]:g}",
         f"{design.c5_pf:g} pF: W = L = {mim_side(design.c5_pf * 1e-12):.2f} from the density, "
         f"{tt['c5_f'] * 1e12:.4f} pF simulated at tt"),
        ("M1", "nfet_01v8", f"W={core.write[0]:g} L={core.write[1]:g}",
         f"least worst off current at 85 C: L = {length:g}, {worst_off * 1e12:.2f} pA"),
        ("M2", "nfet_01v8", f"W={core.read[0]:g} L={core.read[1]:g}", "smallest read device; XST holds the charge"),
        ("XST", "cap_mim_m3_1", f"W={core.storage[0]:g} L={core.storage[1]:g}",
         "C_st over the need at 85 C: at least {:.2f} times ({})".format(*min(margins))),
        ("D0..D3", "diode_pw2nd_05v5", f"area={core.photodiode[0]:g} perim={core.photodiode[1]:g}",
         f"{design.cd_pf:g} pF at {middle:.3f} V at tt: a square of {side:.2f} um"),
    ]
    out = [f"mcbs_core hold node, clamps and latch: T_c {design.tc_us:g} us, conversion {design.conversion_ms:.2f} ms, "
           f"C_d {design.cd_pf:g} pF, C_5 {design.c5_pf:g} pF, LSB {DECISION_LSB * 1e3:g} mV, gmin 1e-15 in every deck",
           "", table("chosen sizes (um, um2)", ("device", "model", "size", "set by"), rows)]

    # C_5, C_d and the MIM
    rows = []
    for calibration, run in pairs:
        lowest = lowest_c5(calibration, run["cdm_f"], design)
        rows.append((run.corner.name, PASSIVES[run.corner.name], "none" if lowest is None else f"{lowest * 1e12:.3f}",
                     f"{run['c5_f'] * 1e12:.3f}", f"{UPPER_C5_RATIO * run['cdm_f'] * 1e12:.3f}",
                     f"{run['cdl_f'] * 1e12:.2f}", f"{run['cdm_f'] * 1e12:.2f}", f"{run['cdt_f'] * 1e12:.2f}",
                     f"{run['c5_f'] / run['cdt_f']:.3f}" + _verdict(c5_misses(run["c5_f"], lowest, run["cdm_f"]))))
    out += ["", table(f"C_5 between its noise bound and 0.3 C_d, with C_d at the middle of the pixel range; C_d at "
                      f"{PIXEL_LOW:g} V, the middle and the autozero level (pF)",
                      ("condition", "passives", "C_5 lowest", "C_5 MIM", "0.3 C_d", "C_d low", "C_d mid", "C_d top",
                       "C_5 / C_d top"), rows)]
    out.append(f"MIM of {core.hold[0]:g} x {core.hold[1]:g} um: {mim_capacitance(*core.hold) * 1e12:.4f} pF from "
               f"{MIM_DENSITY * 1e15:g} fF/um2 with {MIM_GROWTH:g} um of growth, {tt['c5_f'] * 1e12:.4f} pF simulated "
               "at tt")
    out.append(f"photodiode at tt and {middle:.3f} V: {per_area * 1e15:.4f} fF/um2 and "
               f"{per_perimeter * 1e15:.4f} fF/um, so {design.cd_pf:g} pF takes a square of {side:.2f} um "
               f"(area {side * side:.0f} um2, perim {4 * side:.1f} um)")

    # droop
    rows = []
    for run in runs:
        for end, item in zip(("lo", "hi"), droops(run, core, design)):
            chosen = replace(item, p_a=cancel_current(run, width, end))
            rows.append((run.corner.name, f"{item.v5:.3f}", _pa(item.junction_a), _pa(item.selects_a),
                         _pa(item.switch_a), _pa(item.p_a), _pa(item.net_a), f"{item.c5_f * 1e12:.3f}",
                         f"{item.droop:+.3f}" + ("" if droop_ok(item.droop) else " (miss)"),
                         f"{chosen.droop:+.3f}", f"{item.uncancelled:+.2f}"))
    out += ["", table(f"V5 droop over one conversion with the chosen layout and MPC at W = {core.cancel[0]:g} (pA "
                      "out of V5, LSB; the net is the worst of bright or dark neighbours and of COMP high or low)",
                      ("condition", "V5", "n+", "4 selects", "switch", "MPC", "net", "C_5 pF", "droop",
                       f"at W = {width:.2f}", "without MPC"), rows)]

    # MPC against the n+, the schematic and the hold bench
    run = slow_hot(runs)[0]
    intercept, slope = cancel_line(run)
    area, perimeter = n_plus(core)
    out.append(f"at {run.corner.name} with V5 low a minimum n+ drain (0.1218 um2, 1.42 um) leaks "
               f"{run['j000_lo'] / 2 * 1e12:.3f} pA, V5's n+ ({area:.4f} um2, {perimeter:.2f} um) "
               f"{junction_current(run, core) * 1e12:.3f} pA, and MPC's p+ gives {intercept * 1e12:.3f} pA "
               f"+ {slope * 1e12:.4f} pA per um of W")
    step = droop_lsb(slope, design.conversion_ms * 1e-3, run["c5_f"])
    bench = ", ".join(f"{high:+.3f}/{low:+.3f} LSB at {name}" for name, (high, low) in HOLD_BENCH.items())
    out.append(f"MPC: W = {width:.2f} leaves at most {residual * 1e15:.1f} fA of V5's n+ at ss 85 C, "
               f"{width - core.cancel[0]:+.3f} um ({(width / core.cancel[0] - 1) * 100:+.1f} %) from the "
               f"schematic's {core.cancel[0]:g}, and each um of W moves the droop by {-step:+.2f} LSB at "
               f"{run.corner.name}; the hold bench with W = {HOLD_BENCH_WIDTH:g} droops {bench} "
               "(COMP high/low)")
    diode_area, diode_perimeter = p_plus(core.cancel[0])
    out.append(f"the kit's pd2nw diode of MPC's p+ (area {diode_area:.4g} um2, perim {diode_perimeter:.4g} um) "
               f"would give {run['pdiode_lo'] * 1e12:.3f} pA, {run['pdiode_lo'] / run['pc_lo']:.2f} times MPC; "
               "it is not used, because on a floating node its model does not hold charge in transients at "
               "gmin 1e-15")
    out += ["", lever_report(runs, core, design)]

    # latch
    rows = [(f"{write_l:g}",) + tuple(f"{abs(run[f'wo{index}_lo']) * 1e12:.3f}/{abs(run[f'wz{index}_lo']) * 1e12:.3f}"
                                      for run in hot(runs))
            for index, write_l in enumerate(WRITE_LENGTHS)]
    out += ["", table(f"M1 off current with its storage-node junction, W = {core.write[0]:g} (pA, stored one/zero)",
                      ("L",) + tuple(run.corner.name for run in hot(runs)), rows)]
    rows = []
    for run in runs:
        offs = write_off(run, core)
        needed = [storage_needed(off, design) for off in offs]
        have = (run["st1_f"], run["st0_f"])
        found = [level for level, need, got in zip(("one", "zero"), needed, have) if got < need]
        rows.append((run.corner.name, _pa(offs[0]), _pa(offs[1]), f"{needed[0] * 1e15:.2f}", f"{needed[1] * 1e15:.2f}",
                     f"{have[0] * 1e15:.2f}", f"{have[1] * 1e15:.2f}" + _verdict(found)))
    out += ["", table(f"storage node with M1 L={core.write[1]:g}: C_st at least I_off x {PLANE_PERIODS} T_c x 0.5 / "
                      f"{RETENTION_DV:g} V, simulated with RWL and BL at VDD (pA, fF)",
                      ("condition", "I_off one", "I_off zero", "needs one", "needs zero", "C_st one", "C_st zero"),
                      rows)]

    # clamp
    rows = []
    for run in runs:
        low, last = clamp_bends(run, design)
        rows.append((run.corner.name, f"{run['vbn_v']:.3f}",
                     f"{run['bright_v']:.3f}" + _verdict(clamp_misses(run["bright_v"])),
                     f"{run['dark_v']:.3f}", f"{run['dark_a'] * 1e12:.1f}", f"{run['q1_lo'] * 1e12:.1f}",
                     f"{run['q2_lo'] * 1e12:.1f}", f"{low:+.2f}", f"{levels(run.corner.vdd, design)[2]:.3f}",
                     f"{last:+.2f}"))
    out += ["", table(f"pixel clamps (V, pA; bends in LSB on V5): the level with 1 nA and the dark current, the level "
                      "a dark node settles at, the dark current at the middle of the range, the clamp's current, and "
                      "its bend of the lowest level and of the last code's level",
                      ("condition", "VBN", "1 nA + dark", "dark", "I dark", f"I at {PIXEL_LOW:g} V",
                       f"I at {PIXEL_LOW + 0.05:g} V", f"bend {PIXEL_LOW:g} V", "last code", "bend there"), rows)]
    return "\n".join(out)


# the core and tile netlists against the sizes

def _mos_sizes(size, fingers=1, drain=None, source=None):
    sizes = {"w": size[0], "l": size[1], "nf": fingers}
    if drain is not None:
        sizes.update(ad=drain[0], pd=drain[1])
    if source is not None:
        sizes.update({"as": source[0], "ps": source[1]})
    return sizes


def core_parts(core=CORE):
    """Instances of mcbs_core by netlist name: nets, model and the sizes compared."""
    select_side = v5_junctions(core)[0][4:6]
    parts = {"x1": (PORTS, "mcbs_comparator", {}),
             "x2": (("COMP", "V5", "AZ", "AZB", "VSS"), "wp_switch_n", {}),
             "XMAZP": (("AZB", "AZ", "VDD", "VDD"), PFET, _mos_sizes(core.inverter)),
             "XMAZN": (("AZB", "AZ", "VSS", "VSS"), NFET, _mos_sizes(core.inverter))}
    for index in range(4):
        parts[f"XMS{index}"] = (("V5", f"S{index}", f"PD{index}", "VSS"), NFET,
                                _mos_sizes(core.select, drain=select_side, source=_drain(core.select[0])))
        parts[f"XMCL{index}"] = (("VDD", "VBN", f"PD{index}", "VSS"), NFET, _mos_sizes(core.clamp))
    parts["XXC5"] = (("V5", "VSS"), MIM, {"w": core.hold[0], "l": core.hold[1]})
    cancel_side = _drain(core.cancel[0])
    parts["XMPC"] = (("V5", "V5", "V5", "VDD"), PFET, _mos_sizes(core.cancel, drain=cancel_side, source=cancel_side))
    parts["XM1"] = (("BITX", "WRITE", "ST", "VSS"), NFET, _mos_sizes(core.write))
    parts["XM2"] = (("BL", "ST", "RWL", "VSS"), NFET, _mos_sizes(core.read))
    parts["XXST"] = (("ST", "VSS"), MIM, {"w": core.storage[0], "l": core.storage[1]})
    parts["XMBS"] = (("COMP", "AZ", "BAL", "VSS"), NFET, _mos_sizes(core.balance_switch))
    parts["XMBN"] = (("BAL", "VBN", "VSS", "VSS"), NFET, _mos_sizes(core.balance_sink))
    return parts


def switch_parts(core=CORE):
    """Devices of wp_switch_n with their V5 (B) sides as the chosen layout has them."""
    width, length, fingers = core.switch
    junctions = v5_junctions(core)
    dummy_sides = [side[4:6] for side in junctions if side[0] == "MD" for _ in range(side[6])]
    return {"XMS": (("A", "CK", "B", "VSS"), NFET, _mos_sizes((width, length), fingers, source=junctions[1][4:6])),
            "XMD": (("B", "CKB", "B", "VSS"), NFET, _mos_sizes(core.dummy, drain=dummy_sides[0],
                                                                source=dummy_sides[1]))}


def tile_parts(core=CORE):
    parts = {"x1": (CORE_PORTS, "mcbs_core", {})}
    for index in range(4):
        parts[f"XD{index}"] = (("VSS", f"PD{index}"), PW2ND, {"area": core.photodiode[0],
                                                             "perim": core.photodiode[1]})
    return parts


CORE_PORTS = ("RAMP", "BITX", "S0", "S1", "S2", "S3", "AZ", "RWL", "BL", "VBP", "VBPC", "VBN", "PD0", "PD1", "PD2",
              "PD3", "COMP", "VDD", "VSS")
SWITCH_PORTS = ("A", "B", "CK", "CKB", "VSS")

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b}


def parameter_value(text, names=None):
    """A parameter as written: a number, or an expression in the kit symbols' terms (W, L, nf, int()).
    Fails on anything else."""
    names = names or {}

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "int"
                and len(node.args) == 1 and not node.keywords):
            return int(value(node.args[0]))
        raise ValueError(ast.dump(node))

    try:
        return float(value(ast.parse(text.strip("'\""), mode="eval").body))
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise SizingError(f"{text} is not a number or an expression in W, L and nf") from None


def _compare(text, cell, parts, ports=None):
    try:
        found_ports, lines = subckt_devices(text, cell)
    except ValueError as error:
        raise SizingError(str(error)) from None
    problems = []
    if ports is not None and set(found_ports) != set(ports):
        problems.append(f"ports are {' '.join(found_ports)}, not {' '.join(ports)} in any order")
    seen = {}
    for words, values in lines:
        # the model or subcircuit is the last word before the parameters
        model_at = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        if model_at < 2:
            raise SizingError(f"{cell}: the line of {words[0]} is cut short")
        seen[words[0].upper()] = (words[0], tuple(words[1:model_at]), words[model_at], values)
    for name, (nets, model, sizes) in parts.items():
        label = name[1:] if name.startswith("X") else name
        drawn = seen.pop(name.upper(), None)
        if drawn is None:
            problems.append(f"{label} is missing")
            continue
        _, drawn_nets, drawn_model, values = drawn
        if drawn_model != model:
            problems.append(f"{label} is a {drawn_model}, not a {model}")
        if drawn_nets != nets:
            problems.append(f"{label} is on {' '.join(drawn_nets)}, not {' '.join(nets)}")
        try:
            # the symbols' diffusion formulas are in the device's own W, L and nf
            names = {key: parameter_value(values[key]) for key in ("w", "l", "nf") if key in values}
            found = {key: parameter_value(values[key], names) for key in sizes if key in values}
        except SizingError as error:
            raise SizingError(f"{cell}: {label}: {error}") from None
        for key, size in sizes.items():
            if key not in found:
                problems.append(f"{label} has no {key}")
            elif not math.isclose(found[key], size, rel_tol=1e-6):
                problems.append(f"{label} has {key}={found[key]:g}, not {size:g}")
        for key in ("m", "mult", "mf"):
            if key in values and values[key].strip("'\"") not in ("1", "1.0"):
                problems.append(f"{label} has {key}={values[key]}, not 1")
    problems += [f"{drawn[0]} is not in the sizing" for _, drawn in sorted(seen.items())]
    return problems


def compare_core(text, core=CORE):
    """Differences between a netlisted mcbs_core and the chosen sizes, as lines; none when they agree.
    When the netlist carries wp_switch_n, its devices are compared as well."""
    problems = _compare(text, "mcbs_core", core_parts(core), CORE_PORTS)
    if re.search(r"(?mi)^\.subckt\s+wp_switch_n\s", text):
        problems += [f"wp_switch_n: {line}" for line in _compare(text, "wp_switch_n", switch_parts(core),
                                                                  SWITCH_PORTS)]
    return problems


def compare_tile(text, core=CORE):
    """Differences between a netlisted mcbs_tile's core instance and photodiodes and the chosen sizes."""
    return _compare(text, "mcbs_tile", tile_parts(core), CORE_PORTS)
