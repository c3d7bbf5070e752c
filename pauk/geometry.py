import math

import klayout.db as db

from pauk import layers

GRID = 0.005

# CUT RULES: size, space, lower enclosure, upper enclosure
CUTS = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x1, y1, x2, y2, datatype=None):
    target = getattr(cell, "cell", cell)
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    target.shapes(layers.index(target.layout(), layer, datatype)).insert(box)
    return box


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def band(cell, layer, inner, width):
    """A closed band of the given width around the box inner."""
    outer = inner.enlarged(width, width)
    rect(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom)
    rect(cell, layer, outer.left, inner.top, outer.right, outer.top)
    rect(cell, layer, outer.left, inner.bottom, inner.left, inner.top)
    rect(cell, layer, inner.right, inner.bottom, outer.right, inner.top)


def cut_positions(start, stop, size, space):
    count = int(math.floor((stop - start + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    # snapped once, because a first cut on a half grid step rounds either way along the row and leaves
    # one space 5 nm short, which TopVia1, drawn at TV1.b, cannot take
    first = snap(start + (stop - start - used) / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def cuts(cell, cut, x1, y1, x2, y2, enclosure):
    size, space = CUTS[cut][0], CUTS[cut][1]
    xs = cut_positions(x1 + enclosure, x2 - enclosure, size, space)
    ys = cut_positions(y1 + enclosure, y2 - enclosure, size, space)
    if not xs or not ys:
        raise ValueError(f"no {cut} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    for x in xs:
        for y in ys:
            rect(cell, cut, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    # metal on every level from bottom to top, with a cut array between each pair
    names = layers.METALS
    low, high = names.index(bottom), names.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top}")
    for level in range(low, high + 1):
        rect(cell, names[level], x1, y1, x2, y2)
    for level in range(low, high):
        cut = layers.VIAS[(names[level], names[level + 1])]
        enclosure = max(CUTS[cut][2], CUTS[cut][3])
        cuts(cell, cut, x1, y1, x2, y2, enclosure)
