"""The MCBS conversion bench: sixteen tiles through the Gray-coded ramp, read as bit planes and fitted.

Each corner takes four ngspice runs of ``build/bench/conversion.spice`` on the cells that signoff gives:
the noise of the autozero state, which sizes the noise sources, a short calibration of photocurrent
against sampled V5, the sixteen spread levels that the codes row judges, and a second pass whose levels
beside thresholds are placed by the first pass's fit.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats
from scipy.interpolate import PchipInterpolator

from winplane.sizing import calibration
from winplane.sizing.design import SizingError
from winplane.sizing.hold import PIXEL

BITS = 8
CODES = 2 ** BITS
TILES = 16
ROWS = 4
COLUMNS = 4
# The ramp is ratiometric: its 256 LSB span the pixel from V_az down to 0.25 V, clear of the clamp, after
# sharing onto C_5, which is 1.40 mV at 1.62 V, 1.73 mV at 1.8 V and 2.06 mV at 1.98 V. At 1.62 V the last
# code's V5 (about 0.27 V) is then where it was with C_5 of 0.5 pF and 0.23 V, at the bottom of the
# comparator's input window at ss_1v62.
PIXEL_BOTTOM = 0.25
T_C = PIXEL.tc_us * 1e-6
T_INT = 100e-6
EDGE = 10e-9
T_ROW = 2e-6

# Timing of one conversion before the planes (s). The comparator slews the 5.3 pF of pixel and hold
# node up from the clamp level at its load current less the pixel's photocurrent, so the autozero
# lasts 300 us.
AZ_OFF = 300e-6
S_OFF = AZ_OFF + 2e-6
S_ON = S_OFF + T_INT
S_SAMPLED = S_ON + 2e-6
FORCE_ON = S_OFF + 38e-6
FORCE_OFF = S_SAMPLED + 1e-6
PLANES_START = S_SAMPLED + 3e-6

# A conversion starts from what the previous frame left, and a saturated pixel at its clamp is the
# worst start.
CLAMP_LEVEL = 0.05

# RAMP starts each plane this far above the autozero level, and threshold k sits at V_az - (k + 1) LSB.
# The start step must bring every comparator back from the low rail within the 8 us before BITX takes
# the first interval's bit, after a plane whose last threshold lay up to 300 mV under V5. At 16 LSB a
# dark pixel at ff_1v62 took 10 us to raise WRITE after plane 1 and read code 1.
START_LSB = 64

# BITX takes each interval's bit this long after RAMP's step, so that a comparator which RAMP has just
# passed turns its write device off first and keeps the previous interval's bit. M1 writes ST in under a
# microsecond at tt, so the last 2 us of each comparison are left for the write.
BITX_DELAY = 8e-6

# Pixel and hold capacitance of the tile's sizing, for the calibration's levels, the ramp's LSB and the
# sampled share
CD_F = PIXEL.cd_pf * 1e-12
C5_F = PIXEL.c5_pf * 1e-12
SHARE = CD_F / (CD_F + C5_F)

# Codes of the sixteen spread levels on V5: even steps with a fractional part that walks through the
# quantizer, from near the dark end to 15 LSB under the top. At 85 C the dark current alone takes a dark
# pixel some 20 LSB down in T_int, and the levels then start 2 LSB past it.
SPREAD = tuple(round(8.3 + 15.45 * k, 2) for k in range(TILES))
SPREAD_TOP = SPREAD[-1]

# Second pass: the levels beside thresholds 64, 128 and 192 (0.5 LSB and 1.5 LSB above the threshold on
# V5, where RAMP's step to it must decide), and 0.2 LSB and 1.8 LSB above a threshold of plane 0 and of
# plane 1. The range ends take row 3, the last one read, because RAMP never passes a saturated pixel.
BESIDE = ((64, 0.5), (64, 1.5), (128, 0.5), (128, 1.5), (192, 0.5), (192, 1.5),
          (101, 0.2), (101, 1.8), (154, 0.2), (154, 1.8))


class ConversionError(RuntimeError):
    pass


# Seed of the bench's trrandom sources at each corner, fixed before the first run of the bench with them.
# The scatter over other seeds (--seeds) is a score outside CI.
SEEDS = {"tt": 101, "ss_1v62": 102, "ss_1v98": 103, "ff_1v62": 104, "ff_1v98": 105,
         "ss_1v62_cold": 106, "ff_1v62_hot": 107, "ss_fastrc": 108, "ff_slowrc": 109}


def seed_of(corner):
    if corner not in SEEDS:
        raise ConversionError(f"no seed is fixed for corner {corner!r}")
    return SEEDS[corner]


def gray(code):
    return code ^ (code >> 1)


def binary(gray_code):
    """Binary code of a Gray code."""
    if not 0 <= gray_code < CODES:
        raise ConversionError(f"Gray code {gray_code} is outside 0 to {CODES - 1}")
    code = 0
    while gray_code:
        code ^= gray_code
        gray_code >>= 1
    return code


def thresholds(plane):
    """Codes at which Gray bit ``plane`` changes, in the order RAMP passes them."""
    if not 0 <= plane < BITS:
        raise ConversionError(f"there is no plane {plane}")
    return [code for code in range(1, CODES) if code % 2 ** (plane + 1) == 2 ** plane]


def lsb_of(vdd):
    vaz = PIXEL.vaz(vdd)
    if vaz <= PIXEL_BOTTOM:
        raise ConversionError(f"at {vdd} V the autozero level is under the pixel's lowest level")
    return (vaz - PIXEL_BOTTOM) * SHARE / CODES


def ramp_level(code, vaz, lsb):
    """RAMP at threshold ``code``; code 0 is the start level of a plane."""
    if code == 0:
        return vaz + START_LSB * lsb
    return vaz - (code + 1) * lsb


@dataclass
class Plane:
    bit: int
    start: float
    steps: list        # (time, threshold code) with code 0 for the start level
    reads: list        # time at which each row's bitline is read


@dataclass
class Schedule:
    planes: list = field(default_factory=list)
    stop: float = 0.0


def schedule(tc=T_C):
    """Planes from the MSB down, each a start level, its thresholds one T_c each, then a read of every row
    with RAMP and BITX held."""
    out = Schedule()
    time = PLANES_START
    for bit in reversed(range(BITS)):
        steps = [(time, 0)]
        for index, code in enumerate(thresholds(bit)):
            steps.append((time + (index + 1) * tc, code))
        end = time + len(steps) * tc
        reads = [end + (row + 0.75) * T_ROW for row in range(ROWS)]
        out.planes.append(Plane(bit, time, steps, reads))
        time = end + ROWS * T_ROW
    out.stop = time
    return out


def _pwl(points):
    """PWL text from (time, value) steps, each change taking EDGE."""
    text, last = [], None
    for time, value in points:
        if last is None:
            text.append(f"0 {value:.6g}")
        elif value != last:
            text.append(f"{time:.9g} {last:.6g} {time + EDGE:.9g} {value:.6g}")
        last = value
    return "pwl(" + " ".join(text) + ")"


def stimulus(vdd, plan=None, tc=T_C):
    """Sources of RAMP, BITX, the clocks and the row lines for one run."""
    plan = plan or schedule(tc)
    vaz, lsb = PIXEL.vaz(vdd), lsb_of(vdd)
    ramp, bitx = [(0.0, vaz)], [(0.0, 0.0)]
    for plane in plan.planes:
        for time, code in plane.steps:
            ramp.append((time, ramp_level(code, vaz, lsb)))
            bitx.append((time + BITX_DELAY, vdd * ((gray(code) >> plane.bit) & 1)))
    lines = [
        f"Vramp RAMP 0 {_pwl(ramp)}",
        f"Vbitx BITX 0 {_pwl(bitx)}",
        f"Vaz AZ 0 {_pwl([(0, vdd), (AZ_OFF, 0)])}",
        f"Vs S 0 {_pwl([(0, vdd), (S_OFF, 0), (S_ON, vdd), (S_SAMPLED, 0)])}",
        f"Ven EN 0 {_pwl([(0, 0), (FORCE_OFF, 1)])}",
        f"Vforce FORCE 0 {_pwl([(0, 0), (FORCE_ON, 1), (FORCE_OFF, 0)])}",
    ]
    for row in range(ROWS):
        points = [(0, vdd)]
        for plane in plan.planes:
            points += [(plane.reads[row] - 0.65 * T_ROW, 0), (plane.reads[row] + 0.15 * T_ROW, vdd)]
        lines.append(f"Vrwl{row} RWL{row} 0 {_pwl(points)}")
    return "\n".join(lines)


@dataclass
class Tile:
    current: float = 0.0   # photocurrent of every pixel of the tile (A)
    forced: float = None   # pixel 0 forced to this level before sampling (V)
    stored: float = None   # storage node at power-on (V)


def parameters(tiles, noise):
    lines = [f".param taz={AZ_OFF:g} tkt={S_SAMPLED:g} tc={T_C:g}",
             f".param sig_az={noise['sig_az']:.6g} sig_kt={noise['sig_kt']:.6g} nz_rms={noise['nz_rms']:.6g}"]
    ics = []
    for index, tile in enumerate(tiles):
        forced = 0.0 if tile.forced is None else tile.forced
        lines.append(f".param i{index}={tile.current:.6g} f{index}={int(tile.forced is not None)} v{index}={forced:.6g}")
        ics.append(f"v(xs{index}.xdut.x1.v5)={CLAMP_LEVEL:g} v(xs{index}.pd0)={CLAMP_LEVEL:g}")
        if tile.stored is not None:
            ics.append(f"v(xs{index}.xdut.x1.st)={tile.stored:.6g}")
    lines += [f".ic {item}" for item in ics]
    return "\n".join(lines)


def bench_body(deck_text, cells_text):
    """The bench deck without its title, its model library and the cells that signoff gives."""
    defined = {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", cells_text)}
    if not defined:
        raise ConversionError("the cells file defines no subcircuit")
    out, skipping = [], None
    for line in deck_text.splitlines()[1:]:
        head = line.split()
        if skipping:
            if head and head[0].lower() == ".ends":
                skipping = None
            continue
        if head and head[0].lower() == ".subckt" and len(head) > 1 and head[1].lower() in defined:
            skipping = head[1]
            continue
        if head and head[0].lower() in (".lib", ".end", ".control", ".endc"):
            if head[0].lower() in (".control", ".endc"):
                raise ConversionError("the bench deck carries a control block; the conversion writes its own")
            continue
        out.append(line)
    if skipping:
        raise ConversionError(f"subcircuit {skipping} has no .ends")
    if not any(line.lower().startswith("xs15 ") for line in out):
        raise ConversionError("the bench deck has no tile xs15")
    return "\n".join(out)


# The kit's models need HSPICE's nf and W convention, which only an init file selects.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(text, folder, name, timeout):
    try:
        return calibration.run_ngspice(text, folder, name, timeout, init=SPICEINIT)
    except SizingError as error:
        raise ConversionError(str(error)) from None


def deck(title, header, cells, body, rest, control):
    return "\n".join([f"* {title}", f".include {header}", f".include {cells}", body, rest,
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])


# Noise of the autozero state: the sample that AZ freezes (integrated from 1 kHz, the flicker below that
# being drift) and the charge that S_k freezes across it. AZ freezes only the charge of V5 and the pixel
# together, because S_k is still closed, so the sample is read on their charge-weighted mean. V5 alone
# would also carry the thermal noise across S_k, which S_k freezes later and which sig_kt already holds
# (about 114 uV on 0.3 pF at 27 C). The open-loop white density at the input
# comes from one more comparator beside the tiles, as in the comparator's noise bench: a 1 GH inductor
# closes its loop for the operating point only, 1 F holds its V5, and COMP carries the tile's load (the
# open autozero switch and 5.26 fF of wiring).
NOISE_CONTROL = """noise v(held) vramp dec 20 1k 1g
setplot noise2
let az_uv = onoise_total * 1e6
print az_uv
noise v(xs0.xdut.x1.v5, xs0.pd0) vramp dec 20 1k 10g
setplot noise4
let across_uv = onoise_total * 1e6
print across_uv
noise v(comp_open) vramp_open dec 10 1k 1meg
setplot noise5
let white_nv = inoise_spectrum[30] * 1e9
print white_nv
noise v(xs0.xdut.x1.v5) vramp dec 20 1k 1g
setplot noise8
let v5_uv = onoise_total * 1e6
print v5_uv"""


def open_loop(vdd):
    vaz = PIXEL.vaz(vdd)
    return "\n".join([
        "xopen ramp_open v5_open comp_open write_open VBP VBPC VBN VDUT 0 mcbs_comparator",
        f"Vramp_open ramp_open 0 dc {vaz:.6g} ac 1",
        "Lopen comp_open v5_open 1G",
        "Copen v5_open 0 1",
        "xswitch_open comp_open v5_open 0 VDUT 0 wp_switch_n",
        f"Cwire_open comp_open 0 {PIXEL.wire_ff:g}f",
    ])


def held_charge():
    """V5 and pixel 0 of the first tile weighted by C_5 and C_d, the level that their charge sets."""
    return (f"Bheld held 0 V = ({C5_F / (C5_F + CD_F):.6g} * v(xs0.xdut.x1.v5)"
            f" + {CD_F / (C5_F + CD_F):.6g} * v(xs0.pd0))")


def noise_sources(values, tc=T_C, share=SHARE):
    """Sigmas of the per-pixel steps and of the decision steps from the noise run."""
    for key in ("white_nv", "az_uv", "across_uv", "v5_uv"):
        if key not in values:
            raise ConversionError(f"the noise run printed no {key}")
        if not (values[key] > 0 and math.isfinite(values[key])):
            raise ConversionError(f"the noise run printed {key} = {values[key]}")
    return {"sig_az": values["az_uv"] * 1e-6, "sig_kt": values["across_uv"] * 1e-6 * share,
            "nz_rms": values["white_nv"] * 1e-9 / math.sqrt(2 * tc), "white_nv": values["white_nv"],
            "v5_uv": values["v5_uv"]}


def control(plan):
    lines = [f"tran 1u {plan.stop:.9g}"]
    for plane in plan.planes:
        for row in range(ROWS):
            for column in range(COLUMNS):
                lines.append(f"meas tran b{plane.bit}_{row}_{column} find v(bl{column}) at={plane.reads[row]:.9g}")
    for index in range(TILES):
        lines.append(f"meas tran v5_{index} find v(xs{index}.xdut.x1.v5) at={S_SAMPLED + 1e-6:.9g}")
        lines.append(f"meas tran pd_{index} find v(xs{index}.pd0) at={S_ON:.9g}")
    return "\n".join(lines)


def read_codes(values, vdd):
    """Binary codes of the sixteen tiles from the bitlines read after each plane, and how many reads were weak.

    A bitline below VDD/2 is a stored one, as a sense amplifier with its reference there would read it. A
    pixel that decides just as BITX changes stores part of a level, and its bitline lands between the
    rails, so reads between a quarter and three quarters of VDD are counted as weak.
    """
    codes, weak = [], 0
    for index in range(TILES):
        row, column = divmod(index, COLUMNS)
        gray_code = 0
        for bit in range(BITS):
            key = f"b{bit}_{row}_{column}"
            if key not in values:
                raise ConversionError(f"no read of plane {bit} for tile {index} ({key})")
            level = values[key] / vdd
            if not -0.3 <= level <= 1.3:
                raise ConversionError(f"bitline of tile {index} reads {values[key]} V in plane {bit}, outside the rails")
            weak += 0.25 < level < 0.75
            # a stored one turns the read device on and pulls the bitline low
            gray_code |= (level < 0.5) << bit
        codes.append(binary(gray_code))
    return codes, weak


def sampled(values, prefix):
    out = []
    for index in range(TILES):
        key = f"{prefix}_{index}"
        if key not in values:
            raise ConversionError(f"the run printed no {key}")
        out.append(values[key])
    return out


@dataclass
class Fit:
    slope: float
    offset: float

    def __call__(self, x):
        return self.slope * np.asarray(x, dtype=float) + self.offset

    def inverse(self, code):
        return (code - self.offset) / self.slope


def fit(levels, codes):
    """Least-squares line of the codes against the levels."""
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=float)
    if len(levels) != len(codes) or len(levels) < 3:
        raise ConversionError(f"a fit needs three or more levels with a code each, not {len(levels)} and {len(codes)}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise ConversionError("a level or a code is not a number")
    if np.ptp(levels) == 0:
        raise ConversionError("every level is the same")
    line = stats.linregress(levels, codes)
    return Fit(float(line.slope), float(line.intercept))


def worst(errors):
    """The error of largest magnitude, with its sign; the first of equal ones."""
    errors = [float(value) for value in errors]
    if not errors:
        raise ConversionError("no errors to choose from")
    if not all(math.isfinite(value) for value in errors):
        raise ConversionError("an error is not a number")
    return max(errors, key=abs)


def trial_tiles(vdd):
    """Calibration: photocurrents from dark to 1.3 times the one that reaches code 255 with the sizing's C_d
    and share."""
    top = 1.3 * CD_F * CODES * lsb_of(vdd) / SHARE / T_INT
    return [Tile(current=top * index / (TILES - 1)) for index in range(TILES)]


def on_v5(currents, v5):
    """Photocurrent that leaves a given V5 after sampling, interpolated between measured levels."""
    currents, v5 = np.asarray(currents, dtype=float), np.asarray(v5, dtype=float)
    if not (np.all(np.isfinite(v5)) and np.all(np.diff(v5[np.argsort(currents)]) < 0)):
        raise ConversionError("the sampled V5 does not fall as the photocurrent rises")
    order = np.argsort(v5)
    interpolate = PchipInterpolator(v5[order], currents[order])
    low, high = v5.min(), v5.max()

    def current(target):
        if not low <= target <= high:
            raise ConversionError(f"V5 of {target:.4f} V lies outside the measured {low:.4f} V to {high:.4f} V")
        return float(interpolate(target))

    return current


def spread_tiles(trial, vdd):
    """First pass: the spread levels, placed on V5 by the calibration run (threshold k at V_az - (k + 1) LSB, so
    code n is centred at V_az - (n + 1.5) LSB)."""
    current = on_v5(trial["currents"], trial["v5"])
    vaz, lsb = PIXEL.vaz(vdd), lsb_of(vdd)
    return [Tile(current=current(vaz - (code + 1.5) * lsb)) for code in spread_codes(trial, vdd)]


def spread_codes(trial, vdd):
    """The spread levels, moved up past the dark pixel's own level where the dark current has taken it there."""
    dark = (PIXEL.vaz(vdd) - max(trial["v5"])) / lsb_of(vdd) - 1.5 + 2
    if dark <= SPREAD[0]:
        return SPREAD
    if dark >= SPREAD_TOP - TILES:
        raise ConversionError(f"the dark current alone takes a pixel to code {dark - 2:.1f}")
    return tuple(round(dark + (SPREAD_TOP - dark) * k / (TILES - 1), 2) for k in range(TILES))


def dark_code(trial, by_v5):
    """Code of a pixel with no light after its integration: the calibration's dark tile on the fit of code
    against V5. Below zero it reads code 0."""
    dark = [v5 for current, v5 in zip(trial["currents"], trial["v5"]) if current == 0]
    if len(dark) != 1 or len(trial["currents"]) != len(trial["v5"]):
        raise ConversionError("the calibration must hold exactly one dark tile with a V5 for every tile")
    if not math.isfinite(dark[0]):
        raise ConversionError(f"the dark tile's V5 is {dark[0]}")
    return float(by_v5(dark[0]))


def placed_tiles(first, vdd):
    """Second pass: the levels beside thresholds, placed on the first pass's fit of code against sampled
    V5, and six range ends (dark and saturated at -0.3 V and 0 V, from a stored one and a stored zero)."""
    vaz = PIXEL.vaz(vdd)
    by_v5 = fit(first["v5"], first["codes"])
    current = on_v5(first["currents"], first["v5"])
    tiles = [Tile(current=current(by_v5.inverse(threshold - 0.5 - above))) for threshold, above in BESIDE]
    stored_one = vdd - 0.5
    tiles += [Tile(forced=vaz, stored=stored_one), Tile(forced=vaz, stored=0.0)]
    tiles += [Tile(forced=-0.3, stored=stored_one), Tile(forced=-0.3, stored=0.0),
              Tile(forced=0.0, stored=stored_one), Tile(forced=0.0, stored=0.0)]
    return tiles, by_v5


ENDS = (("dark, stored one", 0), ("dark, stored zero", 0), ("-0.3 V, stored one", CODES - 1),
        ("-0.3 V, stored zero", CODES - 1), ("0 V, stored one", CODES - 1), ("0 V, stored zero", CODES - 1))


@dataclass
class Run:
    header: Path
    cells: Path
    bench: Path
    folder: Path
    vdd: float
    seed: int = None
    timeout: int = 1800

    def prepare(self):
        for path in (self.header, self.cells, self.bench):
            if not path.is_file():
                raise ConversionError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.header.read_text()
        if self.seed is not None:
            header, count = re.subn(r"(?mi)^\.option seed=\S+", f".option seed={self.seed}", header)
            if count != 1:
                raise ConversionError(f"{self.header} sets no seed to replace")
        Path(self.folder, "header.spice").write_text(header)
        self.body = bench_body(self.bench.read_text(), self.cells.read_text())

    def simulate(self, name, tiles, noise, control_text, title):
        plan = schedule()
        text = deck(title, "header.spice", str(self.cells.resolve()), self.body,
                    stimulus(self.vdd, plan) + "\n" + parameters(tiles, noise), control_text)
        return run_ngspice(text, self.folder, name, self.timeout)

    def noise(self):
        quiet = {"sig_az": 0.0, "sig_kt": 0.0, "nz_rms": 0.0}
        text = deck("MCBS conversion, noise of the autozero state", "header.spice", str(self.cells.resolve()),
                    self.body, f"Vramp RAMP 0 dc {PIXEL.vaz(self.vdd):.6g} ac 1\nVbitx BITX 0 0\n"
                    f"Vaz AZ 0 {self.vdd:g}\nVs S 0 {self.vdd:g}\nVen EN 0 0\nVforce FORCE 0 0\n"
                    + "\n".join(f"Vrwl{row} RWL{row} 0 {self.vdd:g}" for row in range(ROWS)) + "\n"
                    + parameters([Tile() for _ in range(TILES)], quiet) + "\n" + open_loop(self.vdd) + "\n"
                    + held_charge(),
                    NOISE_CONTROL)
        return noise_sources(run_ngspice(text, self.folder, "noise", 600))

    def calibrate(self, noise):
        tiles = trial_tiles(self.vdd)
        lines = [f"tran 1u {S_SAMPLED + 2e-6:.9g}"]
        lines += [f"meas tran v5_{index} find v(xs{index}.xdut.x1.v5) at={S_SAMPLED + 1e-6:.9g}" for index in range(TILES)]
        values = self.simulate("calibration", tiles, noise, "\n".join(lines), "MCBS conversion, calibration of the levels")
        return {"currents": [tile.current for tile in tiles], "v5": sampled(values, "v5")}

    def convert(self, name, tiles, noise):
        plan = schedule()
        values = self.simulate(name, tiles, noise, control(plan), f"MCBS conversion, {name}")
        codes, weak = read_codes(values, self.vdd)
        return {"codes": codes, "weak": weak, "v5": sampled(values, "v5"), "pd": sampled(values, "pd"),
                "currents": [tile.current for tile in tiles]}


def measure(run, beside=True):
    """Both passes of one run (the first alone without beside): every figure and the table of levels."""
    run.prepare()
    noise = run.noise()
    trial = run.calibrate(noise)
    first = run.convert("spread", spread_tiles(trial, run.vdd), noise)
    by_v5 = fit(first["v5"], first["codes"])
    dark = dark_code(trial, by_v5)

    # A level is named by the pixel-node voltage it leaves at the end of integration, so the photodiode's
    # own charge-to-voltage curve is the sensor's and stays out of the codes.
    line = fit(first["pd"], first["codes"])
    errors = np.asarray(first["codes"]) - line(first["pd"])
    if not beside:
        return ({"code_error_lsb": worst(errors), "weak_reads": first["weak"], "dark_code": dark}, [],
                list(errors))
    tiles, by_v5 = placed_tiles(first, run.vdd)
    second = run.convert("beside", tiles, noise)
    beside = [second["codes"][index] - float(by_v5(second["v5"][index])) for index in range(len(BESIDE))]
    ends = [second["codes"][len(BESIDE) + index] for index in range(len(ENDS))]
    noise_uv = math.sqrt(noise["sig_az"] ** 2 + noise["sig_kt"] ** 2 + (noise["nz_rms"]) ** 2) * 1e6
    figures = {
        "code_error_lsb": worst(errors),
        "seed": run.seed,
        "dark_code": dark,
        "beside_error_lsb": worst(beside),
        "ends_wrong": sum(code != expected for code, (_, expected) in zip(ends, ENDS)),
        "weak_reads": first["weak"] + second["weak"],
        "lsb_at_v5_mv": -1e3 / by_v5.slope,
        "gain_lsb_per_mv": -line.slope / 1e3,
        "white_nv": noise["white_nv"],
        "autozero_uv": noise["sig_az"] * 1e6,
        "sampling_uv": noise["sig_kt"] * 1e6,
        "decision_uv": noise["nz_rms"] * 1e6,
        "noise_lsb": noise_uv * 1e-6 / lsb_of(run.vdd),
    }
    table = ["spread levels: photocurrent (nA), pixel level before sampling (V), V5 sampled (V), code, fit on the "
             "pixel level, error (LSB)"]
    for index in range(TILES):
        table.append(f"{first['currents'][index] * 1e9:9.4f} {first['pd'][index]:8.4f} {first['v5'][index]:8.5f} "
                     f"{first['codes'][index]:4d} {float(line(first['pd'][index])):8.2f} {errors[index]:+6.2f}")
    table.append("levels beside thresholds: threshold, LSB above it, V5 sampled (V), code, fit on V5, error (LSB)")
    for index, (threshold, above) in enumerate(BESIDE):
        table.append(f"{threshold:4d} {above:4.1f} {second['v5'][index]:8.5f} {second['codes'][index]:4d} "
                     f"{float(by_v5(second['v5'][index])):8.2f} {beside[index]:+6.2f}")
    table.append("range ends: case, V5 sampled (V), code, end code")
    for index, (case, expected) in enumerate(ENDS):
        tile = len(BESIDE) + index
        table.append(f"{case:20s} {second['v5'][tile]:8.4f} {second['codes'][tile]:4d} {expected:4d}")
    return figures, table, list(errors)


def from_environment(args):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ConversionError("run by signoff, which sets " + ", ".join(missing))
    return Run(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(args.bench),
               Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), seed_of(os.environ["SIGNOFF_CORNER"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m winplane.conversion", description=__doc__.splitlines()[0])
    parser.add_argument("--bench", default="build/bench/conversion.spice")
    parser.add_argument("--seeds", type=int, default=0,
                        help="instead, run this many seeds of the noise in folders seed_N of the run's folder")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        base = from_environment(args)
        if not args.seeds:
            figures, table, _ = measure(base)
            Path(base.folder, "conversion.txt").write_text("\n".join(table) + "\n")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        runs = [Run(base.header, base.cells, base.bench, Path(base.folder, f"seed_{seed}"), base.vdd, seed)
                for seed in range(1, args.seeds + 1)]
        # the scatter is of the codes row, so the second pass is left out
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda run: measure(run, beside=False), runs))
        return scatter_report(runs, results)
    except ConversionError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1


def scatter(errors):
    """Per level, the mean and the standard deviation over seeds of code minus fit; and the rms of the
    standard deviations over the levels."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2:
        raise ConversionError("a scatter needs two or more runs of the same levels")
    if not np.all(np.isfinite(errors)):
        raise ConversionError("an error is not a number")
    per_level = errors.std(axis=0, ddof=1)
    return errors.mean(axis=0), per_level, float(np.sqrt(np.mean(per_level ** 2)))


def scatter_report(runs, results):
    print("seed  code_error_lsb  weak_reads  dark_code")
    for run, (figures, _, _) in zip(runs, results):
        print(f"{run.seed:4d}  {figures['code_error_lsb']:+14.3f}  {figures['weak_reads']:10d}  {figures['dark_code']:9.2f}")
    mean, per_level, rms = scatter([errors for _, _, errors in results])
    print("mean of code minus fit over the seeds, per spread level (LSB): " + " ".join(f"{value:+.2f}" for value in mean))
    print("scatter of code minus fit over the seeds, per spread level (LSB): "
          + " ".join(f"{value:.2f}" for value in per_level))
    print(f"scatter_lsb = {rms:.4f}")
    missed = [run.seed for run, (figures, _, _) in zip(runs, results) if abs(figures["code_error_lsb"]) > 1]
    print("seeds that miss 1 LSB: " + (" ".join(str(seed) for seed in missed) or "none"))
    print(f"misses = {len(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
