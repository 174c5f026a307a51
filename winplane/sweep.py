"""Compliance window and output resistance from the DC output sweep of a mirror or current source."""

import argparse
import bisect
import math
import os
import sys
import tomllib
from pathlib import Path

from winplane.wilson import deck_param

REQUIRED = ("out_v", "in_a", "out_a")
ROUT_HALF_SPAN_V = 0.05


def read_sweep(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path} is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0][1]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name is repeated in '{' '.join(names)}'")
    if missing := [name for name in REQUIRED if name not in names]:
        raise ValueError(f"{path} has no column {', '.join(missing)} (the header is '{' '.join(names)}')")
    rows = len(lines) - 1
    if rows < 3:
        raise ValueError(f"{path} has {rows} data rows, and at least 3 are needed")

    # Values
    columns = {name: [] for name in names}
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} = {word} is not finite")
            columns[name].append(value)

    # Sanity of the sweep
    out_v, in_a = columns["out_v"], columns["in_a"]
    for index in range(1, rows):
        if out_v[index] <= out_v[index - 1]:
            raise ValueError(f"{path}: out_v does not rise from {out_v[index - 1]:g} V at data row {index + 1}")
    if (least := min(in_a)) <= 0:
        raise ValueError(f"{path}: in_a falls to {least:g} A, and it must stay above zero")
    return columns


def ratio_error(in_a, out_a, hand):
    """Error of out_a / in_a against the hand ratio, in percent, at every sweep point."""
    return [100 * (output / reference / hand - 1) for reference, output in zip(in_a, out_a)]


def spec_bound(path, row, key):
    """One bound ("min" or "max") of one [[spec]] row of a limits or configuration file."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None

    specs = table.get("spec", [])
    found = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == row] if isinstance(specs, list) else []
    if not found:
        raise ValueError(f"{path} has no [[spec]] row named {row!r}")
    if len(found) > 1:
        raise ValueError(f"{path} has {len(found)} [[spec]] rows named {row!r}")
    value = found[0].get(key)
    if value is None:
        raise ValueError(f"{path}: row {row} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: row {row} has {key} = {value!r}, which is not a finite number")
    return float(value)


def limits(path, row):
    """The min and max of one [[spec]] row of a limits file."""
    low, high = spec_bound(path, row, "min"), spec_bound(path, row, "max")
    if low > high:
        raise ValueError(f"{path}: row {row} has min {low:g} above max {high:g}")
    return low, high


def window(out_v, error, low, high):
    """Output voltages between which the error stays within [low, high] around its best point."""
    def inside(index):
        return low <= error[index] <= high

    def edge(inner, outer):
        bound = high if error[outer] > high else low
        share = (bound - error[inner]) / (error[outer] - error[inner])
        return out_v[inner] + share * (out_v[outer] - out_v[inner])

    best = min(range(len(error)), key=lambda index: abs(error[index]))
    if not inside(best):
        raise ValueError(f"no window: the least error is {error[best]:.4g} % at {out_v[best]:.4g} V, "
                         f"outside [{low:g}, {high:g}] %")

    first = last = best
    while first > 0 and inside(first - 1):
        first -= 1
    while last < len(error) - 1 and inside(last + 1):
        last += 1

    low_v = out_v[0] if first == 0 else edge(first, first - 1)
    high_v = out_v[-1] if last == len(error) - 1 else edge(last, last + 1)
    return low_v, high_v


def interpolate(xs, ys, x):
    """ys at x, linear between the neighbouring points of a strictly rising xs."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x:g} lies outside the sweep, {xs[0]:g} to {xs[-1]:g}")
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + share * (ys[index + 1] - ys[index])


def output_resistance(out_v, out_a):
    """Output resistance in gigaohms, by a central difference 0.1 V wide at the middle of the sweep."""
    middle = (out_v[0] + out_v[-1]) / 2
    below, above = (min(range(len(out_v)), key=lambda index: abs(out_v[index] - target))
                    for target in (middle - ROUT_HALF_SPAN_V, middle + ROUT_HALF_SPAN_V))
    if below == above:
        raise ValueError(f"no two sweep points straddle the middle of the sweep at {middle:g} V")
    delta_a = out_a[above] - out_a[below]
    if delta_a == 0:
        raise ValueError(f"out_a is flat between {out_v[below]:g} V and {out_v[above]:g} V, "
                         "so the output resistance has no finite value")
    return abs((out_v[above] - out_v[below]) / delta_a) / 1e9


def hand_ratio(deck):
    deck = Path(deck)
    try:
        ratio = deck_param(deck, "hand_ratio")
    except OSError as error:
        raise ValueError(f"cannot read {deck}: {error.strerror or error}") from None
    except ValueError as error:
        raise ValueError(f"{deck}: {error}") from None
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"{deck}: hand_ratio = {ratio:g} must be a finite number above zero")
    return ratio


class Parser(argparse.ArgumentParser):
    # Raise rather than exit 2, so a bad option is reported like every other failure.
    def error(self, message):
        raise ValueError(message)


def figures(argv=None):
    parser = Parser(prog="python3 -m winplane.sweep", description=__doc__)
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/sweep.txt)")
    parser.add_argument("--deck", help="deck holding .param hand_ratio (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--limits", default="signoff/primitives.limits.toml")
    parser.add_argument("--row", default="wilson_ratio", help="[[spec]] row that gives min and max in percent")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder and (args.data is None or args.deck is None):
        raise ValueError("SIGNOFF_DIR is not set, so both --data and --deck must be given")
    data = Path(args.data) if args.data is not None else Path(folder, "sweep.txt")
    deck = Path(args.deck) if args.deck is not None else Path(folder, "run.sp")

    low, high = limits(args.limits, args.row)
    ratio = hand_ratio(deck)
    columns = read_sweep(data)
    out_v, out_a = columns["out_v"], columns["out_a"]

    low_v, high_v = window(out_v, ratio_error(columns["in_a"], out_a, ratio), low, high)
    result = {"window_low_v": low_v, "window_high_v": high_v}
    if "in_v" in columns:
        result["in_v_at_low_v"] = interpolate(out_v, columns["in_v"], low_v)
    result["rout_dc_gohm"] = output_resistance(out_v, out_a)
    return result


def main(argv=None):
    try:
        result = figures(argv)
    except (OSError, ValueError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
