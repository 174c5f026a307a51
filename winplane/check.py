"""End dummies and tap rings around the matched groups of finished cells."""

import json
import sys
from pathlib import Path

import klayout.db as db

from winplane import connectivity, layers

# Edge to edge from an end member gate to the dummy beside it. Our cells put a dummy on its own
# diffusion 850 nm away, and a dummy that shares the diffusion sits closer still.
REACH = 1500

RING = {"n": "p+ tap ring", "p": "n+ tap ring in n-well"}
TAP = {"n": "p", "p": "n"}


class InputError(Exception):
    """An input that can't be checked."""


def um(value):
    return f"{value / 1000:g}"


def load_groups(json_path):
    path = Path(json_path)
    if not path.is_file():
        raise InputError(f"{path}: no such JSON")
    try:
        data = json.loads(path.read_text())
        groups = [(group["name"], group["polarity"], group["devices"]) for group in data["groups"]]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not readable JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: no groups with name, polarity and devices ({error!r})") from None
    if not groups:
        raise InputError(f"{path}: no groups")
    for name, polarity, devices in groups:
        named = isinstance(devices, list) and devices and all(isinstance(item, str) for item in devices)
        if polarity not in ("n", "p") or not named:
            raise InputError(f"{path}: group {name} needs polarity n or p and a list of device names")
    return groups


def device_boxes(layout, top):
    """{device path: [bounding boxes in top-cell coordinates]} for every instance with a device name."""
    found = {}

    def walk(cell, trans, path):
        for instance in cell.each_inst():
            name = instance.property(layers.DEVICE_PROPERTY)
            inner = path if name is None else [*path, str(name)]
            for element in instance.cell_inst.each_cplx_trans():
                here = trans * element
                if name is not None:
                    found.setdefault("/".join(inner), []).append(instance.cell.bbox().transformed(here))
                walk(instance.cell, here, inner)

    walk(top, db.ICplxTrans(), [])
    return found


def nearest(row, gates, end, side):
    """The nearest gate in the row's vertical span beyond end on the given side, or None."""
    bottom = min(gate.box.bottom for gate in row)
    top = max(gate.box.top for gate in row)
    level = [gate for gate in gates if gate.box.bottom < top and gate.box.top > bottom]
    if side == "left":
        beyond = [gate for gate in level if gate.box.right <= end.box.left]
        return max(beyond, key=lambda gate: gate.box.right, default=None)
    beyond = [gate for gate in level if gate.box.left >= end.box.right]
    return min(beyond, key=lambda gate: gate.box.left, default=None)


def innermost_ring(taps, boxes):
    """The tap polygon whose hole is the smallest one that holds every box, or None."""
    wanted = db.Region()
    for box in boxes:
        wanted.insert(box)
    best = None
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (wanted - db.Region(hole)).is_empty() and (best is None or hole.area() < best[0]):
                best = (hole.area(), polygon)
    return best[1] if best else None


def check_group(cell, netlist, boxes, group):
    name, polarity, devices = group
    where = f"{cell}: group {name}"
    for device in devices:
        if device not in boxes:
            raise InputError(f"{where}: device {device} is not in the layout")

    members = set()
    for device in devices:
        inside = {gate for gate in netlist.gates for box in boxes[device] if gate.box.inside(box)}
        if not inside:
            raise InputError(f"{where}: device {device} holds no gate (poly over implanted diffusion)")
        members |= inside

    findings = []
    seen = sorted({gate.polarity for gate in members})
    if seen != [polarity]:
        findings.append(f"{where}: polarity {'/'.join(seen)} in the layout disagrees with {polarity} in the JSON")

    # end dummies of each row
    dummies = []
    for number, row in enumerate(connectivity.rows(members), 1):
        ends = {"left": min(row, key=lambda gate: gate.box.left), "right": max(row, key=lambda gate: gate.box.right)}
        for side, end in ends.items():
            dummy = nearest(row, netlist.gates, end, side)
            if dummy is None:
                findings.append(f"{where}: row {number}: no dummy at the {side} end")
                continue
            gap = end.box.left - dummy.box.right if side == "left" else dummy.box.left - end.box.right
            if gap > REACH:
                findings.append(f"{where}: row {number}: no dummy at the {side} end within {um(REACH)} um "
                                f"(nearest gate {um(gap)} um away)")
                continue
            if (dummy.box.height(), dummy.box.width()) != (end.box.height(), end.box.width()):
                findings.append(f"{where}: row {number}: {side} dummy size W {um(dummy.box.height())} x "
                                f"L {um(dummy.box.width())} um, end device W {um(end.box.height())} x "
                                f"L {um(end.box.width())} um")
            dummies.append((number, side, dummy))

    # innermost closed ring and the dummies' nets
    enclosed = [gate.box for gate in members] + [dummy.box for *_, dummy in dummies]
    ring = innermost_ring(netlist.rings[TAP[polarity]], enclosed)
    if ring is None:
        findings.append(f"{where}: no closed {RING[polarity]} encloses the group")
        return findings
    net = netlist.net_of_ring(TAP[polarity], ring)
    for number, side, dummy in dummies:
        off = [f"{terminal} on {item.name}" for terminal, item in
               [("gate", dummy.gate), ("source", dummy.source), ("drain", dummy.drain)] if item.id != net.id]
        if off:
            findings.append(f"{where}: row {number}: {side} dummy is not on the ring net {net.name} ({', '.join(off)})")
    return findings


def check(gds_path):
    """Findings of one cell; raises InputError when the GDS or its JSON can't be checked."""
    try:
        layout, top = connectivity.read(gds_path)
    except (FileNotFoundError, ValueError) as error:
        raise InputError(str(error)) from None
    groups = load_groups(Path(gds_path).with_suffix(".json"))
    boxes = device_boxes(layout, top)
    netlist = connectivity.Netlist(layout, top)
    return [finding for group in groups for finding in check_group(top.name, netlist, boxes, group)]


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else arguments
    if not paths:
        print("usage: python3 -m winplane.check NAME.gds [more.gds ...]", file=sys.stderr)
        return 2
    findings, unreadable = 0, 0
    for path in paths:
        try:
            found = check(path)
        except InputError as error:
            print(f"cannot check: {error}", file=sys.stderr)
            unreadable += 1
            continue
        for line in found:
            print(line)
        findings += len(found)
    summary = f"layout check: {len(paths)} cells, {findings} findings"
    print(summary + (f", {unreadable} unreadable" if unreadable else ""))
    if unreadable:
        return 2
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
