import klayout.db as db

from pauk.cell import Cell
from pauk.primitives.cap_array import cap_array

PINS = ["VNEG", "VSS"]


def reservoir(layout, sizes):
    """VNEG reservoir, a cap_cmim array with its top plates on VNEG and its Metal5 bottom plates on VSS."""
    tank = sizes["reservoir"]
    cell = Cell(layout, "reservoir", PINS)
    array = cap_array(layout, tank["unit"], tank["rows"], tank["columns"])
    ports = cell.place(array, db.DTrans(0, 0), "C", {"T": "VNEG", "B": "VSS"})
    cell.add_port("VNEG", "TopMetal1", ports["T"][0].box)
    cell.add_port("VSS", "Metal5", ports["B"][0].box)
    cell.capacitance = array.capacitance
    return cell
