import argparse
import concurrent.futures
import csv
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import design  # noqa: E402
from pauk import driver_bench as driver  # noqa: E402

CORNER, VDD = "sf_cold", 1.32          # the worst junction of the pump bench
DELAYS = {"none": None, "b_300": ("b", 300), "b_1000": ("b", 1000), "a_300": ("a", 300), "a_1000": ("a", 1000)}
# the recycling buffer's last stages are driven by a NOR and a NAND each, so both gate lines are delayed,
# and the smaller steps find where its settled skew starts to cost
RECYCLING_DELAYS = {"none": None, "b_100": ("b", 100), "b_300": ("b", 300), "b_500": ("b", 500), "b_700": ("b", 700),
                    "b_1000": ("b", 1000), "a_100": ("a", 100), "a_300": ("a", 300), "a_500": ("a", 500),
                    "a_700": ("a", 700), "a_1000": ("a", 1000)}
# the recycling pump also runs at ss_cold, 1.08 V, where its undelayed settled skew reads highest
CELLS = {"charge_pump_conventional": ("skew_bound.csv", DELAYS, ((CORNER, VDD),)),
         "charge_pump": ("skew_bound_recycling.csv", RECYCLING_DELAYS, ((CORNER, VDD), ("ss_cold", 1.08)))}
FIGURES = ("skew_first_ps", "skew_settled_ps", "junction_v", "stress_v", "ripple_mv", "supply_ua")
RUNS = REPOSITORY / "build" / "skew_bound"


def gate_lines(cell, side):
    """The nets on the gates of one chain's last stage."""
    if cell == "charge_pump":
        return (f"ng{side}", f"pg{side}")
    return (f"{side}3",)


def delayed(text, side, ohms, cell="charge_pump_conventional"):
    # a resistor in each gate line of one last stage delays every edge of that output
    nets = gate_lines(cell, side)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in (f"XM{side.upper()}3SN", f"XM{side.upper()}3SP") and words[2] in nets:
            words[2] = f"{words[2]}_delayed"
            line = " ".join(words)
        if line.startswith(".ends clock_buffer"):
            lines += [f"RDELAY{k} {net} {net}_delayed {ohms}" for k, net in enumerate(nets)]
        lines.append(line)
    return "\n".join(lines) + "\n"


def one(cell, name, corner=CORNER, vdd=VDD):
    folder = RUNS / cell / f"{corner}_{vdd:g}" / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (REPOSITORY / "build" / "spice" / f"{cell}.spice").read_text()
    delay = CELLS[cell][1][name]
    if delay:
        text = delayed(text, *delay, cell)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    header = driver.write_header(folder / "header.spice", corner, vdd)
    results, _ = driver.run(cell, folder / "run", header, netlist, vdd, 20e-6, design.period())
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--cell", choices=sorted(CELLS), default="charge_pump_conventional")
    arguments = parser.parse_args()
    target, delays, conditions = CELLS[arguments.cell]
    points = [(arguments.cell, name, corner, vdd) for corner, vdd in conditions for name in delays]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        outcomes = list(pool.map(one, *zip(*points)))
    with (HERE / target).open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        where = ["corner", "vdd"] if len(conditions) > 1 else []
        writer.writerow([*where, "delay", *FIGURES])
        for (_, name, corner, vdd), results in zip(points, outcomes):
            writer.writerow([*([corner, f"{vdd:g}"] if where else []), name,
                             *(f"{results[key]:.4g}" for key in FIGURES)])
            print(corner, vdd, name, ", ".join(f"{key} {value:.4g}" for key, value in results.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
