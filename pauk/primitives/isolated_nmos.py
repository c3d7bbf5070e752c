import klayout.db as db

from pauk import layers
from pauk.cell import Cell, number_name, plain_numbers, require, require_size
from pauk.geometry import band, cut_positions, rect, snap
from pauk.primitives.guard_ring import CONT, TIE_EXTENSION
from pauk.primitives.mos import check as check_mos, mos

# LAYOUT RULES, SECTIONS 6.5 (nmosi), 5.1 (NWell) AND 7.2 (LU)
NBULAY_ENCLOSURE = 1.24   # nmosi.b, of the iso-p-well Activ
NWELL_SPACE = 0.60        # nmosi.c asks 0.39
RING_MINIMUM = 0.62       # nmosi.d
TIE_ENCLOSURE = 0.24      # NW.e
CONTACTED_TIE = 0.30      # a Cont with its Activ enclosure
TAP_AREA = 50.0           # um2 of isolated p-well for each p-well contact (note 4)
ISOLATION_MARGIN = 1.60   # half of NBL.c, between nBuLay regions on other nets
RING_MAXIMUM = snap(CONT + 2 * TIE_EXTENSION + 2 * TIE_ENCLOSURE)   # the tie's one Cont row keeps LU.d


def ring_minimum():
    return max(RING_MINIMUM, CONTACTED_TIE + 2 * TIE_ENCLOSURE)


def check(w, l, fingers, ring_width):
    check_mos("nmos", w, l, fingers)
    require_size("ring_width", ring_width, ring_minimum(), RING_MAXIMUM)


def activ_box(cell):
    region = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "Activ")))
    return region.bbox().to_dtype(cell.layout.dbu)


def tap_count(cell):
    # note 4 asks one p-well contact per 50 um2, so the contacts on p+ Activ are counted
    implant = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "pSD")))
    activ = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "Activ")))
    contacts = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "Cont")))
    return contacts.inside(activ & implant).count()


def ring_contacts(cell, box, width):
    # one row of Cont along the middle of each side of an Activ ring
    size = 0.16
    offset = (width - size) / 2
    outer = box.enlarged(width, width)
    for y in (outer.bottom + offset, box.top + offset):
        for x in cut_positions(outer.left + 0.07, outer.right - 0.07, size, 0.20):
            rect(cell, "Cont", x, y, x + size, y + size)
    for x in (outer.left + offset, box.right + offset):
        for y in cut_positions(box.bottom + 0.20, box.top - 0.20, size, 0.20):
            rect(cell, "Cont", x, y, x + size, y + size)


@plain_numbers
def isolate(inner, name, width=1.0):
    """Put an NMOS cell into a p-well isolated by nBuLay with its NWell ring, tied to pin VDD."""
    require_size("ring_width", width, ring_minimum(), RING_MAXIMUM)
    layout = inner.layout
    cell = Cell(layout, name, inner.pins + ["VDD"])
    nets = {pin: pin for pin in inner.pins}
    ports = cell.place(inner, db.DTrans(), "I", nets)
    for pin, found in ports.items():
        for port in found:
            cell.add_port(pin, port.layer, port.box)

    activ = activ_box(inner)
    area = activ.enlarged(NWELL_SPACE, NWELL_SPACE).area()
    taps = tap_count(inner)
    require(taps >= 1 and area / taps <= TAP_AREA, "isolated p-well area per p-well contact", round(area / max(taps, 1), 1),
            f"at most {TAP_AREA} um2")

    space = snap(max(NWELL_SPACE, NBULAY_ENCLOSURE - width))
    inside = db.DBox(snap(activ.left - space), snap(activ.bottom - space), snap(activ.right + space), snap(activ.top + space))
    outside = inside.enlarged(width, width)
    rect(cell, "nBuLay", outside.left, outside.bottom, outside.right, outside.top)
    band(cell, "NWell", inside, width)

    tie = snap(width - 2 * TIE_ENCLOSURE)
    tie_inner = inside.enlarged(TIE_ENCLOSURE, TIE_ENCLOSURE)
    band(cell, "Activ", tie_inner, tie)
    band(cell, "Metal1", tie_inner, tie)
    ring_contacts(cell, tie_inner, tie)
    tie_outer = tie_inner.enlarged(tie, tie)
    cell.add_port("VDD", "Metal1", db.DBox(tie_outer.left, tie_outer.bottom, tie_outer.right, tie_inner.bottom))
    cell.ring = {"inside": inside, "outside": outside}
    cell.boundary = outside.enlarged(ISOLATION_MARGIN, ISOLATION_MARGIN)
    cell.body = None
    return cell


@plain_numbers
def isolated_nmos(layout, w=1.0, l=0.13, fingers=1, ring_width=1.0, name=None):
    check(w, l, fingers, ring_width)
    device = mos(layout, "nmos", w, l, fingers)
    return isolate(device, name or f"isolated_nmos_w{number_name(w)}_l{number_name(l)}_f{fingers}_r{number_name(ring_width)}",
                   ring_width)
