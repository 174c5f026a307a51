"""The sizing printout."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from winplane.sizing.area import area_table
from winplane.sizing.calibration import calibrate
from winplane.sizing.decision import DECISION_LSB, decision, supply_na
from winplane.sizing.design import CALIBRATION_CORNERS, DESIGN, SizingError, _devices, condition
from winplane.sizing.equations import (GAIN_TARGET_DB, GBW_TARGET_HZ, OTHER_STATIC_NA, c_out_budget,
                                       db, early_voltage_for_gain, heaviest_load, narrowest_ratio,
                                       output_capacitance, predict, slowest, tail_budget_na)
from winplane.sizing.faults import tail_fault, tail_variants
from winplane.sizing.headroom import AUTOZERO_MARGIN, headroom
from winplane.sizing.noise import (NOISE_LIMIT_LSB, autozero_noise, injection_step, noise_ok, noise_terms, smallest_c5,
                                   split_density, total_noise)
from winplane.sizing.text import table
from winplane.sweep import spec_bound


# the comparator's share of the core's area row
COMPARATOR_BUDGET_UM2 = 300
LIMITS = Path(__file__).resolve().parents[2] / "signoff/mcbs.limits.toml"


def specification_max(row, limits=LIMITS):
    """The max of one row of the specification, as the static current or the core's area."""
    try:
        return spec_bound(limits, row, "max")
    except ValueError as error:
        raise SizingError(str(error)) from None


def hand_sizing(calibrations, c_out, design=DESIGN):
    """The sizing steps with their equations, against what is drawn."""
    lines = ["sizing steps"]
    restoring = design.sense_na + max(item.restoring_a.get("pull_up", 0) for item in calibrations) * 1e9
    static = specification_max("static_current")
    loaded, load = heaviest_load(calibrations)
    budget = tail_budget_na(restoring, static, load)
    lines.append(f"tail: the load balances the mirror's output, {load:.2f} of the tail at {loaded.corner.name}, so "
                 f"the static row leaves ({static:g} - {OTHER_STATIC_NA:g} - {restoring:.1f}) / {1 + load:.2f} "
                 f"= {budget:.0f} nA for the tail; drawn {design.tail_na:g} nA")

    predictions = [(item, predict(item, c_out, design)) for item in calibrations]

    def allowed(model):
        return c_out_budget(design.tail_na * 1e-9, model.kappa_p, model.ut, share=model.share, ratio=model.ratio)

    item, model = min(predictions, key=lambda pair: allowed(pair[1]))
    lines.append(f"C_out: equation (7) allows {allowed(model) * 1e15:.1f} fF for {GBW_TARGET_HZ / 1e6:g} MHz at "
                 f"{item.corner.name} (kappa {model.kappa_p:.2f}, MR {model.share:.2f} of the tail, mirror "
                 f"{model.ratio:.2f}:1); calibrated {c_out * 1e15:.1f} fF")

    item, model = min(predictions, key=lambda pair: pair[1].gain)
    kappa_mean = (model.kappa_p + model.kappa_n) / 2
    needed = early_voltage_for_gain(GAIN_TARGET_DB, kappa_mean, model.ut, model.share)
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
    # the ceiling is set by MV's V_SG and the floor by MW2's V_GS
    pair, wilson = design.device("MV"), design.device("MW2")
    lines.append(f"headroom: MV may narrow to W/L {pair.w / pair.l * pair_factor:.1f} ({pair_corner}) and the "
                 f"Wilson to W/L {wilson.w / wilson.l * wilson_factor:.1f} ({wilson_corner}) before a side of the "
                 f"autozero window falls to {AUTOZERO_MARGIN * 1e3:g} mV; drawn {pair.w / pair.l:g} and "
                 f"{wilson.w / wilson.l:g}")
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
    out.append(table("gain and GBW (GBW is gain times the -3 dB frequency; unity is where the gain crosses one)",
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
    out += ["", table("autozero headroom and input window (V; margin in mV, at least 50)",
                      ("corner", "V_az", "floor", "ceiling", "margin", "window low", "window", "LSB mV"), rows)]

    rows = []
    for item in calibrations:
        result = decision(item, c_out, DECISION_LSB, design)
        rows.append((item.corner.name, f"{result.trip_gap:.3f}", f"{result.restore_us:.2f}", f"{result.t_half_us:.2f}",
                     f"{result.t_one_us:.2f}", f"{result.overdrive_tc_lsb:.2f}",
                     *(f"{item.supply_a[state] * 1e9:.1f}" for state in ("autozero", "resting high", "decided low")),
                     "{:.1f} ({})".format(*supply_na(item))))
    out += ["", table(f"decision from the resting rail (T_c {design.tc_us:g} us, LSB {DECISION_LSB * 1e3:g} mV as in the "
                      "decision bench) and static current (nA)",
                      ("corner", "trip gap V", "restore us", "t 0.5 LSB us", "t 1 LSB us", "ov at T_c LSB",
                       "autozero", "resting high", "decided low", "largest"), rows)]

    rows = []
    c5_rows = []
    for item in calibrations:
        model = predict(item, c_out, design)
        temp = item.corner.temp
        white, flicker = split_density(item.density)
        hand = autozero_noise(temp, model.kappa_p, design.hold_pf * 1e-12, model.share, model.ratio)
        terms = noise_terms(item, design)
        total = total_noise(*terms)
        lsb = lsbs[item.corner.name]
        # the bound scales the simulated autozero term with the hand figure's 1 / sqrt(C)
        balanced = autozero_noise(temp, model.kappa_p, design.hold_pf * 1e-12)
        c5_low = smallest_c5(temp, model.kappa_p * (balanced / item.autozero_v) ** 2, design.cd_pf * 1e-12,
                             total_noise(*terms[2:]), NOISE_LIMIT_LSB * lsb)
        c5_rows.append((item.corner.name, "none" if c5_low is None else f"{c5_low * 1e12:.3f}",
                        f"{0.3 * design.cd_pf:.2f}"))
        rows.append((item.corner.name, f"{math.sqrt(white) * 1e9:.0f}", f"{math.sqrt(flicker) * 1e6:.1f}",
                     f"{hand * 1e6:.0f}", *(f"{term * 1e6:.0f}" for term in terms), f"{total * 1e6:.0f}",
                     f"{total / lsb:.3f}" + ("" if noise_ok(total, lsb) else " (miss)"),
                     f"{injection_step(item.corner.name, design) * 1e6:.0f}"))
    out += ["", table("input noise (white nV/rtHz, flicker sqrt(K) uV, terms and total in uV rms)",
                      ("corner", "white", "flicker", "autozero hand", "autozero", "sampling", "drift", "decision", "total",
                       "total LSB", "injection step"), rows)]
    out.append("The injection step is the same at every autozero, so the fit removes it and it is not in the total.")
    out += ["", table(f"bounds on C_5 with C_d of {design.cd_pf:g} pF (pF; the lower bound keeps the total within "
                      f"{NOISE_LIMIT_LSB} LSB)", ("corner", "lowest", "highest"), c5_rows)]

    out += ["", area_report(design)]

    worst = slowest([predict(item, c_out, design) for item in calibrations])
    narrowest, below, fault_gbw = tail_fault(worst.gbw_hz, worst.share)
    out += ["", f"tail_shrunk by hand: the load holds MR at {worst.share:.2f} of the design's tail, so the smallest "
                f"tail current that balances it is {narrowest:.2f} of the design's (GBW there about "
                f"{fault_gbw / 1e6:.2f} MHz at the slowest corner, {worst.corner}); the GBW falls below 1 MHz under "
                f"{below:.2f} of it"]
    return "\n".join(out)


def area_report(design=DESIGN, limits=LIMITS):
    rings, spacing = area_table(design)
    core = specification_max("area", limits)
    text = table("area by tap ring (um2; each group in rows of its own finger width, stacked in the ring)",
                 ("ring", "groups", "gate", "footprint"),
                 [(label, groups, f"{gate:.1f}", f"{footprint:.1f}") for label, groups, gate, footprint in rings])
    total = sum(row[3] for row in rings) + spacing
    return text + (f"\nspacing between the rings, about {spacing:.0f} um2; comparator about {total:.0f} um2 of the "
                   f"core's {core:g} um2, {COMPARATOR_BUDGET_UM2:g} um2 budgeted; {core - total:.0f} um2 remain "
                   f"for the rest of the core, {core - COMPARATOR_BUDGET_UM2:g} um2 budgeted")


def c_out_mean(calibrations):
    by_name = {item.corner.name: item for item in calibrations}
    missing = [name for name in CALIBRATION_CORNERS if name not in by_name]
    if missing:
        raise SizingError(f"C_out is calibrated at {', '.join(missing)}, which was not run")
    return sum(output_capacitance(by_name[name]) for name in CALIBRATION_CORNERS) / len(CALIBRATION_CORNERS)


def tail_report(scans, design=DESIGN):
    """Table of the tail variants' currents against the drawn tail's, at each corner."""
    variants = tail_variants(design)
    header = ("corner",) + tuple(f"W={width:g} L={length:g}" for width, length in variants)
    rows = [(item.corner.name,) + tuple(f"{fractions[variant]:.2f}" for variant in variants)
            for item, fractions in scans]
    return table(f"tail_shrunk: tail current of each variant over the drawn tail's (m={design.device('MT').m}, "
                 "drain 0.35 V under VDD)", header, rows)


# Wilson output device and load lengths tried at the corner of the lowest gain, each alone. The VBP
# reference grows with the tail and the load, so that they keep their currents.
SWEEP = (
    ("chosen", {}, {}),
    ("MW3 L=0.5", {"wilson_out": (5, 0.5)}, {}),
    ("MW3 L=2", {"wilson_out": (20, 2)}, {}),
    ("MT, ML L=4.7, MC L=4", {"tail": (2, 4.7, 2), "load": (2, 4.7, 2), "cascode": (2, 4)}, {"reference": (2, 4)}),
    ("MT, ML L=9.4, MC L=8", {"tail": (4, 9.4, 2), "load": (4, 9.4, 2), "cascode": (4, 8)}, {"reference": (4, 8)}),
)


def sweep(folder, corner_name="ff_1v62", jobs=4):
    """Gain, GBW and autozero margin with the Wilson output length and the load length varied apart."""
    corner = condition(corner_name)
    designs = [(label, replace(DESIGN, devices=_devices(**change), **fields)) for label, change, fields in SWEEP]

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
    return table(f"Wilson output and load lengths at {corner_name} (C_out from each variant's own ac run)",
                 ("variant", "model dB", "ac dB", "C_out fF", "ac GBW MHz", "unity model", "unity ac", "margin mV"),
                 rows)
