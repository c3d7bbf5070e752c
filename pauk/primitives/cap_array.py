import klayout.db as db

from pauk import pcell
from pauk.cell import Cell, number_name, require
from pauk.geometry import rect, snap

# LAYOUT RULES, SECTION 6.11 (MIM) AND 5.22 (TopMetal1)
UNIT_MINIMUM = 1.64           # TM1.a on the top plate, MIM.a asks 1.14
UNIT_AREA_MAXIMUM = 5625.0    # MIM.g, um2 per device
METAL5_ENCLOSURE = 0.60       # MIM.c
ABUTMENT_MARGIN = 0.50        # Metal5 plates 1.0 apart (Mn.f asks 0.6 beside wide metal)
SPACE = 2.00                  # MIM.b asks 0.60, TopMetal1 plates 1.64 apart (TM1.b)

AREA_DENSITY = 1.5e-3         # pF/um2, cap_cmim typical
PERIMETER_DENSITY = 40e-6     # pF/um


def unit_capacitance(unit):
    return unit * unit * AREA_DENSITY + 4 * unit * PERIMETER_DENSITY


def cap_array(layout, unit=10.0, rows=1, columns=1, name=None):
    """cap_cmim units with every top plate on TopMetal1 pin T and every bottom plate on Metal5 pin B."""
    require(unit >= UNIT_MINIMUM - 1e-9, "unit", unit, f"at least {UNIT_MINIMUM} um (TM1.a)")
    require(unit * unit <= UNIT_AREA_MAXIMUM + 1e-9, "unit", unit, f"at most {UNIT_AREA_MAXIMUM:g} um2 a unit (MIM.g)")
    require(abs(unit * 200 - round(unit * 200)) < 1e-6, "unit", unit, "a multiple of 5 nm")
    for label, count in (("rows", rows), ("columns", columns)):
        require(isinstance(count, int) and not isinstance(count, bool) and count >= 1, label, count, "a whole number, at least 1")

    cell = Cell(layout, name or f"cap_array_u{number_name(unit)}_r{rows}_c{columns}", ["T", "B"])
    device = pcell.device(layout, "cmim", model="cap_cmim", w=unit, l=unit)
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
