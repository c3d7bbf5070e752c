from pauk.cells.charge_pump import composition
from pauk.cells.clock_buffer import clock_buffer


def charge_pump_conventional(layout, sizes):
    return composition(layout, "charge_pump_conventional", clock_buffer, sizes)
