"""Release 1 generators: matched groups in rows, wired on channels and closed by a tap ring."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from winplane import layers, magic, place, ring, route
from winplane.magic import Device
from winplane.place import Slot

P = layers.TRACK_PITCH


@dataclass
class Group:
    """Devices that must match, with the dummies that close their rows."""

    name: str
    polarity: str
    devices: list
    dummies: list


@dataclass
class Plan:
    name: str
    rows: list                  # lists of Slot, bottom row first
    ports: list
    ring_net: str
    groups: list
    well: bool = False          # p-channel rows in one n-well, tied by an n+ ring on ring_net
    outer_ring: str = ""        # net of a p+ ring in the substrate around the well
    notes: dict = field(default_factory=dict)


def dummy(name, device, net):
    """A single-finger dummy with every terminal on net."""
    return Slot(name, Device(device.kind, device.w, device.l, 1), net, [net, net], dummy=True)


def load_devices(layout, devices, cache=magic.CACHE):
    """Draws the devices (or takes them from the cache) and copies each into layout once."""
    paths = magic.draw(devices, cache)
    cells, prints = {}, {}
    for device, path in paths.items():
        source = db.Layout()
        source.read(str(path))
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise ValueError(f"{path}: database unit {source.dbu} is not {layout.dbu}")
        top = source.cell(device.cell_name)
        cell = layout.create_cell(device.cell_name)
        cell.copy_tree(top)
        cells[device] = cell
        prints[device] = place.footprint(layout, cell)
    return cells, prints


def _channels(row):
    bottom = list(dict.fromkeys(net for slot in row if not slot.dummy for net in slot.strips))
    top = list(dict.fromkeys(slot.gate for slot in row if not slot.dummy))
    return bottom, top


def _gate_bars(placed):
    """Runs of neighbouring gate pads on one net, dummies excluded."""
    bars = []
    for item in placed:
        for net, _, metal in item.pads():
            if item.slot.dummy:
                bars.append(None)
                continue
            if bars and bars[-1] is not None and bars[-1][0] == net:
                bars[-1] = (net, bars[-1][1] + metal)
            else:
                bars.append((net, metal))
    return [bar for bar in bars if bar is not None]


def _tie_dummy(shapes, item, ring_net, outer_left):
    """Joins a dummy's gate pad to both of its strips on li1, and widens its lone met1 pad to the
    minimum area where a short gate leaves it too small."""
    strips = item.strips()
    _, pad, _ = item.pads()[0]
    _, _, metal = item.pads()[0]
    if metal.width() * metal.height() < layers.MET1_MIN_AREA:
        grow = layers.snap(layers.MET1_MIN_AREA / metal.height() / 2 - metal.width() / 2 + layers.GRID)
        shapes.add(layers.MET1, metal.enlarged(grow, 0), ring_net)
    outer = strips[0][1] if outer_left else strips[-1][1]
    inner = strips[-1][1] if outer_left else strips[0][1]
    low = outer.top - 200
    if outer_left:
        shapes.add(layers.LI, db.Box(outer.left, low, pad.right, pad.top), ring_net)
        shapes.add(layers.LI, db.Box(pad.left, low, inner.right, inner.top), ring_net)
    else:
        shapes.add(layers.LI, db.Box(pad.left, low, outer.right, pad.top), ring_net)
        shapes.add(layers.LI, db.Box(inner.left, low, pad.right, inner.top), ring_net)
    return outer


def assemble(plan, out_dir="build/gds", cache=magic.CACHE):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(plan.name)
    cells, prints = load_devices(layout, [slot.device for row in plan.rows for slot in row], cache)
    shapes = route.Shapes()

    # rows and their channels
    rows, channels = [], []
    cursor = 0
    for row in plan.rows:
        widths = {slot.device.w for slot in row}
        if len(widths) != 1:
            raise ValueError(f"{plan.name}: a row mixes finger widths {sorted(widths)}")
        bottom, top_nets = _channels(row)
        tracks = {net: cursor + P // 2 + k * P for k, net in enumerate(reversed(bottom))}
        diff_bottom = cursor + len(bottom) * P + 100
        placed = place.place_row(row, prints, diff_bottom)
        pad_top = max(metal.top for item in placed for _, _, metal in item.pads())
        gates = {net: pad_top + 300 + k * P for k, net in enumerate(top_nets)}
        cursor = pad_top + 300 + max(len(top_nets) - 1, 0) * P + P // 2 + 300
        rows.append(placed)
        channels.append((tracks, gates))

    # centre the rows on each other
    widest = max(row[-1].diff.right - row[0].diff.left for row in rows)
    for placed in rows:
        shift = layers.snap((widest - (placed[-1].diff.right - placed[0].diff.left)) / 2 - placed[0].diff.left)
        for item in placed:
            item.x += shift

    # device instances, with one implant over each row so that gaps between diffusions close
    for placed in rows:
        implant = db.Box()
        for item in placed:
            instance = top.insert(db.CellInstArray(cells[item.slot.device].cell_index(), db.Trans(item.x, item.y)))
            instance.set_property(layers.DEVICE_PROPERTY, item.slot.name)
            implant += item.moved(item.print_.implant)
        layer = layers.NSDM if placed[0].slot.device.kind == "nfet_01v8" else layers.PSDM
        shapes.add(layer, implant)

    # strips down to their tracks, gates up to theirs
    taps = {}   # (net, track y) -> via xs
    for placed, (tracks, gates) in zip(rows, channels):
        seen = set()
        for item in placed:
            for net, _, metal in item.strips():
                x = metal.center().x
                if item.slot.dummy or x in seen:
                    continue
                seen.add(x)
                y = tracks[net]
                route.stub(shapes, net, x, metal.bottom + 100, y)
                route.via1(shapes, x, y, net)
                taps.setdefault((net, y), []).append(x)
        for net, bar in _gate_bars(placed):
            shapes.add(layers.MET1, bar, net)
            x = layers.snap(bar.center().x)
            y = gates[net]
            route.stub(shapes, net, x, bar.bottom, y)
            route.via1(shapes, x, y, net)
            taps.setdefault((net, y), []).append(x)
        for net, y in [*tracks.items(), *gates.items()]:
            taps.setdefault((net, y), [])

    # dummy ties
    jumpers = []
    for placed in rows:
        for index, item in enumerate(placed):
            if item.slot.dummy:
                outer = _tie_dummy(shapes, item, plan.ring_net, outer_left=index < len(placed) / 2)
                jumpers.append((outer, index < len(placed) / 2))

    # columns join a net's tracks across channels
    devices_box = db.Box()
    for placed in rows:
        for item in placed:
            devices_box += item.bbox
    nets = {}
    for (net, y) in taps:
        nets.setdefault(net, []).append(y)
    joined = [net for net, ys in nets.items() if len(ys) > 1 and net != plan.ring_net]
    columns = {net: devices_box.left - 400 - k * P for k, net in enumerate(joined)}
    for net, x in columns.items():
        ys = sorted(nets[net])
        route.column(shapes, net, x, ys[0], ys[-1])
        for y in ys:
            route.via1(shapes, x, y, net)
            taps[(net, y)].append(x)

    # ring around everything drawn so far
    keepout = devices_box + shapes.bbox()
    inner = keepout.enlarged(layers.RING_CLEARANCE, layers.RING_CLEARANCE)
    inner = db.Box(*(layers.snap(v) for v in (inner.left, inner.bottom, inner.right, inner.top)))
    center = ring.tap_ring(shapes, inner, plan.ring_net, "n" if plan.well else "p")
    outer_center = None
    if plan.well:
        well = inner.enlarged(layers.TAP_WIDTH + layers.NWELL_TAP_ENCLOSURE, layers.TAP_WIDTH + layers.NWELL_TAP_ENCLOSURE)
        shapes.add(layers.NWELL, well, plan.ring_net)
        if plan.outer_ring:
            gap = layers.NWELL_SPACE_PTAP
            outer_center = ring.tap_ring(shapes, well.enlarged(gap, gap), plan.outer_ring, "p")
    elif plan.outer_ring:
        raise ValueError(f"{plan.name}: an outer ring is drawn only around a well")
    for (net, y), xs in taps.items():
        if net == plan.ring_net:
            route.via1(shapes, center.left, y, net)
            xs.append(center.left)
    for outer, left in jumpers:
        y = outer.center().y
        x_end = center.left if left else center.right
        x_from = outer.left if left else outer.right
        shapes.add(layers.LI, db.Box(min(x_end, x_from), y - 115, max(x_end, x_from), y + 115), plan.ring_net)

    # tracks
    first = {}
    for (net, y), xs in sorted(taps.items(), key=lambda item: item[0][1]):
        if not xs:
            raise ValueError(f"{plan.name}: track {net} at y={y} connects nothing")
        box = route.track(shapes, net, y, min(xs), max(xs))
        first.setdefault(net, box)

    # labels
    for port in plan.ports:
        if port == plan.ring_net:
            shapes.label(layers.MET1, port, center.left, center.center().y)
        elif port == plan.outer_ring:
            shapes.label(layers.MET1, port, outer_center.left, outer_center.center().y)
        elif port in first:
            box = first[port]
            shapes.label(layers.MET2, port, box.center().x, box.center().y)
        else:
            raise ValueError(f"{plan.name}: port {port} is on no track")

    shapes.draw(layout, top)
    origin = top.bbox()
    top.transform(db.Trans(-origin.left, -origin.bottom))

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / f"{plan.name}.gds"))
    groups = [{"name": g.name, "polarity": g.polarity, "devices": g.devices, "dummies": g.dummies,
               "ring": plan.ring_net} for g in plan.groups]
    (out / f"{plan.name}.json").write_text(json.dumps({"cell": plan.name, "groups": groups, **plan.notes}, indent=2) + "\n")
    return out / f"{plan.name}.gds"


def _pair_row(unit, dummy_net):
    """A B B A in units of two fingers, so that S lies next to each end dummy."""
    return [
        dummy("DL", unit, dummy_net),
        Slot("MA", unit, "GA", ["S", "DA", "S"]),
        Slot("MB", unit, "GB", ["S", "DB", "S"]),
        Slot("MB", unit, "GB", ["S", "DB", "S"]),
        Slot("MA", unit, "GA", ["S", "DA", "S"]),
        dummy("DR", unit, dummy_net),
    ]


def pair_n(name="wp_pair_n", w=2.0, l=1.0):
    """An n-channel pair with end dummies on VSS, each on its own diffusion because S is not VSS."""
    row = _pair_row(Device("nfet_01v8", w, l, 2), "VSS")
    groups = [Group("pair", "n", ["MA", "MB"], ["DL", "DR"])]
    return Plan(name, [row], ["DA", "DB", "GA", "GB", "S", "VSS"], "VSS", groups)


def wilson_n(name="wp_wilson_n", w=2.0, l=1.0):
    """The four-transistor n-channel Wilson mirror with a 1:2 ratio, mirror row below, cascodes above.

    Every device is made of equal two-finger units, because the kit's corner models shift a device by
    its drawn width, and a 1:2 ratio drawn as W and 2W would move by up to 2 % at ss and ff.
    """
    unit = Device("nfet_01v8", w, l, 2)
    mirror = [
        dummy("DML", unit, "VSS"),
        Slot("M2", unit, "GATE", ["VSS", "GATE", "VSS"]),
        Slot("M1", unit, "GATE", ["VSS", "MID", "VSS"]),
        Slot("M2", unit, "GATE", ["VSS", "GATE", "VSS"]),
        dummy("DMR", unit, "VSS"),
    ]
    cascode = [
        dummy("DCL", unit, "VSS"),
        Slot("M3", unit, "IIN", ["GATE", "IOUT", "GATE"]),
        Slot("M3", unit, "IIN", ["GATE", "IOUT", "GATE"]),
        Slot("M4", unit, "IIN", ["MID", "IIN", "MID"]),
        dummy("DCR", unit, "VSS"),
    ]
    groups = [Group("mirror", "n", ["M1", "M2"], ["DML", "DMR"]),
              Group("cascode", "n", ["M3", "M4"], ["DCL", "DCR"])]
    return Plan(name, [mirror, cascode], ["IIN", "IOUT", "VSS"], "VSS", groups)


def pair_p(name="wp_pair_p", w=2.0, l=1.0):
    """A p-channel pair in an n-well floated on S. The dummies and the n+ ring sit on S, so no p+
    diffusion in the well can forward-bias into it, and a p+ ring to VSS closes the well. The
    dummies share the pair's S diffusion."""
    row = _pair_row(Device("pfet_01v8", w, l, 2), "S")
    groups = [Group("pair", "p", ["MA", "MB"], ["DL", "DR"])]
    return Plan(name, [row], ["DA", "DB", "GA", "GB", "S", "VSS"], "S", groups, well=True, outer_ring="VSS")


def mirror_n(name="wp_mirror_n", w=2.0, l=1.0):
    """An n-channel 1:2 mirror, the output's two units on either side of the diode-connected input."""
    unit = Device("nfet_01v8", w, l, 2)
    row = [
        dummy("DL", unit, "VSS"),
        Slot("M2", unit, "IIN", ["VSS", "IOUT", "VSS"]),
        Slot("M1", unit, "IIN", ["VSS", "IIN", "VSS"]),
        Slot("M2", unit, "IIN", ["VSS", "IOUT", "VSS"]),
        dummy("DR", unit, "VSS"),
    ]
    groups = [Group("mirror", "n", ["M1", "M2"], ["DL", "DR"])]
    return Plan(name, [row], ["IIN", "IOUT", "VSS"], "VSS", groups)


def cascode_p(name="wp_cascode_p", w=2.0, l=2.0):
    """A p-channel cascode source in an n-well on VDD: the current source below, its cascode above."""
    unit = Device("pfet_01v8", w, l, 2)
    source = [dummy("DBL", unit, "VDD"), Slot("MB", unit, "VB", ["VDD", "MID", "VDD"]), dummy("DBR", unit, "VDD")]
    cascode = [dummy("DCL", unit, "VDD"), Slot("MC", unit, "VBC", ["MID", "OUT", "MID"]), dummy("DCR", unit, "VDD")]
    groups = [Group("source", "p", ["MB"], ["DBL", "DBR"]),
              Group("cascode", "p", ["MC"], ["DCL", "DCR"])]
    return Plan(name, [source, cascode], ["OUT", "VB", "VBC", "VDD"], "VDD", groups, well=True)


def switch_n(name="wp_switch_n", w=1.0, l=0.15):
    """An n-channel switch with a half-width dummy on the held side B, driven by the complement clock.

    The switch is two one-finger halves. At the minimum length the gate pads are wider than the
    finger pitch, so every device here stands on its own diffusion.
    """
    unit = Device("nfet_01v8", w, l, 1)
    row = [
        dummy("DL", unit, "VSS"),
        Slot("MS", unit, "CK", ["B", "A"]),
        Slot("MS", unit, "CK", ["A", "B"]),
        Slot("MD", unit, "CKB", ["B", "B"]),
        dummy("DR", unit, "VSS"),
    ]
    groups = [Group("switch", "n", ["MS", "MD"], ["DL", "DR"])]
    return Plan(name, [row], ["A", "B", "CK", "CKB", "VSS"], "VSS", groups)


# mirrors of the four tiles, bottom left first
QUADRANTS = [(0, 0, False, False), (1, 0, True, False), (0, 1, False, True), (1, 1, True, True)]


def array_2x2(name, tile_plan, out_dir="build/gds", cache=magic.CACHE):
    """A tile abutted to itself in all four mirrors, with the tap rings of neighbours laid on each other.

    The tile is kept as one subcell without labels; its ports are labelled again in the top cell with
    the tile's index (DA0 ... S3), except the ring's net, which every tile shares.
    """
    tile_path = assemble(tile_plan, Path(out_dir) / f"{name}_tile", cache)
    tile_groups = json.loads(tile_path.with_suffix(".json").read_text())["groups"]

    layout = db.Layout()
    layout.dbu = 0.001
    source = db.Layout()
    source.read(str(tile_path))
    tile = layout.create_cell(f"{name}_tile")
    tile.copy_tree(source.cell(tile_plan.name))
    labels = []
    for layer in layers.LABELS.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        labels += [(layer, shape.text) for shape in tile.shapes(index).each() if shape.is_text()]
        tile.shapes(index).clear()

    # pitch from the tap ring, so that neighbours share it
    tap = db.Region(tile.begin_shapes_rec(layout.layer(*layers.TAP))).bbox()
    top = layout.create_cell(name)
    groups = []
    for index, (column, row, mirror_x, mirror_y) in enumerate(QUADRANTS):
        if mirror_x and mirror_y:
            trans = db.Trans(db.Trans.R180, 2 * tap.right - layers.TAP_WIDTH, 2 * tap.top - layers.TAP_WIDTH)
        elif mirror_x:
            trans = db.Trans(db.Trans.M90, 2 * tap.right - layers.TAP_WIDTH, 0)
        elif mirror_y:
            trans = db.Trans(db.Trans.M0, 0, 2 * tap.top - layers.TAP_WIDTH)
        else:
            trans = db.Trans()
        instance = top.insert(db.CellInstArray(tile.cell_index(), trans))
        instance.set_property(layers.DEVICE_PROPERTY, f"X{index}")
        for layer, text in labels:
            port = text.string if text.string == tile_plan.ring_net else f"{text.string}{index}"
            if index and port == tile_plan.ring_net:
                continue
            top.shapes(layout.layer(*layer)).insert(db.Text(port, trans * text.trans))
        for group in tile_groups:
            groups.append({**group, "name": f"X{index}/{group['name']}",
                           "devices": [f"X{index}/{device}" for device in group["devices"]],
                           "dummies": [f"X{index}/{device}" for device in group["dummies"]]})

    origin = top.bbox()
    top.transform(db.Trans(-origin.left, -origin.bottom))
    out = Path(out_dir)
    layout.write(str(out / f"{name}.gds"))
    (out / f"{name}.json").write_text(json.dumps({"cell": name, "groups": groups,
                                                  "pitch_um": [(tap.width() - layers.TAP_WIDTH) / 1000,
                                                               (tap.height() - layers.TAP_WIDTH) / 1000]},
                                                 indent=2) + "\n")
    return out / f"{name}.gds"
