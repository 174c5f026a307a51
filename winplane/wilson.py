"""Hand ratio of the n-channel Wilson mirror, and the bench figure held against it."""

import math
import numbers
import re
from pathlib import Path

from winplane.netlist import subckt_devices


def positive_number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a finite number above zero")
    return float(value)


def hand_ratio(w_in, l_in, w_out, l_out, vds_in=None, vds_out=None, early_v=None):
    """Output over input current from the sizes of M1 (in) and M2 (out).

    The four-transistor form holds M1 and M2 at equal drain voltages and needs only
    the sizes. For the three-transistor form give the drain voltage of each device
    and the Early voltage as well.
    """
    w_in, l_in, w_out, l_out = (positive_number(name, value) for name, value in
                                (("w_in", w_in), ("l_in", l_in), ("w_out", w_out), ("l_out", l_out)))
    ratio = (w_out / l_out) / (w_in / l_in)

    drain = {"vds_in": vds_in, "vds_out": vds_out, "early_v": early_v}
    given = [name for name, value in drain.items() if value is not None]
    if not given:
        return ratio
    if len(given) < len(drain):
        raise ValueError("the drain-voltage correction needs vds_in, vds_out and early_v, "
                         f"but only {', '.join(given)} was given")
    vds_in, vds_out, early_v = (positive_number(name, value) for name, value in drain.items())
    return ratio * (1 + vds_out / early_v) / (1 + vds_in / early_v)


def ratio_error_pct(i_in, i_out, hand):
    i_in, i_out, hand = positive_number("i_in", i_in), positive_number("i_out", i_out), positive_number("hand", hand)
    return 100 * (i_out / i_in / hand - 1)


def _number(device, key, text):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{device}: {key}={text} is not a plain number") from None


def device_sizes(netlist, cell="wp_wilson_n"):
    """W, L, nf and m of every device in one subcircuit of a netlist (text or path), and its kit
    model where it is a kit device (None otherwise).

    Devices are keyed by their schematic names, so XM1 is returned as M1.
    """
    text = Path(netlist).read_text() if isinstance(netlist, Path) else netlist
    sizes = {}
    for words, values in subckt_devices(text, cell)[1]:
        name = re.sub(r"(?i)^x(?=m)", "", words[0]).upper()
        if "w" not in values or "l" not in values:
            raise ValueError(f"{cell}: {words[0]} has no W or L")
        sizes[name] = {key: _number(words[0], key, values[key]) if key in values else 1.0 for key in ("w", "l", "nf", "m")}
        sizes[name]["model"] = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
    return sizes


def netlist_ratio(netlist, cell="wp_wilson_n"):
    """The hand ratio of the four-transistor form from M1 and M2 of a netlisted cell."""
    sizes = device_sizes(netlist, cell)
    if missing := [name for name in ("M1", "M2") if name not in sizes]:
        raise ValueError(f"{cell} has no {' or '.join(missing)}")
    m1, m2 = sizes["M1"], sizes["M2"]
    return hand_ratio(m1["w"] * m1["m"], m1["l"], m2["w"] * m2["m"], m2["l"])


def deck_param_text(deck, name):
    """The value of a plain .param in a deck (text or path) as written. The last one wins, as in ngspice."""
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    found = re.findall(rf"(?im)^\.param\s.*?\b{re.escape(name)}\s*=\s*([^\s{{}}']+)", text)
    if not found:
        raise ValueError(f"the deck has no .param {name}")
    return found[-1]


def deck_param(deck, name):
    """The value of a plain .param in a deck (text or path), a plain number."""
    return _number(".param", name, deck_param_text(deck, name))
