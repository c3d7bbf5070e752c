import klayout.db as db

from pauk import layers, pcell
from pauk.cell import Cell, ParameterError, drawn, number_name, plain_numbers, require, require_count, require_size
from pauk.geometry import cuts, rect, snap

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# KIT LIMITS
MINIMUM_WIDTH = 0.15
MINIMUM_LENGTH = 0.13
MAXIMUM_LENGTH = 10.0     # nmos_maxL and pmos_maxL
MAXIMUM_FINGER = 10.0     # nmos_maxW and pmos_maxW, taken for one finger since w is the total over ng
MAXIMUM_FINGERS = 100     # nmos_maxNG and pmos_maxNG
MAXIMUM_WIDTH = MAXIMUM_FINGER * MAXIMUM_FINGERS
CONTACTED_FINGER = 0.30

BAR = 0.29            # metal bar carrying one row of Via1
PAD_HEIGHT = 0.50     # drain pad, for the Metal2 minimum area
MINIMUM_BAR = 0.50    # bar length, for the Metal2 minimum area
ABUTMENT_MARGIN = 0.90  # half of NW.b1, so that wells on other nets may abut
METAL_SPACE = 0.25  # M2.e, for long parallel runs


def check(kind, w, l, fingers):
    if kind not in MODELS:
        raise ParameterError(f"kind = {kind} is outside its limit (nmos or pmos)")
    require_count("fingers", fingers, 1, MAXIMUM_FINGERS)
    require_size("w", w, MINIMUM_WIDTH, MAXIMUM_WIDTH)
    require_size("l", l, MINIMUM_LENGTH, MAXIMUM_LENGTH)
    finger = w / fingers
    require(finger >= MINIMUM_WIDTH - 1e-9, "w / fingers", round(finger, 4), f"at least {MINIMUM_WIDTH} um")
    require(finger <= MAXIMUM_FINGER + 1e-9, "w / fingers", round(finger, 4), f"at most {MAXIMUM_FINGER:g} um")
    if finger < CONTACTED_FINGER:
        # the PCell leaves such a finger without contacts
        require(abs(finger * 100 - round(finger * 100)) < 1e-6, "w / fingers", round(finger, 4),
                f"a multiple of 10 nm below {CONTACTED_FINGER} um")
    else:
        require(abs(finger * 200 - round(finger * 200)) < 1e-6, "w / fingers", round(finger, 4), "a multiple of 5 nm")


def cell_name(kind, w, l, fingers, tap):
    suffix = "" if tap else "_notap"
    return f"mos_{kind}_w{number_name(w)}_l{number_name(l)}_f{fingers}{suffix}"


def strips(device, layer):
    region = db.Region(device.begin_shapes_rec(layers.index(device.layout(), layer))).merged()
    dbu = device.layout().dbu
    return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                  for box in (polygon.bbox() for polygon in region.each()))


def via_row(cell, x1, y1, x2, y2):
    cuts(cell, "Via1", x1, y1, x2, y2, 0.05)
    rect(cell, "Metal1", x1, y1, x2, y2)
    rect(cell, "Metal2", x1, y1, x2, y2)


def tap_strip(cell, x0, x1, top, implant):
    """One contacted tap strip, 0.30 um tall below top, on Metal1 and Metal2, with pSD for a p+ tap."""
    bottom = top - 0.30
    rect(cell, "Activ", x0, bottom, x1, top)
    cuts(cell, "Cont", x0, bottom, x1, top, 0.07)
    via_row(cell, x0, bottom, x1, top)
    if implant:
        rect(cell, "pSD", x0 - 0.05, bottom - 0.05, x1 + 0.05, top + 0.05)
    return db.DBox(snap(x0), snap(bottom), snap(x1), snap(top))


@plain_numbers
def mos(layout, kind="nmos", w=1.0, l=0.13, fingers=1, tap=True, name=None):
    check(kind, w, l, fingers)
    existing = drawn(layout, name or cell_name(kind, w, l, fingers, tap))
    if existing is not None:
        return existing
    cell = Cell(layout, name or cell_name(kind, w, l, fingers, tap), ["D", "G", "S", "B"])
    device = pcell.device(layout, kind, model=MODELS[kind], w=float(w), l=float(l), ng=fingers)
    cell.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    activ = strips(device, "Activ")
    x0 = min(box[0] for box in activ)
    x1 = max(box[2] for box in activ)
    metal = strips(device, "Metal1")
    sources = metal[0::2]
    drains = metal[1::2]
    polys = strips(device, "GatPoly")
    if len(polys) != fingers or len(metal) != fingers + 1:
        raise pcell.KitError(f"{kind} PCell drew {len(polys)} gates and {len(metal)} strips for {fingers} fingers")
    # narrow fingers come as dog bones, so the drawn shapes set the bars, not w
    low = min(min(box[1] for box in activ), min(box[1] for box in metal))
    high = max(max(box[3] for box in activ), max(box[3] for box in metal))
    poly_top = max(box[3] for box in polys)

    # DRAIN PADS AND BAR
    middle = snap((low + high) / 2)
    half_width, half_height = BAR / 2, PAD_HEIGHT / 2
    for strip in drains:
        centre = (strip[0] + strip[2]) / 2
        via_row(cell, centre - half_width, middle - half_height, centre + half_width, middle + half_height)
    drain_left = (drains[0][0] + drains[0][2]) / 2 - half_width
    drain_right = (drains[-1][0] + drains[-1][2]) / 2 + half_width
    rect(cell, "Metal2", drain_left, middle - half_height, drain_right, middle + half_height)
    cell.add_port("D", "Metal2", db.DBox(snap(drain_left), snap(middle - half_height), snap(drain_right), snap(middle + half_height)))

    # GATE BAR
    gate_bottom = snap(max(high + 0.195, middle + half_height + METAL_SPACE))
    gate_top = gate_bottom + 0.30
    gate_left = polys[0][0]
    gate_right = polys[-1][2]
    if gate_right - gate_left < MINIMUM_BAR:
        centre = (gate_left + gate_right) / 2
        gate_left, gate_right = centre - MINIMUM_BAR / 2, centre + MINIMUM_BAR / 2
    for poly in polys:
        rect(cell, "GatPoly", poly[0], min(poly_top, gate_bottom), poly[2], gate_bottom + 0.01)
    rect(cell, "GatPoly", gate_left, gate_bottom, gate_right, gate_top)
    cuts(cell, "Cont", gate_left, gate_bottom, gate_right, gate_top, 0.07)
    via_row(cell, gate_left, gate_bottom + 0.005, gate_right, gate_top - 0.005)
    cell.add_port("G", "Metal2", db.DBox(snap(gate_left), snap(gate_bottom + 0.005), snap(gate_right), snap(gate_top - 0.005)))

    # SOURCE BAR
    source_top = snap(min(low - 0.30, middle - half_height - METAL_SPACE))
    source_bottom = source_top - BAR
    for strip in sources:
        rect(cell, "Metal1", strip[0], source_top - 0.05, strip[2], strip[1] + 0.05)
    source_left = sources[0][0]
    source_right = sources[-1][2]
    if source_right - source_left < MINIMUM_BAR:
        centre = (source_left + source_right) / 2
        source_left, source_right = centre - MINIMUM_BAR / 2, centre + MINIMUM_BAR / 2
    via_row(cell, source_left, source_bottom, source_right, source_top)
    cell.add_port("S", "Metal2", db.DBox(snap(source_left), snap(source_bottom), snap(source_right), snap(source_top)))

    # BODY TAP
    bottom = source_bottom
    if tap:
        strip = tap_strip(cell, x0, x1, source_bottom - 0.30, kind == "nmos")
        cell.add_port("B", "Metal2", strip)
        bottom = strip.bottom
    if kind == "pmos":
        rect(cell, "NWell", x0 - 0.31, bottom - 0.31, x1 + 0.31, high + 0.31)

    cell.device(f"XM1 D G S B {MODELS[kind]} w={snap(w):g}u l={snap(l):g}u ng={fingers}")
    cell.activ = (x0, x1)
    cell.boundary = cell.bbox().enlarged(ABUTMENT_MARGIN, ABUTMENT_MARGIN)
    cell.body = "substrate" if kind == "nmos" else "nwell"
    if kind == "nmos" and tap:
        cell.shared = {"B": "substrate"}
    return cell
