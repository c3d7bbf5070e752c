import klayout.db as db

from pauk.cell import Cell
from pauk.cells.clock_buffer_recycling import clock_buffer_recycling
from pauk.cells.pump_core import pump_core
from pauk.cells.reservoir import reservoir

PINS = ["CLK", "A", "B", "N1", "N2", "RELEASE", "VNEG", "VDD", "VSS"]
SPACE = 20.0


def composition(layout, name, buffer, sizes):
    """A clock buffer, pump_core and the reservoir side by side, as a schematic; the laid-out composite is
    still to come."""
    cell = Cell(layout, name, PINS)
    cell.schematic_only = True
    x = 0.0
    for child, instance, nets in (
            (buffer(layout, sizes), "BUF", {"CLK": "CLK", "A": "A", "B": "B", "RELEASE": "RELEASE",
                                            "VNEG": "VNEG", "VDD": "VDD", "VSS": "VSS"}),
            (pump_core(layout, sizes), "PUMP", {pin: pin for pin in ["A", "B", "VNEG", "VDD", "VSS", "N1", "N2"]}),
            (reservoir(layout, sizes), "RES", {"VNEG": "VNEG", "VSS": "VSS"})):
        box = child.bbox()
        cell.place(child, db.DTrans(x - box.left, -box.bottom), instance, nets)
        x += box.width() + SPACE
    return cell


def charge_pump(layout, sizes):
    return composition(layout, "charge_pump", clock_buffer_recycling, sizes)
