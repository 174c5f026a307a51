"""Smallest comparator footprint that keeps every rule at every corner and crossing."""

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from winplane.sizing.area import footprint
from winplane.sizing.calibration import calibrate, decision_figures
from winplane.sizing.decision import supply_na
from winplane.sizing.design import CORNERS, CROSSINGS, DESIGN, SizingError, _devices
from winplane.sizing.equations import GAIN_TARGET_DB, GBW_TARGET_HZ, db
from winplane.sizing.headroom import AUTOZERO_MARGIN, headroom
from winplane.sizing.noise import NOISE_LIMIT_LSB, noise_terms, total_noise
from winplane.sizing.text import table
from winplane.sweep import spec_bound

ROOT = Path(__file__).resolve().parents[2]
SUPPLY_LIMIT_NA = 125.0
DECISION_BENCH = ROOT / "build/bench/decision.spice"
# the decision rules are the project's own rows of the comparator's sign-off configuration
DECISION_ROWS = (("trip_gap_v", "trip_gap"), ("ov_coarse_lsb", "deciding_overdrive_coarse"),
                 ("ov_fine_lsb", "deciding_overdrive_fine"), ("plane_spread_lsb", "plane_spread"),
                 ("false_trips", "false_trips"))
CONFIG = ROOT / "signoff/mcbs.toml"

# The passives' crossings simulate the same devices as ss_1v62 and ff_1v62, so the search runs the
# five corners and the two temperature crossings.
SEARCH_CONDITIONS = CORNERS + tuple(item for item in CROSSINGS if item.name in ("ss_1v62_cold", "ff_1v62_hot"))


@dataclass(frozen=True)
class Figures:
    condition: str
    gain_db: float
    gbw_mhz: float
    margin_mv: float
    trip_gap_v: float
    ov_coarse_lsb: float
    ov_fine_lsb: float
    plane_spread_lsb: float
    false_trips: float
    noise_lsb: float
    supply_na: float
    floor_v: float = math.nan
    ceiling_v: float = math.nan
    vdd: float = math.nan


def rules(config=CONFIG):
    """Each rule as (figure, sense, limit). The trip gap, the overdrives, the spread and the false trips
    are the decision bench's own figures, with the limits of their rows in the configuration."""
    try:
        decision_rules = tuple((figure, "max", spec_bound(config, row, "max")) for figure, row in DECISION_ROWS)
    except ValueError as error:
        raise SizingError(str(error)) from None
    return ((("gain_db", "min", GAIN_TARGET_DB), ("gbw_mhz", "min", GBW_TARGET_HZ / 1e6),
             ("margin_mv", "min", AUTOZERO_MARGIN * 1e3)) + decision_rules
            + (("noise_lsb", "max", NOISE_LIMIT_LSB), ("supply_na", "max", SUPPLY_LIMIT_NA)))


def figures(calibration, bench, design=DESIGN):
    """The search's figures of one condition: the calibration run's, and the decision bench's (a dict
    of its printed figures)."""
    room = headroom(calibration, design)
    return Figures(calibration.corner.name, db(calibration.gain_dc), calibration.gbw_hz / 1e6, room.margin * 1e3,
                   bench["trip_gap_v"], bench["ov_coarse_lsb"], bench["ov_fine_lsb"], bench["plane_spread_lsb"],
                   bench["false_trips"], total_noise(*noise_terms(calibration, design)) / room.lsb,
                   supply_na(calibration)[0], room.floor, room.ceiling, calibration.corner.vdd)


def misses(rows, config=CONFIG):
    """Every rule that a condition misses, as lines; none when the design keeps them all."""
    if not rows:
        raise SizingError("no figures to judge")
    found = []
    checks = rules(config)
    for row in rows:
        for name, sense, limit in checks:
            value = getattr(row, name)
            if not math.isfinite(value):
                found.append(f"{row.condition}: {name} is {value}")
            elif (sense == "min" and value < limit) or (sense == "max" and value > limit):
                found.append(f"{row.condition}: {name} {value:.4g} {'under' if sense == 'min' else 'over'} {limit:g}")
    return found


def worst(rows, name):
    """The worst value of one figure over the conditions, by the sense of its rule."""
    senses = {rule: sense for rule, sense, _ in rules()}
    if name not in senses:
        raise SizingError(f"no rule for {name}")
    if not rows:
        raise SizingError("no figures to judge")
    pick = min if senses[name] == "min" else max
    return pick(getattr(row, name) for row in rows)


# The autozero level sits this far inside the tighter side of the window, so that the margin still
# holds when the operating point moves with the level.
WINDOW_GUARD = 0.01
WINDOW_STEP = 0.005


def fitted_offset(rows, minimum=AUTOZERO_MARGIN, guard=WINDOW_GUARD, step=WINDOW_STEP):
    """Smallest offset of the autozero level under half the supply (the widest input window) that leaves
    the margin plus a guard under every ceiling, rounded up to the step; None when the floor of some
    condition then leaves less than the margin."""
    if not rows:
        raise SizingError("no figures to fit the window on")
    for row in rows:
        if not all(math.isfinite(value) for value in (row.floor_v, row.ceiling_v, row.vdd)):
            raise SizingError(f"{row.condition}: no floor, ceiling or supply to fit the window on")
    need = max(row.vdd / 2 - (row.ceiling_v - minimum - guard) for row in rows)
    offset = math.ceil(round(need / step, 6)) * step
    if any(row.vdd / 2 - offset - row.floor_v < minimum + guard for row in rows):
        return None
    return round(offset, 4)


# Each area lever's options, largest footprint first. The pair lever sizes MV, the Wilson levers MW2
# and MW3, and the tail lever MT and ML; the devices beside them keep the drawn ratios.
AREA_LEVERS = (
    ("pair", "pair", ((30, 1), (20, 1), (20, 0.75), (15, 0.5), (12, 0.5), (10, 0.5))),
    ("Wilson MW1 and MW2", "wilson", ((16, 1), (14, 1), (12, 1), (10, 1), (8, 1), (6, 1), (5, 1))),
    ("Wilson MW3 and MW4", "wilson_top", ((10, 1), (5, 1), (5, 0.5), (4, 0.5), (3, 0.5))),
    ("tail, load and cascode", "tail_load", ((2, 4.7), (1, 4.7), (1, 2.35), (0.5, 2.35))),
    ("pull-up", "pull_up", ((1, 16), (0.5, 16), (0.42, 16), (0.42, 12), (0.42, 10))),
)
# C_5 is the hold capacitor, a MIM capacitor over the core, so it costs no footprint up to 0.3 C_d.
HOLD_PF = (0.45, 0.6, 0.75)
WINDOW_OFFSETS = (0.21, 0.19, 0.17, 0.15)


@dataclass(frozen=True)
class Choice:
    pair: tuple = (10, 0.5)
    wilson: tuple = (12, 1)
    wilson_top: tuple = (10, 1)
    tail_load: tuple = (1, 2.35)
    pull_up: tuple = (0.42, 10)
    vaz_offset: float = 0.18
    c5_pf: float = 0.75

    def design(self, base=DESIGN):
        """The base design with the levers' sizes. MR keeps its width's ratio to MV's, MW1 and MW4 the
        mirror's ratio, and the VBP reference and the cascode the ratio of their length to the tail's,
        so that the tail and the load keep their currents."""
        ramp, v5 = base.device("MR"), base.device("MV")
        tail, load = base.device("MT"), base.device("ML")
        width, length = self.tail_load
        reference = (width, round(length * base.reference[1] / tail.l, 3))
        devices = _devices(pair=self.pair, ramp=(round(self.pair[0] * ramp.w / v5.w, 2), self.pair[1]),
                           wilson=self.wilson, wilson_top=self.wilson_top,
                           ratio=round(base.device("MW2").w / base.device("MW1").w, 2), tail=(width, length, tail.m),
                           load=(width, length, load.m), cascode=reference, pull_up=self.pull_up,
                           **{name: (base.device(device).w, base.device(device).l) for name, device in _KEPT})
        return replace(base, devices=devices, reference=reference, vaz_offset=self.vaz_offset, c5_pf=self.c5_pf)

    def label(self):
        return (f"pair {_size(self.pair)}, Wilson {_size(self.wilson)} under {_size(self.wilson_top)}, "
                f"tail and load {_size(self.tail_load)}, pull-up {_size(self.pull_up)}, "
                f"V_az vdd/2 - {self.vaz_offset:g}, C_5 {self.c5_pf:g} pF")


def _size(pair):
    return f"{pair[0]:g}/{pair[1]:g}"


# devices that no lever moves, taken from the base design
_KEPT = (("sense", "MS"), ("clamp", "MK"), ("sink", "MN"), ("inverter", "MN1"))


def choice_of(design):
    """The levers' settings of a design whose devices follow the lever groups."""
    def size(name):
        device = design.device(name)
        return (device.w, device.l)

    choice = Choice(size("MV"), size("MW2"), size("MW3"), size("ML"), size("MP1"), design.vaz_offset, design.c5_pf)
    if choice.design(design) != design:
        raise SizingError("the design's devices do not follow the levers' groups")
    return choice


@dataclass
class Trial:
    choice: Choice
    area_um2: float
    rows: list
    note: str = ""
    error: str = ""

    @property
    def misses(self):
        if self.error:
            return [f"the runs failed: {self.error}"]
        return misses(self.rows)

    @property
    def ok(self):
        return not self.misses


def neighbours(choice, depth=2):
    """Choices one option away on up to `depth` area levers at once, each in either direction, so that
    a larger device on one side can pay for a smaller one on the other."""
    steps = []
    for _, field, options in AREA_LEVERS:
        index = options.index(getattr(choice, field))
        steps.append([(field, options[index + move]) for move in (-1, 1) if 0 <= index + move < len(options)])
    found = []
    for count in range(1, depth + 1):
        for group in itertools.combinations(steps, count):
            found += [replace(choice, **dict(moves)) for moves in itertools.product(*group)]
    return found


class Search:
    """Runs each choice once at the search conditions and keeps every trial."""

    def __init__(self, folder, jobs=4, base=DESIGN, runner=None, bench=DECISION_BENCH):
        self.folder, self.jobs, self.base = Path(folder), max(1, jobs), base
        self.runner = runner or self._run
        self.bench = Path(bench)
        self.trials = {}

    def _run(self, design, folder):
        """Figures of a design at every search condition: a calibration and a decision bench run each."""
        if not self.bench.is_file():
            raise SizingError(f"no decision bench at {self.bench}; make {self.bench} first")
        text = self.bench.read_text()
        with ThreadPoolExecutor(self.jobs) as pool:
            calibrations = pool.map(lambda corner: calibrate(corner, folder, design), SEARCH_CONDITIONS)
            benches = pool.map(lambda corner: decision_figures(corner, folder, text, design), SEARCH_CONDITIONS)
            return [figures(item, bench, design) for item, bench in zip(list(calibrations), list(benches))]

    def trial(self, choice, note=""):
        if choice not in self.trials:
            design = choice.design(self.base)
            folder = self.folder / f"trial_{len(self.trials)}"
            folder.mkdir(parents=True, exist_ok=True)
            # a choice that the models refuse (a length outside every bin, say) is a choice that misses
            try:
                rows = self.runner(design, folder)
            except SizingError as error:
                self.trials[choice] = Trial(choice, footprint(design), [], note, str(error)[:160])
            else:
                self.trials[choice] = Trial(choice, footprint(design), rows, note)
            with open(self.folder / "trials.txt", "a") as log:
                print(*trial_row(choice.label(), self.trials[choice]), sep="  ", file=log)
        return self.trials[choice]

    def fitted(self, choice, note=""):
        """The trial at the choice, then again with the autozero level fitted to its window."""
        first = self.trial(choice, note)
        if first.error:
            return first
        offset = fitted_offset(first.rows)
        if offset is None or offset == choice.vaz_offset:
            return first
        return self.trial(replace(choice, vaz_offset=offset), note + ", window fitted")

    def repaired(self, trial, ceiling_um2, steps=2):
        """A trial that misses on noise alone, tried again with a larger Wilson mirror, which carries most
        of the flicker noise, while the footprint stays under the ceiling."""
        field = "wilson"
        options = dict((each, values) for _, each, values in AREA_LEVERS)[field]
        for _ in range(steps):
            if trial.ok or trial.error or any("noise_lsb" not in line for line in trial.misses):
                return trial
            index = options.index(getattr(trial.choice, field))
            if index == 0:
                return trial
            larger = replace(trial.choice, **{field: options[index - 1]})
            if footprint(larger.design(self.base)) >= ceiling_um2:
                return trial
            trial = self.fitted(larger, "search, mirror enlarged for noise")
        return trial

    def levers(self, start):
        """Each lever moved alone from the start, one option at a time, the window left where it was."""
        results = [("start", "", self.trial(start, "start"))]
        for lever, field, options in AREA_LEVERS:
            for option in options:
                if option != getattr(start, field):
                    results.append((lever, _size(option), self.trial(replace(start, **{field: option}), lever)))
        for value in WINDOW_OFFSETS:
            if value != start.vaz_offset:
                results.append(("window", f"V_az vdd/2 - {value:g}",
                                self.trial(replace(start, vaz_offset=value), "window")))
        for value in HOLD_PF:
            if value != start.c5_pf:
                results.append(("C_5", f"{value:g} pF", self.trial(replace(start, c5_pf=value), "C_5")))
        return results

    def descend(self, start, per_step=12, limit=200, depth=2):
        """From a choice that keeps every rule, move to the smallest neighbour that still keeps them, each
        with its window fitted, until no smaller neighbour does. At most per_step neighbours, the
        smallest first, are run for one move, and limit trials in all."""
        best = self.fitted(start, "search start")
        if not best.ok:
            raise SizingError(f"the search starts from a choice that misses: {'; '.join(best.misses[:3])}")
        while True:
            smaller = sorted((footprint(item.design(self.base)), index, item)
                             for index, item in enumerate(neighbours(best.choice, depth)))
            smaller = [item for area, _, item in smaller if area < best.area_um2 - 0.5]
            moved = False
            for item in smaller[:per_step]:
                if len(self.trials) >= limit:
                    return best, f"it stopped at {limit} trials"
                candidate = self.repaired(self.fitted(item, "search"), best.area_um2)
                if candidate.ok and candidate.area_um2 < best.area_um2:
                    best, moved = candidate, True
                    break
            if not moved:
                if len(smaller) > per_step:
                    return best, f"none of the {per_step} smallest of {len(smaller)} smaller neighbours keeps every rule"
                return best, "no smaller neighbour keeps every rule"


def trial_row(label, trial):
    rows = trial.rows
    if trial.error:
        return (label, f"{trial.area_um2:.0f}", *(["-"] * 9), trial.misses[0])
    overdrive = max(worst(rows, "ov_coarse_lsb"), worst(rows, "ov_fine_lsb"))
    return (label, f"{trial.area_um2:.0f}", f"{worst(rows, 'noise_lsb'):.3f}", f"{worst(rows, 'gain_db'):.1f}",
            f"{worst(rows, 'gbw_mhz'):.2f}", f"{worst(rows, 'margin_mv'):.0f}", f"{worst(rows, 'trip_gap_v'):.3f}",
            f"{overdrive:.2f}", f"{worst(rows, 'plane_spread_lsb'):.2f}", f"{worst(rows, 'false_trips'):.0f}",
            f"{worst(rows, 'supply_na'):.1f}",
            "keeps every rule" if trial.ok else f"misses {len(trial.misses)}: {trial.misses[0]}")


TRIAL_HEADER = ("choice", "area um2", "noise LSB", "gain dB", "GBW MHz", "margin mV", "trip gap V", "ov LSB",
                "spread LSB", "false trips", "supply nA", "verdict")


def lever_report(results):
    return table("levers, each moved alone from the drawn sizes (worst over the corners and "
                 "temperature crossings, tile load on COMP)", ("lever", "setting") + TRIAL_HEADER[1:],
                 [(lever, setting, *trial_row("", trial)[1:]) for lever, setting, trial in results])


def trade_report(search):
    ordered = sorted(search.trials.values(), key=lambda trial: trial.area_um2)
    return table("every choice tried, by area", TRIAL_HEADER, [trial_row(trial.choice.label(), trial)
                                                              for trial in ordered])


def search_report(folder, jobs=4, base=DESIGN):
    search = Search(folder, jobs, base)
    drawn = choice_of(base)
    text = [lever_report(search.levers(drawn))]
    text.append("")
    best = None
    for depth, start in ((2, drawn), (3, None)):
        count = len(search.trials)
        origin = start or best.choice
        best, reason = search.descend(origin, depth=depth)
        text += [f"search moving up to {depth} levers at once from {origin.label()}: "
                 f"{len(search.trials) - count} more choices tried, ended because {reason}",
                 f"  smallest that keeps every rule: {best.choice.label()}, about {best.area_um2:.0f} um2"]
    text += ["drawn: " + ("the same" if drawn == best.choice else drawn.label()), "", trade_report(search)]
    return "\n".join(text)
