import klayout.db as db
import pytest

from winplane import layers, place, primitives, ring, route
from winplane.magic import Device
from winplane.place import Slot


@pytest.fixture(scope="module")
def prints(cache):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = Device("nfet_01v8", 2.0, 1.0, 2)
    devices = [unit, Device("nfet_01v8", 2.0, 1.0, 1), Device("nfet_01v8", 2.0, 1.0, 4)]
    _, found = primitives.load_devices(layout, devices, cache)
    return found


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def test_neighbours_on_one_net_share_a_strip(prints):
    unit = Device("nfet_01v8", 2.0, 1.0, 2)
    row = [primitives.dummy("DL", unit, "VSS"),
           Slot("M2", unit, "G", ["VSS", "G", "VSS"]),
           Slot("M1", unit, "G", ["VSS", "D", "VSS"])]
    placed = place.place_row(row, prints, 0)
    width = place.strip_width(prints[unit])
    assert width == 290
    assert place.shared_diffusion(placed) == [("DL", "M2", width), ("M2", "M1", width)]
    left, right = placed[1].strips()[-1], placed[2].strips()[0]
    assert left[1] == right[1]


def test_neighbours_on_other_nets_keep_diffusion_spacing(prints):
    unit = Device("nfet_01v8", 2.0, 1.0, 2)
    row = [primitives.dummy("DL", unit, "VSS"), Slot("MA", unit, "GA", ["S", "DA", "S"])]
    placed = place.place_row(row, prints, 0)
    assert place.shared_diffusion(placed) == []
    assert placed[1].diff.left - placed[0].diff.right == layers.DIFF_SPACE


def test_row_bottoms_align_on_the_grid(prints):
    unit = Device("nfet_01v8", 2.0, 1.0, 2)
    row = [Slot("A", unit, "G", ["S", "D", "S"]), Slot("B", Device("nfet_01v8", 2.0, 1.0, 4), "G", ["S", "D", "S", "D", "S"])]
    placed = place.place_row(row, prints, 1233)
    bottoms = {item.diff.bottom for item in placed}
    assert len(bottoms) == 1 and abs(bottoms.pop() - 1233) <= layers.GRID
    for item in placed:
        assert item.x % layers.GRID == 0 and item.y % layers.GRID == 0


def test_slot_needs_one_net_per_strip():
    with pytest.raises(ValueError):
        Slot("A", Device("nfet_01v8", 2.0, 1.0, 2), "G", ["S", "D"])


@pytest.mark.parametrize("name", ["wp_pair_n", "wp_wilson_n"])
def test_everything_on_the_grid(built, name):
    layout = db.Layout()
    layout.read(str(built[name]))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                box = shape.bbox()
                assert all(v % layers.GRID == 0 for v in (box.left, box.bottom, box.right, box.top)), (name, shape)
    for instance in layout.top_cell().each_inst():
        assert instance.trans.disp.x % layers.GRID == 0 and instance.trans.disp.y % layers.GRID == 0


@pytest.mark.parametrize("name", ["wp_pair_n", "wp_wilson_n"])
def test_ring_is_closed_around_every_device(built, name):
    taps = region(built[name], layers.TAP)
    assert taps.count() == 1
    holes = taps.holes()
    assert holes.count() == 1
    diffusion = region(built[name], layers.DIFF)
    assert (diffusion - holes).is_empty()


def test_ring_with_a_gap_is_open():
    shapes = route.Shapes()
    ring.tap_ring(shapes, db.Box(0, 0, 5000, 4000), "VSS")
    taps = [box for layer, box, _ in shapes.boxes if layer == layers.TAP]
    assert db.Region(taps).merged().holes().count() == 1
    cut = db.Region(taps) - db.Region(db.Box(2000, -1000, 2005, 0))
    assert cut.merged().holes().count() == 0
