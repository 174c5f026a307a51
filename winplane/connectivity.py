"""Flat extraction of MOS gates, tap rings and the nets that join them, from a finished cell."""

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
    polarity: str = "n"


@dataclass
class Extraction:
    name: str
    ring: Net
    gates: list


def _net(net):
    return Net(net.cluster_id, net.name or net.expanded_name())


def read(gds_path):
    """Reads a GDS with exactly one top cell; returns (layout, top cell)."""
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


class Netlist:
    """Gates and tap nets of a layout, extracted flat from its top cell."""

    def __init__(self, layout, top):
        self.name = top.name

        # Gate shapes of devices drawn in subcells came back empty from shapes_of_terminal, so we
        # extract from a flattened copy.
        layout = layout.dup()
        top = layout.cell(self.name)
        top.flatten(-1, True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n

        def polygons(layer):
            return l2n.make_polygon_layer(layout.layer(*layer), f"{layer[0]}/{layer[1]}")

        def texts(layer):
            return l2n.make_text_layer(layout.layer(*layer), f"{layer[0]}/{layer[1]}")

        # derived layers
        diff, tap, poly = polygons(layers.DIFF), polygons(layers.TAP), polygons(layers.POLY)
        nsdm, psdm, nwell = polygons(layers.NSDM), polygons(layers.PSDM), polygons(layers.NWELL)
        ndiff, pdiff = diff & nsdm, diff & psdm
        self.ptap, self.ntap = tap & psdm, tap & nsdm
        regions = {"ngate": ndiff & poly, "nsd": ndiff - poly, "pgate": pdiff & poly, "psd": pdiff - poly,
                   "ptap": self.ptap, "ntap": self.ntap}
        for name, region in regions.items():
            l2n.register(region, name)

        # rings: p+ tap outside any n-well, n+ tap inside one
        self.rings = {"p": (self.ptap - nwell).merged(), "n": (self.ntap & nwell).merged()}
        self.nwell = nwell.merged()

        for kind in ("n", "p"):
            extractor = db.DeviceExtractorMOS3Transistor(f"{kind.upper()}MOS")
            l2n.extract_devices(extractor, {"SD": regions[f"{kind}sd"], "G": regions[f"{kind}gate"], "P": poly})

        # contacts and vias up to met2, with n+ taps joined to their well
        licon, li, mcon = polygons(layers.LICON), polygons(layers.LI), polygons(layers.MCON)
        self.tap_contacts = (licon & tap).interacting(li)
        met1, via1, met2 = polygons(layers.MET1), polygons(layers.VIA1), polygons(layers.MET2)
        lower = [regions["nsd"], regions["psd"], self.ptap, self.ntap, poly]
        for region in (*lower, nwell, licon, li, mcon, met1, via1, met2):
            l2n.connect(region)
        for region in lower:
            l2n.connect(region, licon)
        l2n.connect(self.ntap, nwell)
        for below, above in [(licon, li), (li, mcon), (mcon, met1), (met1, via1), (via1, met2)]:
            l2n.connect(below, above)

        # labels name the nets
        for metal, label in [(li, layers.LI_LABEL), (met1, layers.MET1_LABEL), (met2, layers.MET2_LABEL)]:
            l2n.connect(metal, texts(label))

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)

        gates = []
        for device in self.circuit.each_device():
            kind = device.device_class().name[0].lower()
            terminals = {name: device.device_class().terminal_id(name) for name in ("G", "S", "D")}
            shapes = l2n.shapes_of_terminal(device.terminal_ref(terminals["G"]))
            box = shapes[l2n.layer_of(poly)].bbox()
            nets = (_net(device.net_for_terminal(terminals[name])) for name in ("G", "S", "D"))
            gates.append(Gate(box, *nets, kind))
        self.gates = sorted(gates, key=lambda item: (item.box.bottom, item.box.left))

    def tap_nets(self, tap):
        """Nets that have shapes on the p+ or n+ tap layer (tap is "p" or "n")."""
        layer = self.ptap if tap == "p" else self.ntap
        return [net for net in self.circuit.each_net() if not self.l2n.shapes_of_net(net, layer, True).is_empty()]

    def net_of_ring(self, tap, polygon):
        """The net of the tap ring drawn as polygon."""
        layer = self.ptap if tap == "p" else self.ntap
        probe = db.Region(polygon)
        for net in self.circuit.each_net():
            if not self.l2n.shapes_of_net(net, layer, True).interacting(probe).is_empty():
                return _net(net)
        raise ValueError(f"{self.name}: the {tap}+ ring at {polygon.bbox()} is on no net")


def extract(gds_path):
    """Gates of a cell and the net of its one p+ tap."""
    cell = Netlist(*read(gds_path))
    rings = cell.tap_nets("p")
    if not rings:
        raise ValueError(f"{cell.name}: no p+ tap")
    if len(rings) > 1:
        raise ValueError(f"{cell.name}: the p+ tap is on {len(rings)} nets")
    return Extraction(cell.name, _net(rings[0]), cell.gates)


def row_end_gates(gates):
    """Groups gates whose vertical extents overlap into rows, bottom first, and returns each row's
    (leftmost, rightmost) gate."""
    return [(min(row, key=lambda item: item.box.left), max(row, key=lambda item: item.box.right))
            for row in rows(gates)]


def rows(gates):
    """Gates grouped into rows by overlapping vertical extent, bottom row first."""
    found = []
    for gate in sorted(gates, key=lambda item: item.box.bottom):
        if found and gate.box.bottom < found[-1]["top"]:
            found[-1]["gates"].append(gate)
            found[-1]["top"] = max(found[-1]["top"], gate.box.top)
        else:
            found.append({"top": gate.box.top, "gates": [gate]})
    return [row["gates"] for row in found]
