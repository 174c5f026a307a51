"""Gate area and footprint of the comparator's device groups."""

import itertools
import math

from winplane.sizing.design import DESIGN, SizingError


# The kit's spacings that set a group's footprint (um): n-well to n-well, n+ diffusion to n-well,
# diffusion to tap, n-well around a tap, and the drawn widths of a tap ring and a contacted diffusion.
NWELL_SPACE = 1.27
NDIFF_TO_NWELL = 0.34
DIFF_TO_TAP = 0.27
NWELL_AROUND_TAP = 0.18
TAP_WIDTH = 0.41
CONTACTED_DIFF = 0.58
# Each row carries a strip of poly contact pads along one side (licon 0.17 with 0.08 of poly around
# it, 0.19 from the diffusion), and stacked rows keep the diffusion spacing.
GATE_CONTACT = 0.52
ROW_SPACE = 0.27
FOLDS = (1, 2, 3)


# Groups that share a body share one tap ring: the pair's well floats on S, the other p-channel
# devices sit in the well on VDD and the n-channel devices in the substrate.
RINGS = (
    ("pair well", True, (("input pair", ("MR", "MV"), True),)),
    ("VDD well", True, (("tail, load and cascode", ("MT", "ML", "MC"), True),
                        ("restoring stage p-channel", ("MS", "MK", "MP1", "MP3", "MP2"), False))),
    ("substrate", False, (("Wilson mirror", ("MW1", "MW2", "MW3", "MW4"), True),
                          ("restoring stage n-channel", ("MN", "MN1", "MN2"), False))),
)


FINGER_WIDTHS = (0.42, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 7.5, 10, 15, 30)


def ring_width(in_well):
    return 2 * (DIFF_TO_TAP + TAP_WIDTH) + (2 * NWELL_AROUND_TAP if in_well else 0)


def rows(devices, finger, folds, matched=True):
    """Length and height (um) of a group drawn in `folds` equal rows of fingers at most `finger` wide.

    A device narrower than the finger width is one finger of its own width, and a matched group has an
    end dummy of its longest length at both ends of every row."""
    if not devices:
        raise SizingError("a group has no devices")
    if folds < 1 or finger <= 0:
        raise SizingError("a group needs one row or more and a finger width above zero")
    counts = [math.ceil(device.w / finger - 1e-9) * device.m if device.w > finger else device.m
              for device in devices]
    gates = math.ceil(sum(counts) / folds) + (2 if matched else 0)
    dummy = max(device.l for device in devices) if matched else 0
    length = sum(count * device.l for count, device in zip(counts, devices)) / folds + 2 * dummy \
        + (gates + 1) * CONTACTED_DIFF
    height = max(min(device.w, finger) for device in devices) + GATE_CONTACT
    return length, folds * height + (folds - 1) * ROW_SPACE


def ring_area(groups, in_well, finger_widths=FINGER_WIDTHS, folds=FOLDS):
    """Smallest footprint of groups stacked inside one tap ring, each group with its own finger width
    and number of rows; groups is a list of (devices, matched)."""
    if not groups:
        raise SizingError("a ring has no groups")
    choices = [[rows(devices, finger, count, matched) for finger in finger_widths for count in folds]
               for devices, matched in groups]
    ring = ring_width(in_well)
    best = None
    for picked in itertools.product(*choices):
        width = max(length for length, _ in picked)
        height = sum(height for _, height in picked) + (len(picked) - 1) * ROW_SPACE
        area = (width + ring) * (height + ring)
        if best is None or area < best:
            best = area
    return best


def area_table(design=DESIGN):
    """Each ring's groups, gate area and footprint, and the spacing between the rings (um2)."""
    table = []
    for label, in_well, groups in RINGS:
        devices = [[design.device(name) for name in names] for _, names, _ in groups]
        gate = sum(device.gate_area for members in devices for device in members)
        footprint = ring_area([(members, matched) for members, (_, _, matched) in zip(devices, groups)], in_well)
        table.append((label, ", ".join(name for name, _, _ in groups), gate, footprint))
    # about 10 um of each ring's edge faces a neighbour across the well or diffusion spacing
    wells = sum(1 for _, in_well, _ in RINGS if in_well)
    spacing = wells * NWELL_SPACE * 10 + (len(RINGS) - wells) * NDIFF_TO_NWELL * 10
    return table, spacing


def footprint(design=DESIGN):
    table, spacing = area_table(design)
    return sum(row[3] for row in table) + spacing
