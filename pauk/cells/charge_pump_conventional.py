import klayout.db as db

from pauk.cell import Cell
from pauk.cells.clock_buffer import clock_buffer
from pauk.cells.pump_core import pump_core
from pauk.cells.reservoir import reservoir

PINS = ["CLK", "A", "B", "N1", "N2", "RELEASE", "VNEG", "VDD", "VSS"]
SPACE = 20.0


def charge_pump_conventional(layout, sizes):
    """clock_buffer, pump_core and the reservoir as a schematic; the laid-out composite comes with charge_pump."""
    cell = Cell(layout, "charge_pump_conventional", PINS)
    cell.schematic_only = True
    x = 0.0
    for child, name, nets in (
            (clock_buffer(layout, sizes), "BUF", {"CLK": "CLK", "A": "A", "B": "B", "RELEASE": "RELEASE",
                                                  "VNEG": "VNEG", "VDD": "VDD", "VSS": "VSS"}),
            (pump_core(layout, sizes), "PUMP", {pin: pin for pin in ["A", "B", "VNEG", "VDD", "VSS", "N1", "N2"]}),
            (reservoir(layout, sizes), "RES", {"VNEG": "VNEG", "VSS": "VSS"})):
        box = child.bbox()
        cell.place(child, db.DTrans(x - box.left, -box.bottom), name, nets)
        x += box.width() + SPACE
    return cell
