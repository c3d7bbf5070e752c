import klayout.db as db

from pauk import pcell
from pauk.cell import Cell, drawn, number_name, plain_numbers, require_count, require_size
from pauk.geometry import rect, snap

# LAYOUT RULES, SECTION 6.11 (MIM) AND 5.22 (TopMetal1)
UNIT_MINIMUM = 1.64           # TM1.a on the top plate, MIM.a asks 1.14
UNIT_MAXIMUM = 75.0           # MIM.g, 5625 um2 per device
METAL5_ENCLOSURE = 0.60       # MIM.c
ABUTMENT_MARGIN = 0.50        # Metal5 plates 1.0 apart (Mn.f asks 0.6 beside wide metal)
SPACE = 2.00                  # MIM.b asks 0.60, TopMetal1 plates 1.64 apart (TM1.b)

# PAUK ceiling on rows and on columns. A full array of 4.2 um units already holds the MIM.gR area of a whole chip.
COUNT_MAXIMUM = 100

AREA_DENSITY = 1.5e-3         # pF/um2, cap_cmim typical
PERIMETER_DENSITY = 40e-6     # pF/um


def unit_capacitance(unit):
    return unit * unit * AREA_DENSITY + 4 * unit * PERIMETER_DENSITY


def check(unit, rows, columns):
    require_size("unit", unit, UNIT_MINIMUM, UNIT_MAXIMUM)
    require_count("rows", rows, 1, COUNT_MAXIMUM)
    require_count("columns", columns, 1, COUNT_MAXIMUM)


@plain_numbers
def cap_array(layout, unit=10.0, rows=1, columns=1, name=None):
    """cap_cmim units with every top plate on TopMetal1 pin T and every bottom plate on Metal5 pin B."""
    check(unit, rows, columns)
    name = name or f"cap_array_u{number_name(unit)}_r{rows}_c{columns}"
    existing = drawn(layout, name)
    if existing is not None:
        return existing
    cell = Cell(layout, name, ["T", "B"])
    device = pcell.device(layout, "cmim", model="cap_cmim", w=float(unit), l=float(unit))
    pitch = snap(unit + SPACE)
    cell.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, 0), db.DVector(pitch, 0), db.DVector(0, pitch),
                                       columns, rows))
    width = (columns - 1) * pitch + unit
    height = (rows - 1) * pitch + unit

    # PLATES
    bottom = rect(cell, "Metal5", -METAL5_ENCLOSURE, -METAL5_ENCLOSURE, width + METAL5_ENCLOSURE, height + METAL5_ENCLOSURE)
    top = rect(cell, "TopMetal1", 0, 0, width, height)
    cell.add_port("T", "TopMetal1", top)
    cell.add_port("B", "Metal5", bottom)
    for index in range(rows * columns):
        cell.device(f"XC{index + 1} T B cap_cmim w={unit:g}u l={unit:g}u")
    cell.capacitance = rows * columns * unit_capacitance(unit)
    cell.boundary = cell.bbox().enlarged(ABUTMENT_MARGIN, ABUTMENT_MARGIN)
    return cell
