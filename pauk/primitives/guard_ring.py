import math

import klayout.db as db

from pauk.cell import Cell, ParameterError, number_name, plain_numbers, require, require_size
from pauk.geometry import GRID, band, rect, snap

PINS = {"substrate": "VSS", "nwell": "VDD"}

# LAYOUT RULES, SECTIONS 5.1 (NWell), 5.5 (Activ), 5.10 (pSD), 5.14 (Cont), 5.19 (Via1) AND 7.2 (LU)
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.18           # Cnt.b, a single row
CONT_ENCLOSURE = 0.07       # Cnt.c
VIA = 0.19                  # V1.a
VIA_SPACE = 0.22            # V1.b, a single row
PSD_ENCLOSURE = 0.03        # pSD.c1
NWELL_ENCLOSURE = 0.24      # NW.e
NWELL_NOTCH = 0.62          # NW.b
NEIGHBOUR_WELL_MARGIN = 0.90     # half of NW.b1
NEIGHBOUR_IMPLANT_MARGIN = 0.31  # pSD.b
TIE_EXTENSION = 6.00        # LU.d and LU.d1, tie Activ past its Cont
TIE_REACH = 20.0            # LU.a and LU.b, Activ to its well or substrate tie

RING_MINIMUM = snap(CONT + 2 * CONT_ENCLOSURE)
RING_MAXIMUM = snap(CONT + 2 * TIE_EXTENSION)   # one Cont row across the ring
RING_DEFAULT = 0.50
BOX_MINIMUM = {
    "substrate": 1.00,                                        # room for a device, far above Act.e and pSD.l
    "nwell": snap(NWELL_NOTCH + 2 * NWELL_ENCLOSURE),         # the NWell hole must stay NW.b wide
}
# PAUK ceiling, wide enough to ring the widest mos. The ring's Cont are drawn one by one, some 24 000 at 2 mm a side.
BOX_MAXIMUM = 2000.0
# a ring further out than LU.a and LU.b allow ties no Activ inside it
MARGIN_MAXIMUM = TIE_REACH


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def pitch(width, ring=RING_DEFAULT):
    """Step from one ring to the next so that the two share one side, same Activ, same metal."""
    return snap(width + ring)


def check(kind, width, height, ring):
    if kind not in PINS:
        raise ParameterError(f"kind = {kind} is outside its limit (substrate or nwell)")
    require_size("ring", ring, RING_MINIMUM, RING_MAXIMUM)
    for label, value in (("width", width), ("height", height)):
        require_size(label, value, BOX_MINIMUM[kind], BOX_MAXIMUM)


def row(start, stop, size, space):
    # centred like geometry.cut_positions, but rounded down so that no gap shrinks below space
    count = int(math.floor((stop - start + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + floor_grid((stop - start - used) / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def side_positions(length, ring, size, space):
    """Lower edges of the cuts along one side: one centred in each corner square, the rest between."""
    offset = floor_grid((ring - size) / 2)
    low, high = snap(-ring + offset), snap(length + offset)
    return [low] + row(low + size + space, high - space, size, space) + [high], offset


def ring_cuts(cell, width, height, ring):
    # CONT ON EVERY SIDE
    across, offset = side_positions(width, ring, CONT, CONT_SPACE)
    up, _ = side_positions(height, ring, CONT, CONT_SPACE)
    for x in across:
        for y in (-ring + offset, height + offset):
            rect(cell, "Cont", x, y, x + CONT, y + CONT)
    for y in up[1:-1]:
        for x in (-ring + offset, width + offset):
            rect(cell, "Cont", x, y, x + CONT, y + CONT)

    # VIA1 ROW ON THE BOTTOM SIDE
    across, offset = side_positions(width, ring, VIA, VIA_SPACE)
    y = -ring + offset
    for x in across:
        rect(cell, "Via1", x, y, x + VIA, y + VIA)


@plain_numbers
def guard_ring(layout, kind="substrate", width=1.0, height=1.0, ring=RING_DEFAULT, name=None):
    """Closed tie ring around a clear width x height box whose lower-left corner is the origin.

    The box is bounded by the inner edge of the Activ ring. pSD reaches 0.03 um (pSD.c1) and NWell
    0.24 um (NW.e) into it. Rings of the same kind, height and ring placed pitch(width, ring) apart
    share one side.
    """
    check(kind, width, height, ring)
    pin = PINS[kind]
    cell = Cell(layout, name or f"guard_ring_{kind}_w{number_name(width)}_h{number_name(height)}_r{number_name(ring)}",
                [pin])
    inner = db.DBox(0, 0, snap(width), snap(height))
    outer = inner.enlarged(ring, ring)

    # TIE
    band(cell, "Activ", inner, ring)
    band(cell, "Metal1", inner, ring)
    if kind == "substrate":
        band(cell, "pSD", inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE), ring + 2 * PSD_ENCLOSURE)
    else:
        band(cell, "NWell", inner.enlarged(-NWELL_ENCLOSURE, -NWELL_ENCLOSURE), ring + 2 * NWELL_ENCLOSURE)
    ring_cuts(cell, inner.width(), inner.height(), ring)

    # LANDING ON METAL2
    bottom = db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)
    rect(cell, "Metal2", bottom.left, bottom.bottom, bottom.right, bottom.top)

    cell.add_port(pin, "Metal1", bottom)
    cell.add_port(pin, "Metal2", bottom)
    cell.inner = inner
    cell.outer = outer
    cell.pitch = pitch(width, ring)
    # a neighbour keeps half of NW.b1 from the ring's NWell, and pSD.d from the ring's pSD
    reach = NWELL_ENCLOSURE + NEIGHBOUR_WELL_MARGIN if kind == "nwell" else PSD_ENCLOSURE + NEIGHBOUR_IMPLANT_MARGIN
    cell.boundary = outer.enlarged(reach, reach)
    cell.self_pitch = (pitch(width, ring), pitch(height, ring))
    cell.shared = {pin: "substrate" if kind == "substrate" else "self"}
    return cell


@plain_numbers
def guard_ring_pair(layout, kind="substrate", width=1.0, height=1.0, ring=RING_DEFAULT, name=None):
    """Two equal rings side by side, sharing the right side of the first as the left side of the second."""
    single = guard_ring(layout, kind, width, height, ring)
    pin = PINS[kind]
    cell = Cell(layout, name or f"guard_ring_pair_{kind}_w{number_name(width)}_h{number_name(height)}_r{number_name(ring)}",
                [pin])
    left = cell.place(single, db.DTrans(0, 0), "L", {pin: pin})
    right = cell.place(single, db.DTrans(single.pitch, 0), "R", {pin: pin})
    for port in left[pin] + right[pin]:
        cell.add_port(pin, port.layer, port.box)
    cell.single = single
    return cell


@plain_numbers
def ringed(layout, inner, kind="substrate", ring=RING_DEFAULT, margin=1.0, name=None):
    """A ring around another primitive, whose body pin B becomes the ring's own pin."""
    if kind not in PINS:
        raise ParameterError(f"kind = {kind} is outside its limit (substrate or nwell)")
    require(inner.body == kind, "body of " + inner.name, inner.body, f"tied to the {kind}, as the ring is")
    require_size("margin", margin, 0, MARGIN_MAXIMUM)
    pin = PINS[kind]
    box = inner.bbox()
    width, height = snap(box.width() + 2 * margin), snap(box.height() + 2 * margin)
    around = guard_ring(layout, kind, width, height, ring)
    cell = Cell(layout, name or f"ringed_{kind}_{inner.name}", [p for p in inner.pins if p != "B"] + [pin])
    nets = {p: (pin if p == "B" else p) for p in inner.pins}
    origin = db.DTrans(db.DVector(snap(box.left - margin), snap(box.bottom - margin)))
    for child, mapping, at in ((around, {pin: pin}, origin), (inner, nets, db.DTrans())):
        for found in cell.place(child, at, "R" if child is around else "I", mapping).values():
            for port in found:
                cell.add_port(mapping[port.name], port.layer, port.box)
    if kind == "nwell":
        # the inner well joins the ring, so that the body is the ring's net
        clear = origin * around.inner
        rect(cell, "NWell", clear.left, clear.bottom, clear.right, clear.top)
    cell.boundary = origin * around.boundary
    return cell
