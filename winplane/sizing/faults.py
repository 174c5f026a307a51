"""The tail_shrunk fault, by hand and by simulation."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from winplane.sizing.calibration import _instance, _library, _reference, calibration_deck, run_ngspice
from winplane.sizing.design import CORNERS, DESIGN, PFET, SizingError
from winplane.sizing.equations import _check_pair
from winplane.sizing.text import table


def falloff(fraction, share):
    """G_m of the pair, against the drawn one, when the tail carries `fraction` of its design current.

    The load, on its own VBP device, balances k I_R, so the autozero loop keeps the RAMP device at its
    design share s of the tail whatever the tail does. The V5 device keeps (fraction - s) of the design
    tail, and G_m = k kappa / U_T x I_R I_V / I_tail falls by (fraction - s) / (fraction (1 - s)).
    """
    _check_pair(share)
    if fraction <= share:
        raise SizingError(f"a tail of {fraction:.2f} cannot carry the RAMP device's {share:.2f}, so COMP "
                          "sticks at a rail")
    return (fraction - share) / (fraction * (1 - share))


def tail_fault(gbw_hz, share, minimum_hz=1e6, balance=0.10):
    """The smallest tail current (as a fraction) that still balances the load, the fraction under which the
    GBW falls below the row, and the GBW at the smallest fraction. "Balances" asks that the V5 device keep
    `balance` of the RAMP device's current; share is the RAMP device's share of the drawn tail."""
    if gbw_hz <= 0:
        raise SizingError("GBW must be above zero")
    _check_pair(share)
    narrowest = share * (1 + balance)
    # falloff(f) gbw = minimum  ->  (f - s) / (f (1 - s)) = r  ->  f = s / (1 - r (1 - s))
    ratio = minimum_hz / gbw_hz
    below = share / (1 - ratio * (1 - share)) if ratio < 1 else 1.0
    return narrowest, below, falloff(narrowest, share) * gbw_hz


# Tail variants tried against the drawn one, as factors on its W and L, all with the drawn multiplier;
# the narrow-width behaviour of the kit's p-channel models in weak inversion makes the current far
# from W-proportional.
TAIL_VARIANTS = ((1, 1), (0.75, 1), (0.55, 1), (0.5, 1), (1, 1.5), (1, 1.75), (1, 2), (1, 3))


def tail_variants(design=DESIGN):
    """The variants' (W, L) for the drawn tail."""
    tail = design.device("MT")
    return tuple((round(tail.w * width, 3), round(tail.l * length, 3)) for width, length in TAIL_VARIANTS)


def tail_scan_deck(corner, design=DESIGN):
    tail = design.device("MT")
    lines = [f"* tail variants at {corner.name}", f".lib {_library()} {corner.process}", f".temp {corner.temp}",
             f"VDD VDD 0 {corner.vdd}", _reference(design)]
    for index, (width, length) in enumerate(tail_variants(design)):
        # drain near the tail node at autozero, a third of a volt under VDD
        lines += [f"XT{index} D{index} VBP VDD VDD {PFET} L={length} W={width} nf=1 m={tail.m}",
                  f"VD{index} D{index} 0 {corner.vdd - 0.35:.3f}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{index})" for index in range(len(TAIL_VARIANTS))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_fractions(values, design=DESIGN):
    """Current of each tail variant over the drawn tail's, from the printed drain currents."""
    currents = []
    for index in range(len(TAIL_VARIANTS)):
        key = f"i(vd{index})"
        if key not in values:
            raise SizingError(f"the tail scan printed no {key}")
        currents.append(abs(values[key]))
    if currents[0] <= 0:
        raise SizingError("the drawn tail carries no current")
    return {variant: current / currents[0] for variant, current in zip(tail_variants(design), currents)}


# Tail lengths tried for the tail_shrunk fault, as factors on the drawn length; the VBP reference and
# the load keep their drawn sizes
FAULT_LENGTHS = (2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8)


def fault_lengths(design=DESIGN):
    return tuple(round(design.device("MT").l * factor, 3) for factor in FAULT_LENGTHS)
# the V5 device must keep this much current for the pair to count as balanced
BALANCE_A = 1e-9
# The fault aims a tenth under the gbw row, so that the extracted cell, whose GBW differs a little
# from the schematic's, still falls under it.
FAULT_GBW_HZ = 0.9e6


def tail_fault_deck(corner, length, design=DESIGN):
    """The calibration deck with only the comparator's tail lengthened."""
    tail = design.device("MT")
    deck = calibration_deck(corner, design)
    drawn = _instance(tail)
    if drawn not in deck:
        raise SizingError("the calibration deck has no tail device to change")
    return deck.replace(drawn, _instance(replace(tail, l=length)), 1)


def tail_fault_choice(results, minimum_hz=FAULT_GBW_HZ):
    """Shortest tail length at which the GBW falls below minimum_hz at one or more corners while every corner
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
    lengths = fault_lengths(design)
    jobs_list = [(length, corner) for length in lengths for corner in CORNERS]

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
    for length in lengths:
        cells = []
        for corner in CORNERS:
            value = results[(length, corner.name)]
            cells.append("failed" if value is None else f"{value[0] / 1e6:.2f} / {value[1] * 1e9:.1f}")
        rows.append((f"L={length}",) + tuple(cells))
    text = table("tail_shrunk by simulation: GBW (MHz) / V5 device current (nA) with the tail lengthened",
                 ("tail",) + tuple(corner.name for corner in CORNERS), rows)
    choice = tail_fault_choice(results)
    if choice is None:
        return text + f"\nNo scanned length takes the GBW below {FAULT_GBW_HZ / 1e6:g} MHz with every corner balanced."
    return text + (f"\nThe fault is L={choice}: the GBW falls below {FAULT_GBW_HZ / 1e6:g} MHz at one or more corners "
                   f"and the V5 device keeps at least {BALANCE_A * 1e9:g} nA at every corner.")
