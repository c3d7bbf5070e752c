import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))
sys.path.insert(0, str(HERE))

import run as report  # noqa: E402

from pauk import driver_bench as driver  # noqa: E402

CELL = "charge_pump_conventional"
PARTS = ("clock_buffer", "pump_core", "reservoir")
EXTRACTED = REPOSITORY / "build" / "signoff" / "switch_driver" / "netlists"
RUNS = REPOSITORY / "build" / "pump_bench"


def composite(netlists=EXTRACTED):
    # the schematic composition of the three parts, each as signoff extracted it
    texts = []
    for part in PARTS:
        path = netlists / f"{part}.spice"
        if not path.is_file():
            raise SystemExit(f"{path}: missing, run make signoff first")
        texts.append(path.read_text())
    schematic = (REPOSITORY / "build" / "spice" / f"{CELL}.spice").read_text()
    found = re.search(rf"^\.subckt {CELL} .*?^\.ends {CELL}$", schematic, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SystemExit(f"build/spice/{CELL}.spice holds no subcircuit {CELL}")
    RUNS.mkdir(parents=True, exist_ok=True)
    path = RUNS / f"{CELL}_extracted.spice"
    path.write_text("\n".join(texts) + "\n" + found.group(0) + "\n")
    return path


def one(corner, vdd, netlist, core=None):
    if core is not None:
        os.sched_setaffinity(0, {core})
    folder = RUNS / f"{corner}_{vdd:g}".replace(".", "v")
    folder.mkdir(parents=True, exist_ok=True)
    header = driver.write_header(folder / "header.spice", corner, vdd)
    results, places = driver.run(CELL, folder / "run", header, netlist, vdd, 20e-6)
    return results, places


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--budget", action="store_true",
                        help="one run at ss_cold, 1.08 V on one core, for the phase times of the CI budget")
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "results_extracted.csv")
    parser.add_argument("--netlists", type=pathlib.Path, default=EXTRACTED,
                        help="the extracted clock_buffer, pump_core and reservoir, as signoff wrote them")
    arguments = parser.parse_args()
    netlist = composite(arguments.netlists)

    if arguments.budget:
        results, places = one("ss_cold", 1.08, netlist, core=min(os.sched_getaffinity(0)))
        print(", ".join(f"{name} {value:.5g}" for name, value in results.items()))
        print("phase seconds: " + ", ".join(f"{phase} {seconds:.1f}" for phase, seconds
                                            in zip(("start-up", "stop", "restart", "settled"), places["seconds"])))
        print(f"MOS devices: {places['devices']}, every finger as extracted")
        return 0

    points = [(corner, vdd) for vdd in report.SUPPLIES for corner in report.CORNERS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        outcomes = list(pool.map(one, *zip(*points), [netlist] * len(points)))
    found = {point: results for point, (results, _) in zip(points, outcomes)}
    with arguments.csv.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vdd", *report.FIGURES])
        for corner, vdd in points:
            writer.writerow([corner, f"{vdd:g}", *(f"{found[(corner, vdd)][name]:.5g}" for name in report.FIGURES)])
    lines = report.summary(found)
    for figure, corner, vdd, value, kind, limit, margin in lines:
        print(f"{figure}: worst {value:.5g} at {corner}, {vdd:g} V, {kind} {limit:g}, margin {margin:.5g}")
    return 0 if all(line[-1] >= 0 for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
