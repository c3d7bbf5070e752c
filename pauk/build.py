import argparse
import pathlib
import sys

from pauk import design, pcell
from pauk.cells.pump_core import pump_core
from pauk.primitives.cap_array import cap_array
from pauk.primitives.isolated_nmos import isolated_nmos
from pauk.primitives.mos import mos
from pauk.primitives.switch_pair import isolated_switch_pair, switch_pair


def cells(sizes):
    core = sizes["pump_core"]
    pmos, nmos = core["transfer_pmos"], core["transfer_nmos"]
    return [
        lambda layout: pump_core(layout, sizes),
        lambda layout: mos(layout, "nmos", 2.0, 0.13, 2),
        lambda layout: mos(layout, "pmos", 2.0, 0.13, 2),
        lambda layout: switch_pair(layout, "pmos", pmos["w"], pmos["l"], pmos["fingers"]),
        lambda layout: isolated_switch_pair(layout, nmos["w"], nmos["l"], nmos["fingers"], core["ring_width"]),
        lambda layout: isolated_nmos(layout, 2.0, 0.13, 2, core["ring_width"]),
        lambda layout: cap_array(layout, 10.0, 2, 2),
    ]


def build(folder, sizes):
    gds = pathlib.Path(folder) / "gds"
    spice = pathlib.Path(folder) / "spice"
    # one layout a cell, so that only the top cell carries labels; every cell is drawn before any file is written
    drawn = [make(pcell.new_layout()) for make in cells(sizes)]
    gds.mkdir(parents=True, exist_ok=True)
    spice.mkdir(parents=True, exist_ok=True)
    for cell in drawn:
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
