import json

import klayout.db as db
import pytest

from winplane import layers, place, primitives
from winplane.magic import Device
from winplane.picture import picture
from winplane.place import Slot



def region(path, *layer_list):
    layout = db.Layout()
    layout.read(str(path))
    found = db.Region()
    for layer in layer_list:
        index = layout.find_layer(*layer)
        if index is not None:
            found += db.Region(layout.top_cell().begin_shapes_rec(index))
    return found.merged()


def placed_row(plan, cache):
    layout = db.Layout()
    layout.dbu = 0.001
    _, prints = primitives.load_devices(layout, [slot.device for slot in plan.rows[0]], cache)
    return place.place_row(plan.rows[0], prints, 0)


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for layer in layers.LABELS.values():
        index = layout.find_layer(*layer)
        if index is not None:
            found += [shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    return found


# Wells and rings

def test_floating_well_holds_every_device_and_its_own_ring(built):
    path = built["wp_pair_p"]
    well = region(path, layers.NWELL)
    assert well.count() == 1
    ntap = region(path, layers.TAP) & region(path, layers.NSDM)
    ptap = region(path, layers.TAP) & region(path, layers.PSDM)
    assert ntap.merged().holes().count() == 1
    assert ptap.merged().holes().count() == 1
    assert (region(path, layers.DIFF) - ntap.merged().holes()).is_empty()
    assert (ntap - well).is_empty()
    assert (ptap & well).is_empty()
    assert ptap.separation_check(well, layers.NWELL_SPACE_PTAP).count() == 0
    assert ptap.separation_check(well, layers.NWELL_SPACE_PTAP + layers.GRID).count() > 0


def test_well_on_vdd_has_no_outer_ring(built):
    path = built["wp_cascode_p"]
    taps = region(path, layers.TAP)
    assert taps.count() == 1
    assert (taps - region(path, layers.NSDM)).is_empty()
    assert (taps - region(path, layers.NWELL)).is_empty()


def test_outer_ring_needs_a_well(cache, tmp_path):
    plan = primitives.mirror_n()
    plan.outer_ring = "VSS"
    with pytest.raises(ValueError, match="outer ring"):
        primitives.assemble(plan, tmp_path, cache)


def test_pair_p_dummies_share_the_source_diffusion(cache):
    placed = placed_row(primitives.pair_p(), cache)
    pairs = [(left, right) for left, right, _ in place.shared_diffusion(placed)]
    assert ("DL", "MA") in pairs and ("MA", "DR") in pairs


# Short gates

def test_short_gates_never_share_diffusion(cache):
    placed = placed_row(primitives.switch_n(), cache)
    assert place.shared_diffusion(placed) == []
    pads = sorted((item.moved(pad) for item in placed for pad in item.print_.pads), key=lambda box: box.left)
    assert all(right.left - left.right >= layers.LI_SPACE for left, right in zip(pads, pads[1:]))


@pytest.mark.parametrize("gap, clear", [(layers.LI_SPACE, True), (layers.LI_SPACE - layers.GRID, False)])
def test_pads_clear_at_the_li1_spacing(cache, gap, clear):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = Device("nfet_01v8", 2.0, 1.0, 2)
    _, prints = primitives.load_devices(layout, [unit], cache)
    print_ = prints[unit]
    before = place.Placed(Slot("A", unit, "G", ["S", "D", "S"]), 0, 0, print_)
    x = before.moved(print_.pads[-1]).right + gap - print_.pads[0].left
    assert place._pads_clear(before, print_, x) is clear


def test_lone_dummy_pad_meets_the_met1_area(built):
    metal = region(built["wp_switch_n"], layers.MET1)
    assert all(polygon.area() >= layers.MET1_MIN_AREA for polygon in metal.each())


# Array

def test_array_tiles_share_their_rings(built):
    taps = region(built["wp_array_2x2"], layers.TAP)
    assert taps.count() == 1
    assert taps.holes().count() == 4
    tile = json.loads(built["wp_array_2x2"].with_suffix(".json").read_text())
    width, height = tile["pitch_um"]
    assert taps.bbox().width() == round(2 * width * 1000) + layers.TAP_WIDTH
    assert taps.bbox().height() == round(2 * height * 1000) + layers.TAP_WIDTH


def test_array_ports_are_indexed_once(built):
    names = labels(built["wp_array_2x2"])
    expected = [f"{port}{index}" for index in range(4) for port in ("DA", "DB", "GA", "GB", "S")] + ["VSS"]
    assert sorted(names) == sorted(expected)


def test_array_groups_name_their_tile(built):
    groups = json.loads(built["wp_array_2x2"].with_suffix(".json").read_text())["groups"]
    assert [group["name"] for group in groups] == [f"X{index}/pair" for index in range(4)]
    assert groups[3]["devices"] == ["X3/MA", "X3/MB"]


def test_array_tiles_are_mirrored(built):
    layout = db.Layout()
    layout.read(str(built["wp_array_2x2"]))
    found = {instance.property(layers.DEVICE_PROPERTY): instance.trans.rot for instance in layout.top_cell().each_inst()}
    assert found == {"X0": db.Trans.R0.rot, "X1": db.Trans.M90.rot, "X2": db.Trans.M0.rot, "X3": db.Trans.R180.rot}


# Pictures

def test_picture_of_a_cell(built, tmp_path):
    png = picture(built["wp_switch_n"], tmp_path / "wp_switch_n.png", width=300)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        picture(tmp_path / "nothing.gds", tmp_path / "nothing.png")
