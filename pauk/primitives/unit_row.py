import math

import klayout.db as db

from pauk import layers
from pauk.cell import Cell, plain_numbers, require, require_count
from pauk.geometry import GRID, cuts, rect, snap
from pauk.primitives.mos import check, mos, via_row

# LAYOUT RULES, SECTIONS 5.5 TO 5.20
SPACE = {
    "Activ": 0.21,    # Act.b
    "GatPoly": 0.18,  # Gat.b
    "Cont": 0.18,     # Cnt.b
    "Metal1": 0.22,   # M1.e
    "Via1": 0.22,     # V1.b
    "Metal2": 0.24,   # Mn.e
    "Via2": 0.22,     # Vn.b
    "Metal3": 0.24,
    "Via3": 0.22,
    "Metal4": 0.24,
}
WIRE = 0.29           # Metal3 stub and Metal4 track, one via cut wide
TRACK_PITCH = 0.50    # WIRE plus Mn.b
PAD = 0.50            # Via2 landing on the gate bar, for the Metal2 minimum area
TAP = 0.30            # tap strip, one Cont with its Activ enclosure
TAP_GAP = 0.30        # source bar to tap strip, as in mos
PSD_ENCLOSURE = 0.05
NWELL_ENCLOSURE = 0.31  # NW.c
NEIGHBOUR_WELL_MARGIN = 0.90  # half of NW.b1

# PAUK CEILINGS
DUMMY_MAXIMUM = 10    # at each end of the row, past which dummies add area and no matching
UNIT_MAXIMUM = 4100   # the longest current_mirror row, drawn in about four seconds


def check_row(kind, w, l, fingers, dummies):
    check(kind, w, l, fingers)
    require_count("dummies", dummies, 0, DUMMY_MAXIMUM)


def extent(cell, layer):
    region = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, layer)))
    if region.is_empty():
        return None
    return region.bbox().to_dtype(cell.layout.dbu)


def outward(value, up):
    steps = value / GRID
    return round((math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * GRID, 3)


@plain_numbers
def unit_row(layout, kind, finger, l, name, pins, fingers, tracks, dummies):
    """Single-finger devices at one pitch, each a (drain, gate) pair of the Metal4 tracks, with shorted dummies at both ends."""
    require(len(fingers) <= UNIT_MAXIMUM, "fingers", len(fingers), f"at most {UNIT_MAXIMUM} units in a row")
    require_count("dummies", dummies, 0, DUMMY_MAXIMUM)
    unknown = {net for pair in fingers for net in pair} - set(tracks)
    if unknown:
        raise ValueError(f"{name}: nets {sorted(unknown)} have no track")
    unit = mos(layout, kind, finger, l, 1, tap=False)
    cell = Cell(layout, name, pins)
    drain, gate, source = (unit.port(pin).box for pin in ("D", "G", "S"))
    drain_x = drain.center().x
    gate_x = snap(drain_x - TRACK_PITCH)

    # UNIT PITCH
    spans = {layer: extent(unit, layer) for layer in SPACE}
    spans["Metal2"] = spans["Metal2"] + db.DBox(gate_x - PAD / 2, gate.bottom, gate_x + PAD / 2, gate.top)
    spans["Metal3"] = db.DBox(gate_x - WIRE / 2, drain.bottom, drain_x + WIRE / 2, drain.top)
    pitch = outward(max(box.width() + SPACE[layer] for layer, box in spans.items() if box is not None), True)

    # PLACEMENT
    count = len(fingers) + 2 * dummies
    roles = [None] * dummies + list(fingers) + [None] * dummies
    for index in range(count):
        cell.cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(index * pitch, 0))))
    first = dummies * pitch
    last = (count - dummies - 1) * pitch
    cell.pitch = pitch
    cell.placement = [(index * pitch, role) for index, role in enumerate(roles)]

    # SOURCE BAR
    rect(cell, "Metal2", first + source.left, source.bottom, last + source.right, source.top)
    cell.add_port("S", "Metal2", db.DBox(first + source.left, source.bottom, last + source.right, source.top))

    # BODY TAP
    activ = spans["Activ"]
    tap_top = snap(source.bottom - TAP_GAP)
    tap_bottom = snap(tap_top - TAP)
    row_left, row_right = activ.left, (count - 1) * pitch + activ.right
    rect(cell, "Activ", row_left, tap_bottom, row_right, tap_top)
    cuts(cell, "Cont", row_left, tap_bottom, row_right, tap_top, 0.07)
    via_row(cell, row_left, tap_bottom, row_right, tap_top)
    cell.add_port("B", "Metal2", db.DBox(row_left, tap_bottom, row_right, tap_top))

    # DUMMIES
    # drain, gate and source are strapped to the tap on Metal2, so LVS drops each dummy as shorted
    plate = extent(unit, "Metal2")
    for x, role in cell.placement:
        if role is None:
            rect(cell, "Metal2", x + plate.left, tap_bottom, x + plate.right, gate.top)

    # STUBS AND TRACKS
    # every finger carries both stubs across all tracks, whatever its nets, so that A and B see the same Metal3
    track_bottom = [snap(drain.bottom + index * TRACK_PITCH) for index in range(len(tracks))]
    stub_top = max(gate.top, track_bottom[-1] + WIRE)
    track_left = first + gate_x - WIRE / 2
    track_right = last + drain_x + WIRE / 2
    for y, net in zip(track_bottom, tracks):
        box = rect(cell, "Metal4", track_left, y, track_right, y + WIRE)
        cell.add_port(net, "Metal4", box)
    for x, role in cell.placement:
        if role is None:
            continue
        drain_net, gate_net = role
        for centre, net in ((x + drain_x, drain_net), (x + gate_x, gate_net)):
            rect(cell, "Metal3", centre - WIRE / 2, drain.bottom, centre + WIRE / 2, stub_top)
            y = track_bottom[tracks.index(net)]
            cuts(cell, "Via3", centre - WIRE / 2, y, centre + WIRE / 2, y + WIRE, 0.05)
        cuts(cell, "Via2", x + drain.left, drain.bottom, x + drain.right, drain.top, 0.05)
        pad = (x + gate_x - PAD / 2, gate.bottom, x + gate_x + PAD / 2, gate.top)
        rect(cell, "Metal2", *pad)
        cuts(cell, "Via2", *pad, 0.05)

    # ABUTMENT BOUNDARY
    # every layer keeps half its space inside the boundary, and the wells and implants reach it, so that
    # copies placed boundary to boundary merge their implants and keep every other space
    boundary = db.DBox()
    for layer, space in SPACE.items():
        box = extent(cell, layer)
        if box is not None:
            boundary += box.enlarged(space / 2, space / 2)
    boundary = db.DBox(outward(boundary.left, False), outward(boundary.bottom, False),
                       outward(boundary.right, True), outward(boundary.top, True))
    cell.boundary = boundary
    cell.shared = {"B": "substrate" if kind == "nmos" else "self"}
    cell.body = "substrate" if kind == "nmos" else "nwell"

    # IMPLANTS AND WELL
    if kind == "nmos":
        rect(cell, "pSD", boundary.left, tap_bottom - PSD_ENCLOSURE, boundary.right, tap_top + PSD_ENCLOSURE)
    else:
        implant = extent(unit, "pSD")
        rect(cell, "pSD", boundary.left, implant.bottom, boundary.right, implant.top)
        well = boundary + extent(cell, "Activ").enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
        rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
        # copies merge their wells at the boundary, while a neighbour's well on another net keeps NW.b1
        cell.self_pitch = (boundary.width(), boundary.height())
        cell.boundary = (boundary + well).enlarged(NEIGHBOUR_WELL_MARGIN, NEIGHBOUR_WELL_MARGIN)
    return cell
