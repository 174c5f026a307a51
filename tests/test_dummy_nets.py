import random

import klayout.db as db
import pytest

from winplane import layers, primitives, ring
from winplane.connectivity import Gate, Net, extract, row_end_gates

PLANS = {"wp_pair_n": primitives.pair_n, "wp_wilson_n": primitives.wilson_n}


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def jumper(layout, top, gate, side):
    """The li1 box between the ring and an end gate, on the given side of it."""
    found = []
    for shape in top.shapes(layout.layer(*layers.LI)).each():
        box = shape.box
        beside = box.right <= gate.box.left if side == "left" else box.left >= gate.box.right
        if beside and box.bottom >= gate.box.bottom and box.top <= gate.box.top:
            found.append(shape)
    assert len(found) == 1
    return found[0]


def end_gate(cell, side):
    left, right = row_end_gates(cell.gates)[0]
    return left if side == "left" else right


def same_place(cell, gate):
    return next(item for item in cell.gates if item.box == gate.box)


# Layout as built

@pytest.mark.parametrize("name", PLANS)
def test_end_dummies_sit_on_the_ring(built, name):
    cell = extract(built[name])
    assert cell.ring.name == "VSS"

    ends = row_end_gates(cell.gates)
    assert len(ends) == len(PLANS[name]().rows)
    dummies = {gate for pair in ends for gate in pair}
    assert len(dummies) == 2 * len(ends)
    for gate in dummies:
        assert (gate.gate, gate.source, gate.drain) == (cell.ring, cell.ring, cell.ring), gate.box

    for gate in set(cell.gates) - dummies:
        assert gate.gate != cell.ring, gate.box


# Broken ties, drawn into a copy

@pytest.mark.parametrize("side", ["left", "right"])
def test_removed_jumper_leaves_dummy_off_ring(built, tmp_path, side):
    before = extract(built["wp_pair_n"])
    dummy = end_gate(before, side)
    path = edited(built["wp_pair_n"], tmp_path / "cut.gds",
                  lambda layout, top: top.shapes(layout.layer(*layers.LI)).erase(jumper(layout, top, dummy, side)))

    after = extract(path)
    cut = same_place(after, dummy)
    assert cut.gate == cut.source == cut.drain
    assert cut.gate != after.ring
    other = end_gate(after, "right" if side == "left" else "left")
    assert other.gate == after.ring


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("gap, joined", [(0, True), (layers.GRID, False)])
def test_jumper_pulled_back_from_ring(built, tmp_path, side, gap, joined):
    before = extract(built["wp_pair_n"])
    dummy = end_gate(before, side)

    # the jumper starts on the ring centre line, so half the ring's li1 width reaches its inner edge
    def pull_back(layout, top):
        shape = jumper(layout, top, dummy, side)
        box = shape.box
        if side == "left":
            box.left += ring.LI_WIDTH // 2 + gap
        else:
            box.right -= ring.LI_WIDTH // 2 + gap
        shape.box = box

    after = extract(edited(built["wp_pair_n"], tmp_path / "short.gds", pull_back))
    assert (same_place(after, dummy).gate == after.ring) is joined


def test_dummy_tied_to_source_is_caught(built, tmp_path):
    before = extract(built["wp_pair_n"])
    dummy = end_gate(before, "left")
    neighbour = before.gates[before.gates.index(dummy) + 1]
    assert neighbour.source.name == "S"

    # join the dummy's inner strip to the neighbour's source strip on li1
    def retie(layout, top):
        shapes = top.shapes(layout.layer(*layers.LI))
        shapes.erase(jumper(layout, top, dummy, "left"))
        y = dummy.box.center().y
        half = ring.LI_WIDTH // 2
        shapes.insert(db.Box(dummy.box.right, y - half, neighbour.box.left, y + half))

    after = extract(edited(built["wp_pair_n"], tmp_path / "retied.gds", retie))
    tied = same_place(after, dummy)
    assert tied.gate.name == tied.source.name == tied.drain.name == "S"
    assert tied.gate != after.ring


# Unreadable input

def test_missing_gds_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract(tmp_path / "wp_pair_n.gds")


def test_random_bytes_raise(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(ValueError):
        extract(path)


def test_truncated_gds_raises(built, tmp_path):
    path = tmp_path / "truncated.gds"
    data = built["wp_pair_n"].read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(ValueError):
        extract(path)


def test_cell_without_tap_raises(built, tmp_path):
    path = edited(built["wp_pair_n"], tmp_path / "no_tap.gds",
                  lambda layout, top: layout.clear_layer(layout.layer(*layers.TAP)))
    with pytest.raises(ValueError, match="no p\\+ tap"):
        extract(path)


# Row grouping

NET = Net(0, "X")


def gate(left, bottom, right, top):
    return Gate(db.Box(left, bottom, right, top), NET, NET, NET)


def test_row_ends_in_either_order():
    low = [gate(3000, 0, 4000, 2000), gate(1000, 0, 2000, 2000), gate(5000, 0, 6500, 2000)]
    high = [gate(2500, 3000, 3500, 5000), gate(7000, 3000, 8000, 5000)]
    expected = [(low[1], low[2]), (high[0], high[1])]
    assert row_end_gates(low + high) == expected
    assert row_end_gates(list(reversed(high + low))) == expected


@pytest.mark.parametrize("bottom, rows", [(2000, 2), (2000 - layers.GRID, 1)])
def test_touching_rows_stay_apart(bottom, rows):
    gates = [gate(0, 0, 1000, 2000), gate(2000, bottom, 3000, bottom + 2000)]
    assert len(row_end_gates(gates)) == rows
    assert len(row_end_gates(list(reversed(gates)))) == rows


def test_single_gate_row_is_both_ends():
    only = gate(0, 0, 1000, 2000)
    assert row_end_gates([only]) == [(only, only)]
