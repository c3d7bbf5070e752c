import klayout.db as db

from pauk.capacitor import capacitor
from pauk.cell import Cell

PINS = ["VNEG", "VSS"]


def reservoir(layout, sizes):
    """VNEG reservoir, a capacitor cell with pin T (TopMetal1) on VNEG and pin B (Metal5) on VSS."""
    cell = Cell(layout, "reservoir", PINS)
    tank = capacitor(layout, sizes["reservoir"]["capacitor"], "reservoir.capacitor")
    ports = cell.place(tank, db.DTrans(0, 0), "C", {"T": "VNEG", "B": "VSS"})
    cell.add_port("VNEG", "TopMetal1", ports["T"][0].box)
    cell.add_port("VSS", "Metal5", ports["B"][0].box)
    cell.capacitance = tank.capacitance
    return cell
