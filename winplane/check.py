"""End dummies and tap rings around the matched groups of finished cells."""

import json
import sys
from pathlib import Path

import klayout.db as db

from winplane import connectivity, layers

# Edge to edge from an end member gate to the dummy beside it. Our cells put a dummy on its own
# diffusion 850 nm away, and a dummy that shares the diffusion sits closer still.
REACH = 1500

# A dummy whose diffusion edge is a manufacturing grid step (x.1b) or more off its row's is not in
# the row. Anything closer can only be a drawing off the grid, which DRC reports.
LEVEL = layers.GRID

# Longest stretch of a ring side without a tap contact. Magic's latch-up rules (LU.2, LU.3) reach
# 6 um from a tap contact where the chip's low tap density marker is absent, so every point of a
# side stays within 3 um of a contact on that side.
STRETCH = 6000

# An n-well whose ring is on this net is tied to the supply. Any other n-well floats and needs its
# own p+ ring outside. A net that carries several labels is named by all of them, joined by commas.
SUPPLY = "VDD"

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


def innermost_ring(taps, region):
    """(tap polygon, hole) of the smallest hole that holds every shape of region, or None."""
    best = None
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (region - db.Region(hole)).is_empty() and (best is None or hole.area() < best[1].area()):
                best = (polygon, hole)
    return best


def uncontacted(intervals, low, high):
    """Longest part of [low, high] that no interval covers."""
    longest, cursor = 0, low
    for start, end in sorted(intervals):
        longest = max(longest, min(start, high) - cursor)
        cursor = max(cursor, end)
    return max(longest, high - cursor)


def side_findings(ring, hole, contacts, name):
    """Ring sides of a rectangular hole that lack tap contacts along their length."""
    tap, inner, outer = db.Region(ring), hole.bbox(), ring.bbox()

    # each side: the ring out to its bounding box, and a 1 nm strip along the hole's edge
    sides = {
        "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
                   db.Box(inner.left, inner.bottom - 1, inner.right, inner.bottom)),
        "top": (db.Box(inner.left, inner.top, inner.right, outer.top),
                db.Box(inner.left, inner.top, inner.right, inner.top + 1)),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.left - 1, inner.bottom, inner.left, inner.top)),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top),
                  db.Box(inner.right, inner.bottom, inner.right + 1, inner.top)),
    }
    findings = []
    for side, (strip, edge) in sides.items():
        # only the wall next to the hole: in an array the strip runs on over the neighbour's hole
        wall = (tap & db.Region(strip)).merged().interacting(db.Region(edge))
        boxes = [polygon.bbox() for polygon in contacts.inside(wall).each()]
        if not boxes:
            findings.append(f"the {side} side of its {name} has no tap contacts")
            continue
        if side in ("bottom", "top"):
            gap = uncontacted([(box.left, box.right) for box in boxes], inner.left, inner.right)
        else:
            gap = uncontacted([(box.bottom, box.top) for box in boxes], inner.bottom, inner.top)
        if gap > STRETCH:
            findings.append(f"the {side} side of its {name} has {um(gap)} um without a tap contact "
                            f"(at most {um(STRETCH)} um)")
    return findings


def enclosing_ring(taps, region, name, contacts, around="the group"):
    """(ring polygon or None, findings) for the innermost closed ring of taps around region."""
    found = innermost_ring(taps, region)
    if found is None:
        return None, [f"no closed {name} encloses {around}"]
    ring, hole = found
    if not hole.is_box():
        return ring, [f"the {name} around {around} is not closed on its own "
                      f"(the smallest hole around it has {hole.num_points()} corners)"]
    return ring, side_findings(ring, hole, contacts, name)


def check_group(cell, netlist, boxes, group):
    name, polarity, devices = group
    where = f"{cell}: group {name}"
    for device in devices:
        if device not in boxes:
            raise InputError(f"{where}: device {device} is not in the layout")

    owner = {}
    for device in devices:
        inside = {gate for gate in netlist.gates for box in boxes[device] if gate.box.inside(box)}
        if not inside:
            raise InputError(f"{where}: device {device} holds no gate (poly over implanted diffusion)")
        owner.update((gate, device) for gate in inside)
    members = set(owner)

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
            elif abs(dummy.box.bottom - end.box.bottom) >= LEVEL:
                findings.append(f"{where}: row {number}: {side} dummy is off its row (its diffusion "
                                f"{um(dummy.box.bottom - end.box.bottom)} um from the end device's)")
            dummies.append((number, side, dummy))

    # innermost closed ring, its contacts and its well
    enclosed = db.Region()
    for gate in [*members, *(dummy for *_, dummy in dummies)]:
        enclosed.insert(gate.box)
    ring, found = enclosing_ring(netlist.rings[TAP[polarity]], enclosed, RING[polarity], netlist.tap_contacts)
    findings += [f"{where}: {line}" for line in found]
    if ring is None:
        return findings
    net = netlist.net_of_ring(TAP[polarity], ring)
    if polarity == "p":
        well = netlist.nwell.interacting(db.Region(ring))
        if not (enclosed - well).is_empty():
            findings.append(f"{where}: gates lie outside the n-well that its ring taps")
        if SUPPLY not in net.name.split(","):
            _, found = enclosing_ring(netlist.rings["p"], well, "p+ tap ring", netlist.tap_contacts, "the well")
            findings += [f"{where}: floating n-well on {net.name}: {line}" for line in found]
    elif not (enclosed & netlist.nwell).is_empty():
        findings.append(f"{where}: gates lie in an n-well")

    # nets of the dummies and members
    for number, side, dummy in dummies:
        off = [f"{terminal} on {item.name}" for terminal, item in
               [("gate", dummy.gate), ("source", dummy.source), ("drain", dummy.drain)] if item.id != net.id]
        if off:
            findings.append(f"{where}: row {number}: {side} dummy is not on the ring net {net.name} ({', '.join(off)})")
    shorted = set()
    for gate, device in owner.items():
        if gate.gate.id == net.id:
            shorted.add(f"{device} has its gate on the ring net {net.name}")
        if gate.source.id == gate.drain.id == net.id:
            shorted.add(f"{device} has source and drain on the ring net {net.name}")
    findings += [f"{where}: {line}" for line in sorted(shorted)]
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
