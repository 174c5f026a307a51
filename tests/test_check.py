import json
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from winplane import check, layers
from winplane.ring import frame

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "check.toml").read_text())

# drawing, in nm
W, L = 2000, 1000
END = 290               # gate edge to diffusion edge at either end of a device
INNER = 460             # diffusion between two fingers
GAP = 850               # gate edge to gate edge across two devices
HALF_STRIP = 85         # half the width of a licon, and of the li1 strip over it
CLEARANCE = 600         # devices to the first ring
RING_WIDTH = 410
RING_SPACE = 1000
WELL_ENCLOSURE = 180


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def label(layout, cell, text, x, y):
    cell.shapes(layout.layer(*layers.LI_LABEL)).insert(db.Text(text, db.Trans(x, y)))


class Device:
    """One diffusion with nf poly gates, li1 strips over its sources and drains, and gate pads."""

    def __init__(self, layout, w, l, nf, implant):
        self.w, self.l, self.nf = w, l, nf
        self.length = 2 * END + nf * l + (nf - 1) * INNER
        self.gates = [END + k * (l + INNER) for k in range(nf)]
        self.strips = [END // 2] + [x + l + INNER // 2 for x in self.gates[:-1]] + [self.length - END // 2]
        self.cell = layout.create_cell(f"dev_{w}_{l}_{nf}_{implant}")
        cell = self.cell

        box(layout, cell, layers.DIFF, 0, 0, self.length, w)
        if implant != "none":
            layer = layers.NSDM if implant == "n" else layers.PSDM
            box(layout, cell, layer, -125, -125, self.length + 125, w + 125)
        for x in self.gates:
            middle = x + l // 2
            box(layout, cell, layers.POLY, x, -150, x + l, w + 500)
            box(layout, cell, layers.LICON, middle - HALF_STRIP, w + 290, middle + HALF_STRIP, w + 460)
            box(layout, cell, layers.LI, x, w + 250, x + l, w + 500)
        for x in self.strips:
            box(layout, cell, layers.LI, x - HALF_STRIP, 0, x + HALF_STRIP, w)
            box(layout, cell, layers.LICON, x - HALF_STRIP, w // 2 - HALF_STRIP, x + HALF_STRIP, w // 2 + HALF_STRIP)

    @property
    def last_gate(self):
        return self.gates[-1] + self.l


def contact_centers(low, high, pitch, stretch=0):
    """Contact centres along [low, high] at pitch, leaving one stretch of that length bare in the middle."""
    half = layers.LICON_SIZE // 2
    if not stretch:
        return list(range(low + half, high - half + 1, pitch))
    middle = (low + high) // 2
    below = [y for y in range(middle - stretch // 2 - half, low + half - 1, -pitch)]
    above = [y for y in range(middle - stretch // 2 + stretch + half, high - half + 1, pitch)]
    return sorted(below + above)


def draw_ring(layout, cell, inner, ring):
    implant, net, gap = ring["implant"], ring["net"], ring.get("gap", 0)
    crossed, bare = ring.get("crossed", False), set(ring.get("bare", []))
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    middle = inner.center().y
    taps = frame(inner, RING_WIDTH)
    taps[2:3] = [db.Box(outer.left, inner.bottom, inner.left, middle),
                 db.Box(outer.left, middle + gap, inner.left, inner.top)]
    for tap in taps:
        cell.shapes(layout.layer(*layers.TAP)).insert(tap)
    for piece in frame(inner.enlarged(-125, -125), RING_WIDTH + 250):
        cell.shapes(layout.layer(*(layers.PSDM if implant == "p" else layers.NSDM))).insert(piece)

    # li1 and contacts on the centre line, none on a crossed ring's left and right sides
    center = inner.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
    metal = frame(center.enlarged(-115, -115), 230)
    for piece in metal[:2] if crossed else metal:
        cell.shapes(layout.layer(*layers.LI)).insert(piece)
    if crossed:
        bare |= {"left", "right"}
    pitch = ring.get("pitch", layers.LICON_SIZE + layers.LICON_SPACE)
    points = []
    for side, y in (("bottom", center.bottom), ("top", center.top)):
        if side not in bare:
            stretch = ring.get("stretch", 0) if side == "bottom" else 0
            points += [(x, y) for x in contact_centers(inner.left, inner.right, pitch, stretch)]
    for side, x in (("left", center.left), ("right", center.right)):
        if side not in bare:
            points += [(x, y) for y in contact_centers(inner.bottom, inner.top, pitch)
                       if not (side == "left" and middle - HALF_STRIP < y < middle + gap + HALF_STRIP)]
    for x, y in points:
        box(layout, cell, layers.LICON, x - HALF_STRIP, y - HALF_STRIP, x + HALF_STRIP, y + HALF_STRIP)
    label(layout, cell, net, center.center().x, center.bottom)
    return center


def draw(name, case, folder):
    """Draws a case into folder as NAME.gds with its NAME.json; returns the GDS path."""
    members = case.get("devices", ["MA", "MB"])
    rows = case.get("rows", [["DL", "MA", "MB", "MB", "MA", "DR"]])
    polarity = case.get("polarity", "n")
    implant = case.get("implant", polarity)
    rings = case.get("rings", [{"implant": "p", "net": "VSS"}])
    sizes = case.get("sizes", {})
    wrap = case.get("wrap")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name if wrap is None else f"{name}_core")
    cells = {}

    # rows of devices
    dummies = []
    y = 0
    for row in rows:
        drawn = []
        for index, device in enumerate(row):
            size = sizes.get(device, {})
            nf = 2 if device in members else 1
            key = (size.get("w", W), size.get("l", L), nf)
            if key not in cells:
                cells[key] = Device(layout, *key, implant)
            shape = cells[key]
            if drawn:
                before, left = row[index - 1], index - 1 < len(row) / 2
                gap = sizes.get(before if left else device, {}).get("gap", GAP)
                x = drawn[-1][1] + drawn[-1][0].last_gate + gap - END
            else:
                x = 0
            instance = cell.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(x, y + size.get("dy", 0))))
            instance.set_property(layers.DEVICE_PROPERTY, device)
            drawn.append((shape, x))
            if device not in members:
                dummies.append((device, shape, x, y + size.get("dy", 0), index < len(row) / 2))
        y += max(shape.w for shape, _ in drawn) + 1500

    # rings, innermost first
    inner = cell.bbox().enlarged(CLEARANCE, CLEARANCE)
    centers = []
    for ring in rings:
        centers.append(draw_ring(layout, cell, inner, ring))
        if case.get("well") and len(centers) == 1:
            margin = case.get("well_margin", WELL_ENCLOSURE)
            if case["well"] == "frame":
                wells = frame(inner.enlarged(-WELL_ENCLOSURE, -WELL_ENCLOSURE), RING_WIDTH + 2 * WELL_ENCLOSURE)
            else:
                wells = [inner.enlarged(RING_WIDTH + margin, RING_WIDTH + margin)]
            for well in wells:
                cell.shapes(layout.layer(*layers.NWELL)).insert(well)
        inner = inner.enlarged(RING_WIDTH + RING_SPACE, RING_WIDTH + RING_SPACE)

    # dummy ties on li1: gate pad to the outer strip, then both strips to a ring or to a labelled net
    for device, shape, x, y, left in dummies:
        size = sizes.get(device, {})
        outer, other = (shape.strips[0], shape.strips[-1]) if left else (shape.strips[-1], shape.strips[0])
        outer, other = x + outer, x + other
        pad = (x + shape.gates[0], x + shape.last_gate)
        middle = y + shape.w // 2
        if left:
            box(layout, cell, layers.LI, outer - HALF_STRIP, y + shape.w - 200, pad[1], y + shape.w + 500)
        else:
            box(layout, cell, layers.LI, pad[0], y + shape.w - 200, outer + HALF_STRIP, y + shape.w + 500)
        if "net" in size:
            end = outer
            label(layout, cell, size["net"], outer, middle)
        else:
            center = centers[size.get("ring", 1) - 1]
            end = center.left if left else center.right
        low, high = sorted((end, other))
        box(layout, cell, layers.LI, low - HALF_STRIP, middle - 100, high + HALF_STRIP, middle + 100)

    # optional wrapper cell
    prefix = ""
    if wrap is not None:
        top = layout.create_cell(name)
        instance = top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
        if wrap:
            instance.set_property(layers.DEVICE_PROPERTY, wrap)
            prefix = f"{wrap}/"

    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    devices = [prefix + device for device in case.get("json_devices", members)]
    group = {"name": "pair", "polarity": polarity, "devices": devices,
             "dummies": [prefix + device for device, *_ in dummies], "ring": rings[0]["net"]}
    gds.with_suffix(".json").write_text(json.dumps({"cell": name, "groups": [group]}))

    fault = case.get("fault")
    if fault == "gds_missing":
        gds.unlink()
    elif fault == "gds_garbled":
        data = gds.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
    elif fault == "json_missing":
        gds.with_suffix(".json").unlink()
    elif fault == "json_garbled":
        gds.with_suffix(".json").write_text('{"cell": "' + name + '", "groups": [{"name": "pair", ')
    elif fault == "json_keys":
        gds.with_suffix(".json").write_text(json.dumps({"cell": name}))
    elif fault is not None:
        raise ValueError(f"unknown fault {fault}")
    return gds


def named(top, name):
    """Instances of the top cell that carry the device name."""
    return [item for item in top.each_inst() if item.property(layers.DEVICE_PROPERTY) == name]


def own_cell(layout, top, name):
    """(cell, transformation) to edit for the named instance, or the top cell for None. The
    instance gets a copy of its cell, so that its neighbours keep theirs."""
    if name is None:
        return top, db.Trans()
    instance = named(top, name)[0]
    copy = layout.cell(layout.add_cell(f"{instance.cell.name}_{name}"))
    copy.copy_tree(instance.cell)
    instance.cell_index = copy.cell_index()
    return copy, instance.trans


def erase(layout, cell, layer, area):
    """Removes area from every shape of cell on layer."""
    shapes = cell.shapes(layout.layer(*layer))
    left = db.Region(shapes) - db.Region(area)
    shapes.clear()
    shapes.insert(left)


def drop(shapes, unwanted):
    """Removes the shapes for which unwanted(shape) holds. Shapes are rebuilt, because erasing
    one by one leaves the other Shape references pointing at the wrong shapes."""
    kept = db.Shapes()
    for shape in shapes.each():
        if not unwanted(shape):
            kept.insert(shape)
    shapes.clear()
    shapes.insert(kept)


def li_pieces(layout, instance, gate):
    """Gate pads (gate true) or source and drain strips of a device instance, in top-cell coordinates."""
    cell = instance.cell
    li = db.Region(cell.shapes(layout.layer(*layers.LI)))
    npc = db.Region(cell.shapes(layout.layer(*layers.NPC)))
    pieces = li.interacting(npc) if gate else li.not_interacting(npc)
    return [polygon.bbox().transformed(instance.trans) for polygon in pieces.each()]


def facing(first, second):
    """The pair of boxes, one from each list, that are nearest in x."""
    return min(((a, b) for a in first for b in second), key=lambda pair: abs(pair[0].center().x - pair[1].center().x))


def mutate(layout, top, case):
    """Applies the case's one defect to a built cell."""
    kind = case["mutation"]
    layer = lambda name: top.shapes(layout.layer(*name))
    if kind == "bare_side":
        cell, _ = own_cell(layout, top, case.get("instance"))
        implant = db.Region(cell.shapes(layout.layer(*(layers.NSDM if case["implant"] == "n" else layers.PSDM))))
        walls = [shape.bbox() for shape in cell.shapes(layout.layer(*layers.TAP)).each()
                 if not (implant & db.Region(shape.bbox())).is_empty()]
        pick = {"bottom": lambda box: box.bottom, "top": lambda box: -box.top,
                "left": lambda box: box.left, "right": lambda box: -box.right}[case["side"]]
        wall = min(walls, key=pick)
        drop(cell.shapes(layout.layer(*layers.LICON)), lambda shape: shape.bbox().inside(wall))
    elif kind == "move":
        shift = db.Trans(0, case["dy"])
        moved = named(top, case["device"])
        ties = [shape.bbox() for shape in layer(layers.LI).each()
                if any(shape.bbox().overlaps(instance.bbox()) for instance in moved)]
        for instance in moved:
            instance.transform(shift)
        drop(layer(layers.LI), lambda shape: shape.bbox() in ties)
        for tie in ties:
            layer(layers.LI).insert(tie.transformed(shift))
    elif kind == "drop_outer_ring":
        well = db.Region(layer(layers.NWELL))
        drop(layer(layers.TAP), lambda shape: not (db.Region(shape.bbox()) - well).is_empty())
    elif kind == "cut_wall":
        first, second = (named(top, name)[0] for name in case["between"])
        wall = first.bbox() & second.bbox()
        middle = wall.center().y
        cut = db.Box(wall.left, middle - case["width"] // 2, wall.right, middle + case["width"] // 2)
        for name in case["between"]:
            cell, trans = own_cell(layout, top, name)
            erase(layout, cell, layers.TAP, cut.transformed(trans.inverted()))
    elif kind == "drop_well_fill":
        center = top.bbox().center()
        drop(layer(layers.NWELL), lambda shape: shape.bbox().contains(center))
    elif kind == "short":
        gate = case.get("to", "gate") == "gate"
        pieces = [[piece for item in named(top, case[role]) for piece in li_pieces(layout, item, gate)]
                  for role in ("dummy", "member")]
        dummy, member = facing(*pieces)
        low, high = max(dummy.bottom, member.bottom), min(dummy.top, member.top)
        if not gate:
            low, high = (low + high) // 2 - 100, (low + high) // 2 + 100
        layer(layers.LI).insert(db.Box(min(dummy.left, member.left), low, max(dummy.right, member.right), high))
    else:
        raise ValueError(f"unknown mutation {kind}")


def run(capsys, *paths):
    status = check.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert lines[-1].startswith("layout check: ")
    return status, lines[:-1], err


# Drawn cases

def built_case(name, case, built, folder):
    """The case's built cell with its defect, written into folder; returns the GDS path."""
    source = built[case["cell"]]
    layout = db.Layout()
    layout.read(str(source))
    mutate(layout, layout.top_cell(), case)
    gds = folder / source.name
    layout.write(str(gds))
    gds.with_suffix(".json").write_text(source.with_suffix(".json").read_text())
    return gds


@pytest.mark.parametrize("name", CASES)
def test_case(tmp_path, capsys, request, name):
    case = CASES[name]
    if "cell" in case:
        path, prefix = built_case(name, case, request.getfixturevalue("built"), tmp_path), f"{case['cell']}: group "
    else:
        path, prefix = draw(name, case, tmp_path), f"{name}: group pair: "
    status, findings, error = run(capsys, path)
    assert status == case["status"], findings + [error]
    if status == 2:
        assert findings == []
        assert all(phrase in error for phrase in case["expect"]), error
        return
    assert len(findings) == len(case["expect"]), findings
    for phrase in case["expect"]:
        assert any(line.startswith(prefix) and phrase in line for line in findings), (phrase, findings)


def test_findings_of_several_cells_add_up(tmp_path, capsys):
    paths = [draw(name, CASES[name], tmp_path) for name in ("clean", "left_missing", "ring_gap")]
    status, findings, _ = run(capsys, *paths)
    assert status == 1
    assert [line.split(":")[0] for line in findings] == ["left_missing", "ring_gap"]


def test_summary_line(tmp_path, capsys):
    paths = [draw(name, CASES[name], tmp_path) for name in ("clean", "dummy_w_short")]
    check.main([str(path) for path in paths])
    assert capsys.readouterr().out.splitlines()[-1] == "layout check: 2 cells, 1 findings"


def test_unreadable_cell_wins_over_findings(tmp_path, capsys):
    paths = [draw(name, CASES[name], tmp_path) for name in ("dummy_w_short", "gds_missing", "clean")]
    status, findings, error = run(capsys, *paths)
    assert status == 2
    assert len(findings) == 1
    assert "no such GDS" in error


def test_no_arguments_fails(capsys):
    assert check.main([]) == 2


# Cells as built

def test_built_cells_pass(built):
    run = subprocess.run([sys.executable, "-m", "winplane.check", *map(str, built.values())],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [f"layout check: {len(built)} cells, 0 findings"]


def test_built_cell_with_cut_jumper(built, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(built["wp_pair_n"]))
    top = layout.top_cell()
    dummy = named(top, "DL")[0]
    shapes = top.shapes(layout.layer(*layers.LI))
    span = dummy.bbox()

    # the jumper runs from the ring to the left dummy's outer strip
    jumper = [shape for shape in shapes.each()
              if shape.box.left < span.left < shape.box.right and span.bottom < shape.box.bottom < span.top]
    assert len(jumper) == 1
    shapes.erase(jumper[0])
    path = tmp_path / "wp_pair_n.gds"
    layout.write(str(path))
    path.with_suffix(".json").write_text(built["wp_pair_n"].with_suffix(".json").read_text())

    status, findings, _ = run(capsys, path)
    assert status == 1
    assert len(findings) == 1
    assert findings[0].startswith("wp_pair_n: group pair: row 1: left dummy is not on the ring net VSS")


# Longest bare stretch of a ring side

@pytest.mark.parametrize("intervals, longest", [
    ([(0, 10), (30, 40), (90, 100)], 50),
    ([(90, 100), (30, 40), (0, 10)], 50),
    ([(0, 10), (60, 70), (90, 100)], 50),
    ([(20, 30), (80, 100)], 50),
    ([(0, 20), (50, 60)], 40),
    ([(0, 60), (10, 20), (70, 100)], 10),
    ([(-20, 5), (95, 120)], 90),
    ([], 100),
])
def test_uncontacted(intervals, longest):
    assert check.uncontacted(intervals, 0, 100) == longest
