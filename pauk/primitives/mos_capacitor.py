import dataclasses
import functools
import math

import klayout.db as db

from pauk import pcell
from pauk.cell import Cell, drawn, number_name, plain_numbers, require, require_count, require_size
from pauk.geometry import GRID, cuts, rect, snap, via_stack
from pauk.primitives import mos
from pauk.primitives.cap_array import AREA_DENSITY, PERIMETER_DENSITY

MODEL = mos.MODELS["pmos"]

# PAUK LIMITS
MAXIMUM_LENGTH = 3.0      # design review S9, about 220 Ohm of channel a unit
COUNT_MAXIMUM = 16        # rows and columns, 256 units, seven times the largest reservoir the optimiser takes
FINGER_MAXIMUM = 4000     # fingers in the array, what Magic extracts in 2 to 3 minutes

# LAYOUT RULES
ACTIV_SPACE = 0.21        # Act.b, unit to unit in a row
TAP = 0.30                # n+ tap strip, one Cont with its Activ enclosure
PSD_SPACE = 0.03          # pSD.d1, the PCell's pSD to the n+ tap
POLY_SPACE = 0.07         # Gat.d, gate end cap to the tap
GATE_SPACE = 0.195        # Activ to the gate bar, as mos
GATE_BAR = 0.30
MINIMUM_BAR = 0.50        # Metal1 minimum area on a one-finger gate bar
ROW_SPACE = 0.30          # gate bar to the next row's tap, above Mn.e
NWELL_ENCLOSURE = 0.31    # NW.c
TAP_ENCLOSURE = 0.24      # NW.e
SPINE_SPACE = 0.50        # row wires of the other net to a spine
T_SPINE = 1.64            # TM1.a
T_PAD = (4.00, 2.00)      # TopMetal1 at the lower left, where a 2 um strip from below lands 1 um to 3 um in
B_SPINE = 1.00
PLATE_SPACE = 1.00        # T spine's Metal5 to the B plate, above Mn.f
ABUTMENT_MARGIN = 0.90    # half of NW.b1, so that wells on other nets may abut

# MIM STACK, LAYOUT RULES SECTION 6.11
METAL5_ENCLOSURE = 0.60   # MIM.c
MIM_SPACE = 0.60          # MIM.b
MIM_MINIMUM = 1.64        # as cap_array
MIM_MAXIMUM = 75.0        # MIM.g, 5625 um2 a device

# pF/um2 of gate of the unit w = 70, l = 3, fingers = 7 at -1.08 V, tt, 27 C (studies/mos_capacitor)
GATE_DENSITY = 12.24e-3


@dataclasses.dataclass(frozen=True)
class Device:
    left: float           # Activ
    right: float
    low: float            # Activ and Metal1
    high: float
    polys: tuple
    metal: tuple
    implant_bottom: float  # pSD


@functools.lru_cache(maxsize=None)
def measure(w, l, fingers):
    """The pmos PCell's shapes, drawn in a scratch layout so that a refusal leaves the caller's layout as it was."""
    scratch = pcell.new_layout()
    device = pcell.device(scratch, "pmos", model=MODEL, w=float(w), l=float(l), ng=fingers)
    activ = mos.strips(device, "Activ")
    metal = mos.strips(device, "Metal1")
    polys = mos.strips(device, "GatPoly")
    implant = mos.strips(device, "pSD")
    if len(polys) != fingers or len(metal) != fingers + 1 or not implant:
        raise pcell.KitError(f"pmos PCell drew {len(polys)} gates and {len(metal)} strips for {fingers} fingers")
    return Device(min(box[0] for box in activ), max(box[2] for box in activ),
                  min(min(box[1] for box in activ), min(box[1] for box in metal)),
                  max(max(box[3] for box in activ), max(box[3] for box in metal)),
                  tuple(polys), tuple(metal), min(box[1] for box in implant))


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


@dataclasses.dataclass(frozen=True)
class Plan:
    device: Device
    pitch_x: float
    pitch_y: float
    tap_bottom: float     # unit coordinates, PCell at the origin
    gate_bottom: float
    width: float          # Activ of a row
    top: float            # last gate bar
    bottom: float         # NWell under the first tap
    well_top: float
    tiles: tuple          # MIM (columns, rows, w, l), or None


def plan(w, l, fingers, rows, columns, mim):
    device = measure(w, l, fingers)
    pitch_x = snap(device.right - device.left + ACTIV_SPACE)
    poly_bottom = min(box[1] for box in device.polys)
    tap_top = down(min(device.implant_bottom - PSD_SPACE, poly_bottom - POLY_SPACE, device.low - ACTIV_SPACE))
    tap_bottom = snap(tap_top - TAP)
    gate_bottom = snap(device.high + GATE_SPACE)
    pitch_y = snap(gate_bottom + GATE_BAR + ROW_SPACE - tap_bottom)
    width = snap((columns - 1) * pitch_x + device.right - device.left)
    top = max(snap(rows * pitch_y - ROW_SPACE), T_SPINE)
    well_top = snap((rows - 1) * pitch_y + device.high - tap_bottom + NWELL_ENCLOSURE)
    bottom = -TAP_ENCLOSURE
    tiles = None
    if mim:
        plate = plate_box(width, bottom, top)
        count_x, tile_w = tiling(plate.width() - 2 * METAL5_ENCLOSURE)
        count_y, tile_l = tiling(plate.height() - 2 * METAL5_ENCLOSURE)
        require(min(tile_w, tile_l) >= MIM_MINIMUM - 1e-9, "mim", True,
                f"False when the array leaves under {MIM_MINIMUM:g} um of MIM in x or y, here {tile_w:g} by {tile_l:g} um")
        tiles = (count_x, count_y, tile_w, tile_l)
    return Plan(device, pitch_x, pitch_y, tap_bottom, gate_bottom, width, top, bottom, well_top, tiles)


def plate_box(width, bottom, top):
    return db.DBox(-SPINE_SPACE + PLATE_SPACE, bottom, width + SPINE_SPACE + B_SPINE, top)


def tiling(span):
    """The fewest equal MIM tiles of at most MIM_MAXIMUM across span, MIM_SPACE apart, as (count, size)."""
    count = max(1, math.ceil((span + MIM_SPACE) / (MIM_MAXIMUM + MIM_SPACE) - 1e-9))
    return count, down((span + MIM_SPACE) / count - MIM_SPACE)


def mim_capacitance(w, l):
    return w * l * AREA_DENSITY + 2 * (w + l) * PERIMETER_DENSITY


def check(w, l, fingers, rows, columns, mim):
    require_size("l", l, mos.MINIMUM_LENGTH, MAXIMUM_LENGTH)
    mos.check("pmos", w, l, fingers)
    require_count("rows", rows, 1, COUNT_MAXIMUM)
    require_count("columns", columns, 1, COUNT_MAXIMUM)
    require(rows * columns * fingers <= FINGER_MAXIMUM, "rows x columns x fingers", rows * columns * fingers,
            f"at most {FINGER_MAXIMUM}")
    require(isinstance(mim, bool), "mim", repr(mim), "True or False")


def cell_name(w, l, fingers, rows, columns, mim):
    return (f"mos_capacitor_w{number_name(w)}_l{number_name(l)}_f{fingers}_r{rows}_c{columns}"
            + ("_mim" if mim else ""))


def rail(cell, x1, y1, x2, y2, layers_up, cut_left, cut_right):
    """Metal2 to Metal4 from x1 to x2, with Via2 and Via3 rows from cut_left to cut_right."""
    for layer in layers_up:
        rect(cell, layer, x1, y1, x2, y2)
    cuts(cell, "Via2", cut_left, y1, cut_right, y2, 0.05)
    cuts(cell, "Via3", cut_left, y1, cut_right, y2, 0.05)


def unit_cell(layout, name, w, l, fingers, layout_plan):
    """One PCell with its gates carried up to the row's gate bar and its diffusion strips down to the row's tap."""
    found = layout.cell(name)
    if found is not None:
        return found
    device = layout_plan.device
    unit = layout.create_cell(name)
    placed = pcell.device(layout, "pmos", model=MODEL, w=float(w), l=float(l), ng=fingers)
    unit.insert(db.DCellInstArray(placed.cell_index(), db.DTrans()))
    poly_top = max(box[3] for box in device.polys)
    for poly in device.polys:
        rect(unit, "GatPoly", poly[0], min(poly_top, layout_plan.gate_bottom), poly[2], layout_plan.gate_bottom + 0.01)
    tap_top = layout_plan.tap_bottom + TAP
    for strip in device.metal:
        rect(unit, "Metal1", strip[0], tap_top - 0.05, strip[2], strip[1] + 0.05)
    return unit


@plain_numbers
def mos_capacitor(layout, w=70.0, l=3.0, fingers=7, rows=1, columns=1, mim=False, name=None):
    """sg13_lv_pmos units with every gate on T and every source, drain and n-well on B, optionally under a MIM."""
    check(w, l, fingers, rows, columns, mim)
    name = name or cell_name(w, l, fingers, rows, columns, mim)
    existing = drawn(layout, name)
    if existing is not None:
        return existing
    layout_plan = plan(w, l, fingers, rows, columns, mim)
    device = layout_plan.device
    cell = Cell(layout, name, ["T", "B"])

    # UNITS
    unit = unit_cell(layout, f"mos_capacitor_unit_w{number_name(w)}_l{number_name(l)}_f{fingers}", w, l, fingers,
                     layout_plan)
    origin = db.DVector(-device.left, -layout_plan.tap_bottom)
    cell.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(origin), db.DVector(layout_plan.pitch_x, 0),
                                       db.DVector(0, layout_plan.pitch_y), columns, rows))

    width, top = layout_plan.width, layout_plan.top
    t_spine = db.DBox(-SPINE_SPACE - T_SPINE, 0, -SPINE_SPACE, top)
    b_spine = db.DBox(width + SPINE_SPACE, 0, width + SPINE_SPACE + B_SPINE, top)
    gate_left = device.polys[0][0] - device.left
    gate_right = (columns - 1) * layout_plan.pitch_x + device.polys[-1][2] - device.left
    if gate_right - gate_left < MINIMUM_BAR:
        centre = (gate_left + gate_right) / 2
        gate_left, gate_right = centre - MINIMUM_BAR / 2, centre + MINIMUM_BAR / 2
    upper = ("Metal2", "Metal3", "Metal4")

    for row in range(rows):
        base = row * layout_plan.pitch_y

        # TAP STRIP ON B
        rect(cell, "Activ", 0, base, width, base + TAP)
        cuts(cell, "Cont", 0, base, width, base + TAP, 0.07)
        mos.via_row(cell, 0, base, width, base + TAP)
        rail(cell, 0, base, b_spine.right, base + TAP, upper, 0, width)

        # GATE BAR ON T
        bottom = snap(base + layout_plan.gate_bottom - layout_plan.tap_bottom)
        rect(cell, "GatPoly", gate_left, bottom, gate_right, bottom + GATE_BAR)
        cuts(cell, "Cont", gate_left, bottom, gate_right, bottom + GATE_BAR, 0.07)
        mos.via_row(cell, gate_left, bottom + 0.005, gate_right, bottom + GATE_BAR - 0.005)
        rail(cell, t_spine.left, bottom + 0.005, gate_right, bottom + GATE_BAR - 0.005, upper, gate_left, gate_right)

    # WELL
    rect(cell, "NWell", -NWELL_ENCLOSURE, layout_plan.bottom, width + NWELL_ENCLOSURE, layout_plan.well_top)

    # SPINES
    via_stack(cell, t_spine.left, t_spine.bottom, t_spine.right, t_spine.top, "Metal2", "TopMetal1")
    via_stack(cell, b_spine.left, b_spine.bottom, b_spine.right, b_spine.top, "Metal2", "Metal5")
    for index in range(rows * columns):
        cell.device(f"XM{index + 1} B T B B {MODEL} w={snap(w):g}u l={snap(l):g}u ng={fingers}")
    cell.gate_area = rows * columns * w * l
    cell.capacitance = cell.gate_area * GATE_DENSITY
    cell.mim_area = 0.0

    # MIM STACK
    if mim:
        plate = plate_box(width, layout_plan.bottom, top)
        count_x, count_y, tile_w, tile_l = layout_plan.tiles
        rect(cell, "Metal5", plate.left, plate.bottom, plate.right, plate.top)
        lid = rect(cell, "TopMetal1", t_spine.left, plate.bottom, plate.right, plate.top)
        tile = pcell.device(layout, "cmim", model="cap_cmim", w=float(tile_w), l=float(tile_l))
        corner = db.DVector(plate.left + METAL5_ENCLOSURE, plate.bottom + METAL5_ENCLOSURE)
        cell.cell.insert(db.DCellInstArray(tile.cell_index(), db.DTrans(corner), db.DVector(snap(tile_w + MIM_SPACE), 0),
                                           db.DVector(0, snap(tile_l + MIM_SPACE)), count_x, count_y))
        for index in range(count_x * count_y):
            cell.device(f"XC{index + 1} T B cap_cmim w={tile_w:g}u l={tile_l:g}u")
        cell.add_port("T", "TopMetal1", lid)
        cell.add_port("B", "Metal5", plate)
        cell.mim_area = count_x * count_y * tile_w * tile_l
        cell.capacitance += count_x * count_y * mim_capacitance(tile_w, tile_l)
    else:
        # a strip landing beside the narrow spine would leave a TopMetal1 neck under TM1.a
        pad = rect(cell, "TopMetal1", t_spine.left, layout_plan.bottom, t_spine.left + T_PAD[0],
                   layout_plan.bottom + T_PAD[1])
        cell.add_port("T", "TopMetal1", pad)
        cell.add_port("B", "Metal5", b_spine)

    cell.boundary = cell.bbox().enlarged(ABUTMENT_MARGIN, ABUTMENT_MARGIN)
    cell.body = "nwell"
    return cell
