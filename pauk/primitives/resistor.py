import klayout.db as db

from pauk import pcell
from pauk.cell import Cell, number_name, plain_numbers, require_count, require_size
from pauk.geometry import rect, snap
from pauk.primitives.guard_ring import CONT, CONT_ENCLOSURE, CONT_SPACE, PSD_ENCLOSURE, row
from pauk.primitives.mos import strips

# LAYOUT RULES, SECTIONS 6.3 (Rppd), 5.12 (EXTBlock) AND 5.13 (SalBlock)
MINIMUM_WIDTH = 0.50        # Rppd.a, the PCell's Wmin
MINIMUM_LENGTH = 0.50       # Rppd.e, the PCell's Lmin
MAXIMUM_WIDTH = 1000.0      # rppd_maxW of the kit
MAXIMUM_LENGTH = 1000.0     # rppd_maxL of the kit
MAXIMUM_SEGMENTS = 100      # PAUK, as many as the kit's rppd_maxB allows bends
SALBLOCK_OVERHANG = 0.20    # as the PCell draws it, past GatPoly
SEGMENT_GAP = snap(2 * SALBLOCK_OVERHANG + 0.42)   # GatPoly to GatPoly, so the SalBlocks keep Sal.b apart
EXTBLOCK_SPACE = 0.31       # EXTB.c, to the tap's pSD
TAP = snap(CONT + 2 * CONT_ENCLOSURE)
EXTBLOCK = (111, 0)         # not in pauk.layers
ABUTMENT_MARGIN = 0.60      # EXTBlock and a neighbour's pSD keep EXTB.c apart


def check(w, l, segments):
    require_size("w", w, MINIMUM_WIDTH, MAXIMUM_WIDTH)
    require_size("l", l, MINIMUM_LENGTH, MAXIMUM_LENGTH)
    require_count("segments", segments, 1, MAXIMUM_SEGMENTS)


@plain_numbers
def resistor(layout, w=0.5, l=0.5, segments=1, name=None):
    """rppd in straight segments of length l joined in series on Metal1, from PLUS to MINUS, with a p+ substrate tap on B."""
    check(w, l, segments)
    cell = Cell(layout, name or f"resistor_w{number_name(w)}_l{number_name(l)}_s{segments}", ["PLUS", "MINUS", "B"])
    device = pcell.device(layout, "rppd", w=float(w), l=float(l))
    heads = strips(device, "Metal1")
    implant = strips(device, "pSD")
    blocked = db.Region(device.begin_shapes_rec(layout.layer(*EXTBLOCK))).bbox().to_dtype(layout.dbu)
    if len(heads) != 2:
        raise pcell.KitError(f"rppd PCell drew {len(heads)} Metal1 heads")
    bottom, top = sorted(heads, key=lambda box: box[1])
    low = min(box[1] for box in implant)
    high = max(box[3] for box in implant)

    # SEGMENTS
    pitch = snap(w + SEGMENT_GAP)
    nodes = ["PLUS"] + [f"n{i}" for i in range(1, segments)] + ["MINUS"]
    for i in range(segments):
        cell.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(i * pitch, 0)))
        cell.device(f"XR{i + 1} {nodes[i]} {nodes[i + 1]} B rppd w={snap(w):g}u l={snap(l):g}u")

    # SERIES LINKS, ALTERNATELY OVER THE TOP AND UNDER THE BOTTOM
    for i in range(segments - 1):
        head = top if i % 2 == 0 else bottom
        rect(cell, "Metal1", i * pitch + head[0], head[1], (i + 1) * pitch + head[2], head[3])
    last = top if segments % 2 else bottom
    shift = (segments - 1) * pitch
    cell.add_port("PLUS", "Metal1", db.DBox(*bottom))
    cell.add_port("MINUS", "Metal1", db.DBox(shift + last[0], last[1], shift + last[2], last[3]))

    # BODY TAP
    right = snap(blocked.left - EXTBLOCK_SPACE - PSD_ENCLOSURE)
    left = snap(right - TAP)
    tap_bottom, tap_top = snap(low + PSD_ENCLOSURE), snap(high - PSD_ENCLOSURE)
    rect(cell, "Activ", left, tap_bottom, right, tap_top)
    rect(cell, "pSD", left - PSD_ENCLOSURE, low, right + PSD_ENCLOSURE, high)
    rect(cell, "Metal1", left, tap_bottom, right, tap_top)
    for y in row(tap_bottom + CONT_ENCLOSURE, tap_top - CONT_ENCLOSURE, CONT, CONT_SPACE):
        rect(cell, "Cont", left + CONT_ENCLOSURE, y, left + CONT_ENCLOSURE + CONT, y + CONT)
    cell.add_port("B", "Metal1", db.DBox(left, tap_bottom, right, tap_top))
    cell.segments = segments
    cell.boundary = cell.bbox().enlarged(ABUTMENT_MARGIN, ABUTMENT_MARGIN)
    cell.shared = {"B": "substrate"}
    cell.body = "substrate"
    return cell
