"""Rows of Magic devices with shared diffusion, on the 5 nm grid."""

from dataclasses import dataclass, field

import klayout.db as db

from winplane import layers
from winplane.magic import Device


@dataclass
class Footprint:
    """Where a device's diffusion, S/D strips and gate pads lie, in nm from its origin."""

    diff: db.Box
    strips: list        # li1 boxes over the S/D contacts, left to right
    strip_metal: list   # met1 boxes over the same, left to right
    pads: list          # li1 boxes of the gate contacts, left to right
    pad_metal: list     # met1 boxes of the same
    implant: db.Box
    bbox: db.Box


def _boxes(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def footprint(layout, cell):
    diffs = _boxes(cell, layout, layers.DIFF)
    if len(diffs) != 1:
        raise ValueError(f"{cell.name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]

    def split(layer):
        inside, above = [], []
        for box in _boxes(cell, layout, layer):
            if box.bottom >= diff.top:
                above.append(box)
            elif box.left >= diff.left and box.right <= diff.right:
                inside.append(box)
        return inside, above

    strips, pads = split(layers.LI)
    strip_metal, pad_metal = split(layers.MET1)
    if not strips or len(strips) != len(strip_metal) or len(pads) != len(strips) - 1:
        raise ValueError(f"{cell.name}: {len(strips)} strips and {len(pads)} gate pads do not form a MOS row")
    implants = _boxes(cell, layout, layers.NSDM) + _boxes(cell, layout, layers.PSDM)
    if len(implants) != 1:
        raise ValueError(f"{cell.name}: expected one source-drain implant, found {len(implants)}")
    return Footprint(diff, strips, strip_metal, pads, pad_metal, implants[0], cell.bbox())


@dataclass
class Slot:
    """One device in a row: its strips' nets left to right, and its gate net."""

    name: str
    device: Device
    gate: str
    strips: list
    dummy: bool = False

    def __post_init__(self):
        if len(self.strips) != self.device.nf + 1:
            raise ValueError(f"{self.name}: {self.device.nf} fingers need {self.device.nf + 1} strip nets")


@dataclass
class Placed:
    slot: Slot
    x: int              # origin of the device cell
    y: int
    print_: Footprint = field(repr=False)

    def moved(self, box):
        return box.moved(self.x, self.y)

    @property
    def diff(self):
        return self.moved(self.print_.diff)

    @property
    def bbox(self):
        return self.moved(self.print_.bbox)

    def strips(self):
        """(net, li1 box, met1 box) of each strip, left to right."""
        return [(net, self.moved(li), self.moved(m1)) for net, li, m1 in
                zip(self.slot.strips, self.print_.strips, self.print_.strip_metal)]

    def pads(self):
        return [(self.slot.gate, self.moved(li), self.moved(m1)) for li, m1 in
                zip(self.print_.pads, self.print_.pad_metal)]


def strip_width(print_):
    return print_.strips[0].left - print_.diff.left + print_.strips[0].right - print_.diff.left


def _pads_clear(before, print_, x):
    """Whether a device at x keeps li1 spacing between its first gate pad and the last one before it."""
    return before.moved(before.print_.pads[-1]).right + layers.LI_SPACE <= x + print_.pads[0].left


def place_row(slots, prints, y_diff_bottom):
    """Places slots left to right with their diffusion bottoms at y.

    Neighbours share the end strip where the facing nets agree, the widths match and their gate
    pads keep li1 spacing; otherwise their diffusions keep the spacing rule apart. Short gates
    (under about 0.3 um) have pads wider than the gate pitch, so such devices never share.
    """
    placed = []
    x_right = None
    for slot in slots:
        print_ = prints[slot.device]
        y = y_diff_bottom - print_.diff.bottom
        if x_right is None:
            x = -print_.diff.left
        else:
            before = placed[-1]
            shared = (before.slot.strips[-1] == slot.strips[0]
                      and before.slot.device.w == slot.device.w
                      and before.slot.device.kind == slot.device.kind)
            x = x_right - strip_width(print_) - print_.diff.left
            if shared and _pads_clear(before, print_, x):
                pass
            else:
                x = x_right + layers.DIFF_SPACE - print_.diff.left
        x = layers.snap(x)
        placed.append(Placed(slot, x, layers.snap(y), print_))
        x_right = placed[-1].diff.right
    return placed


def shared_diffusion(placed):
    """Pairs of neighbours whose diffusions overlap, with the overlap width in nm."""
    pairs = []
    for left, right in zip(placed, placed[1:]):
        overlap = left.diff.right - right.diff.left
        if overlap > 0:
            pairs.append((left.slot.name, right.slot.name, overlap))
    return pairs
