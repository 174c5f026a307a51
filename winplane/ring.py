"""Closed tap rings: p+ in the substrate, n+ in an n-well."""

import klayout.db as db

from winplane import layers

LI_WIDTH = 230
MET1_WIDTH = layers.MCON_SIZE + 2 * layers.MET1_MCON_END     # 290
MCON_PITCH = layers.MCON_SIZE + layers.MCON_SPACE            # 360
LICON_PITCH = layers.LICON_SIZE + layers.LICON_SPACE         # 340


def frame(inner, width):
    """Four boxes that close a ring of the given width around inner."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _cuts(center, size, pitch):
    """Square cuts along the centre line of a ring, corners left out.

    The step is kept a little over pitch so that snapping to the grid never brings two cuts too close.
    A cut in a corner would have its li1 or met1 end enclosure on no side, so corners stay empty.
    """
    half = size // 2
    points = set()
    for (x0, y0), (x1, y1) in [((center.left, center.bottom), (center.right, center.bottom)),
                               ((center.left, center.top), (center.right, center.top)),
                               ((center.left, center.bottom), (center.left, center.top)),
                               ((center.right, center.bottom), (center.right, center.top))]:
        length = max(x1 - x0, y1 - y0)
        count = max(1, length // (pitch + 2 * layers.GRID))
        step = length / count
        for k in range(1, count):
            t = round(k * step / layers.GRID) * layers.GRID
            points.add((x0 + t, y0) if y0 == y1 else (x0, y0 + t))
    return [db.Box(x - half, y - half, x + half, y + half) for x, y in sorted(points)]


def tap_ring(shapes, inner, net, kind="p"):
    """Draws a tap ring whose diffusion begins at inner; returns the box of its centre line."""
    half = layers.TAP_WIDTH // 2
    center = inner.enlarged(half, half)
    implant = layers.PSDM if kind == "p" else layers.NSDM
    for box in frame(inner, layers.TAP_WIDTH):
        shapes.add(layers.TAP, box, net)
    enclosure = layers.IMPLANT_ENCLOSURE
    for box in frame(inner.enlarged(-enclosure, -enclosure), layers.TAP_WIDTH + 2 * enclosure):
        shapes.add(implant, box, net)
    if kind == "n":
        well = layers.NWELL_TAP_ENCLOSURE
        for box in frame(inner.enlarged(-well, -well), layers.TAP_WIDTH + 2 * well):
            shapes.add(layers.NWELL, box, net)
    li_inner = center.enlarged(-LI_WIDTH // 2, -LI_WIDTH // 2)
    for box in frame(li_inner, LI_WIDTH):
        shapes.add(layers.LI, box, net)
    m1_inner = center.enlarged(-MET1_WIDTH // 2, -MET1_WIDTH // 2)
    for box in frame(m1_inner, MET1_WIDTH):
        shapes.add(layers.MET1, box, net)
    for box in _cuts(center, layers.LICON_SIZE, LICON_PITCH):
        shapes.add(layers.LICON, box, net)
    for box in _cuts(center, layers.MCON_SIZE, MCON_PITCH):
        shapes.add(layers.MCON, box, net)
    return center
