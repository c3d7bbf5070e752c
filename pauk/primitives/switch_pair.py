import klayout.db as db

from pauk.cell import Cell, number_name, plain_numbers
from pauk.geometry import cuts, rect, snap
from pauk.primitives.isolated_nmos import check as check_isolated, isolate
from pauk.primitives.mos import ABUTMENT_MARGIN, mos

GAP = 1.60          # Activ to Activ between the two devices
PAD = (0.50, 0.29)  # Via2 landing along a bar, for the Metal2 and Metal3 minimum areas
WIRE = 0.29


def via2(cell, x, y):
    half_x, half_y = PAD[0] / 2, PAD[1] / 2
    rect(cell, "Metal2", x - half_x, y - half_y, x + half_x, y + half_y)
    rect(cell, "Metal3", x - half_x, y - half_y, x + half_x, y + half_y)
    cuts(cell, "Via2", x - half_x, y - half_y, x + half_x, y + half_y, 0.05)


@plain_numbers
def switch_pair(layout, kind="nmos", w=1.0, l=0.13, fingers=1, name=None):
    """Cross-coupled pair: M1 from N1 to S with its gate on N2, M2 from N2 to S with its gate on N1."""
    device = mos(layout, kind, w, l, fingers)
    cell = Cell(layout, name or f"switch_pair_{kind}_w{number_name(w)}_l{number_name(l)}_f{fingers}", ["N1", "N2", "S", "B"])
    left, right = device.activ
    pitch = snap(right - left + GAP)
    first = cell.place(device, db.DTrans(0, 0), "M1", {"D": "N1", "G": "N2", "S": "S", "B": "B"})
    second = cell.place(device, db.DTrans(pitch, 0), "M2", {"D": "N2", "G": "N1", "S": "S", "B": "B"})
    drain1, gate1, source1, body1 = (first[pin][0].box for pin in ("D", "G", "S", "B"))
    drain2, gate2, source2, body2 = (second[pin][0].box for pin in ("D", "G", "S", "B"))

    # N1: drain of M1 to gate of M2 through the gap
    middle = snap(right + GAP / 2)
    rect(cell, "Metal2", drain1.left, drain1.bottom, middle + PAD[0] / 2, drain1.top)
    rect(cell, "Metal2", middle - PAD[0] / 2, gate2.bottom, gate2.right, gate2.top)
    via2(cell, middle, drain1.center().y)
    via2(cell, middle, gate2.center().y)
    rect(cell, "Metal3", middle - WIRE / 2, drain1.center().y, middle + WIRE / 2, gate2.center().y)

    # N2: gate of M1 to drain of M2 over the top
    outer_left = snap(left - 0.60)
    outer_right = snap(pitch + right + 0.60)
    top = snap(gate1.top + 0.60)
    rect(cell, "Metal2", outer_left - PAD[0] / 2, gate1.bottom, gate1.right, gate1.top)
    rect(cell, "Metal2", drain2.left, drain2.bottom, outer_right + PAD[0] / 2, drain2.top)
    via2(cell, outer_left, gate1.center().y)
    via2(cell, outer_right, drain2.center().y)
    rect(cell, "Metal3", outer_left - WIRE / 2, gate1.center().y, outer_left + WIRE / 2, top + WIRE)
    rect(cell, "Metal3", outer_right - WIRE / 2, drain2.center().y, outer_right + WIRE / 2, top + WIRE)
    rect(cell, "Metal3", outer_left - WIRE / 2, top, outer_right + WIRE / 2, top + WIRE)

    # SOURCES AND BODIES
    rect(cell, "Metal2", source1.left, source1.bottom, source2.right, source1.top)
    rect(cell, "Metal2", body1.left, body1.bottom, body2.right, body1.top)
    if kind == "pmos":
        rect(cell, "NWell", right, body1.bottom - 0.31, pitch + left, drain1.top + 0.31)

    cell.add_port("N1", "Metal3", db.DBox(middle - WIRE / 2, drain1.center().y, middle + WIRE / 2, gate2.center().y))
    cell.add_port("N2", "Metal3", db.DBox(outer_left - WIRE / 2, top, outer_right + WIRE / 2, top + WIRE))
    cell.add_port("S", "Metal2", db.DBox(source1.left, source1.bottom, source2.right, source1.top))
    cell.add_port("B", "Metal2", db.DBox(body1.left, body1.bottom, body2.right, body1.top))
    cell.activ = (left, pitch + right)
    cell.boundary = cell.bbox().enlarged(ABUTMENT_MARGIN, ABUTMENT_MARGIN)
    cell.shared = dict(device.shared)
    cell.body = device.body
    return cell


@plain_numbers
def isolated_switch_pair(layout, w=1.0, l=0.13, fingers=1, ring_width=1.0, name=None):
    check_isolated(w, l, fingers, ring_width)
    pair = switch_pair(layout, "nmos", w, l, fingers)
    return isolate(pair, name or f"isolated_pair_w{number_name(w)}_l{number_name(l)}_f{fingers}_r{number_name(ring_width)}",
                   ring_width)
