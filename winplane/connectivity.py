"""Flat extraction of n-channel gates and the p+ tap ring from a finished cell."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from winplane import layers


@dataclass(frozen=True)
class Net:
    """An extracted net. The id is kept because two unconnected nets can carry the same label."""

    id: int
    name: str


@dataclass(frozen=True)
class Gate:
    box: db.Box     # gate area, in database units
    gate: Net
    source: Net
    drain: Net


@dataclass
class Extraction:
    name: str
    ring: Net
    gates: list


def _net(net):
    return Net(net.cluster_id, net.name or net.expanded_name())


def _read(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def extract(gds_path):
    layout, top = _read(gds_path)
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(layer):
        return l2n.make_polygon_layer(layout.layer(*layer), f"{layer[0]}/{layer[1]}")

    def texts(layer):
        return l2n.make_text_layer(layout.layer(*layer), f"{layer[0]}/{layer[1]}")

    # derived layers
    ndiff = polygons(layers.DIFF) & polygons(layers.NSDM)
    ptap = polygons(layers.TAP) & polygons(layers.PSDM)
    poly = polygons(layers.POLY)
    gate = ndiff & poly
    source_drain = ndiff - poly
    for region, name in [(ptap, "ptap"), (gate, "gate"), (source_drain, "sd")]:
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": source_drain, "G": gate, "P": poly})

    # contacts and vias up to met2
    licon, li, mcon = polygons(layers.LICON), polygons(layers.LI), polygons(layers.MCON)
    met1, via1, met2 = polygons(layers.MET1), polygons(layers.VIA1), polygons(layers.MET2)
    for region in (source_drain, ptap, poly, licon, li, mcon, met1, via1, met2):
        l2n.connect(region)
    for lower in (source_drain, ptap, poly):
        l2n.connect(lower, licon)
    for lower, upper in [(licon, li), (li, mcon), (mcon, met1), (met1, via1), (via1, met2)]:
        l2n.connect(lower, upper)

    # labels name the nets
    for metal, label in [(li, layers.LI_LABEL), (met1, layers.MET1_LABEL), (met2, layers.MET2_LABEL)]:
        l2n.connect(metal, texts(label))

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    rings = [net for net in circuit.each_net() if not l2n.shapes_of_net(net, ptap, True).is_empty()]
    if not rings:
        raise ValueError(f"{top.name}: no p+ tap")
    if len(rings) > 1:
        raise ValueError(f"{top.name}: the p+ tap is on {len(rings)} nets")

    gates = []
    for device in circuit.each_device():
        terminals = {name: device.device_class().terminal_id(name) for name in ("G", "S", "D")}
        shapes = l2n.shapes_of_terminal(device.terminal_ref(terminals["G"]))
        box = shapes[l2n.layer_of(poly)].bbox()
        gates.append(Gate(box, *(_net(device.net_for_terminal(terminals[name])) for name in ("G", "S", "D"))))
    gates.sort(key=lambda item: (item.box.bottom, item.box.left))
    return Extraction(top.name, _net(rings[0]), gates)


def row_end_gates(gates):
    """Groups gates whose vertical extents overlap into rows, bottom first, and returns each row's
    (leftmost, rightmost) gate."""
    rows = []
    for gate in sorted(gates, key=lambda item: item.box.bottom):
        if rows and gate.box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate.box.top)
        else:
            rows.append({"top": gate.box.top, "gates": [gate]})
    return [(min(row["gates"], key=lambda item: item.box.left), max(row["gates"], key=lambda item: item.box.right))
            for row in rows]
