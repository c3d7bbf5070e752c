import argparse
import pathlib
import sys

from pauk import design, grid, pcell
from pauk.cells.charge_pump import charge_pump
from pauk.cells.charge_pump_conventional import charge_pump_conventional
from pauk.cells.clock_buffer import clock_buffer
from pauk.cells.clock_buffer_recycling import clock_buffer_recycling
from pauk.cells.level_shifter import level_shifter
from pauk.cells.pump_core import pump_core
from pauk.cells.reservoir import reservoir


def cells(sizes, points):
    blocks = [lambda layout: pump_core(layout, sizes), lambda layout: clock_buffer(layout, sizes),
              lambda layout: clock_buffer_recycling(layout, sizes), lambda layout: reservoir(layout, sizes),
              lambda layout: charge_pump_conventional(layout, sizes), lambda layout: charge_pump(layout, sizes),
              lambda layout: level_shifter(layout, sizes)]
    return blocks + grid.makers(points)


def build(folder, sizes, points=None):
    gds = pathlib.Path(folder) / "gds"
    spice = pathlib.Path(folder) / "spice"
    # one layout a cell, so that only the top cell carries labels; every cell is drawn before any file is written
    drawn = [make(pcell.new_layout()) for make in cells(sizes, points if points is not None else grid.load())]
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for cell in drawn:
        # a schematic composition has no layout of its own yet, so only its netlist is written
        if not getattr(cell, "schematic_only", False):
            cell.write_gds(gds / f"{cell.name}.gds")
        (spice / f"{cell.name}.spice").write_text(cell.netlist())
    return [cell.name for cell in drawn]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pauk.build")
    parser.add_argument("folder", nargs="?", default="build")
    parser.add_argument("--sizes", default=str(design.DEFAULT))
    arguments = parser.parse_args(argv)
    for name in build(arguments.folder, design.load(arguments.sizes)):
        print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
