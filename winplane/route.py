"""Straps, vias and pin labels on li1, met1 and met2."""

import klayout.db as db

from winplane import layers

HALF_VIA = layers.VIA1_SIZE // 2
HALF_TRACK = layers.TRACK_WIDTH // 2
HALF_STUB = layers.STUB_WIDTH // 2
VIA_REACH = HALF_VIA + layers.MET1_VIA1_END          # 160


class Shapes:
    """Boxes to draw, by layer, with the net each belongs to."""

    def __init__(self):
        self.boxes = []     # (layer, box, net)
        self.labels = []    # (layer, text, x, y)

    def add(self, layer, box, net=None):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty box on {layer} for {net}")
        self.boxes.append((layer, box, net))
        return box

    def label(self, layer, text, x, y):
        self.labels.append((layers.LABELS[layer], text, x, y))

    def bbox(self, only=None):
        box = db.Box()
        for layer, shape, _ in self.boxes:
            if only is None or layer in only:
                box += shape
        return box

    def draw(self, layout, cell):
        for layer, box, _ in self.boxes:
            cell.shapes(layout.layer(*layer)).insert(box)
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def via1(shapes, x, y, net=None):
    shapes.add(layers.VIA1, db.Box(x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), net)


def track(shapes, net, y, x_from, x_to):
    """A horizontal met2 track reaching past the outermost vias by the end enclosure."""
    left, right = min(x_from, x_to), max(x_from, x_to)
    return shapes.add(layers.MET2, db.Box(left - VIA_REACH, y - HALF_TRACK, right + VIA_REACH, y + HALF_TRACK), net)


def column(shapes, net, x, y_from, y_to):
    """A vertical met1 strap reaching past the outermost vias by the end enclosure."""
    low, high = min(y_from, y_to), max(y_from, y_to)
    return shapes.add(layers.MET1, db.Box(x - HALF_STUB, low - VIA_REACH, x + HALF_STUB, high + VIA_REACH), net)


def stub(shapes, net, x, y_from, y_to):
    """A vertical met1 stub from a device terminal to a track, ending past the via."""
    if y_to < y_from:
        return shapes.add(layers.MET1, db.Box(x - HALF_STUB, y_to - VIA_REACH, x + HALF_STUB, y_from), net)
    return shapes.add(layers.MET1, db.Box(x - HALF_STUB, y_from, x + HALF_STUB, y_to + VIA_REACH), net)
