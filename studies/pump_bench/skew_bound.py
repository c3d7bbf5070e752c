import argparse
import concurrent.futures
import csv
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import driver_bench as driver  # noqa: E402

CELL = "charge_pump_conventional"
CORNER, VDD = "sf_cold", 1.32          # the worst junction of the pump bench
DELAYS = {"none": None, "b_300": ("b", 300), "b_1000": ("b", 1000), "a_300": ("a", 300), "a_1000": ("a", 1000)}
RUNS = REPOSITORY / "build" / "skew_bound"


def delayed(text, side, ohms):
    # a resistor in the gate line of one last stage delays every edge of that output
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in (f"XM{side.upper()}3SN", f"XM{side.upper()}3SP"):
            words[2] = f"{side}3_delayed"
            line = " ".join(words)
        if line.startswith(".ends clock_buffer"):
            lines.append(f"RDELAY {side}3 {side}3_delayed {ohms}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def one(name):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (REPOSITORY / "build" / "spice" / f"{CELL}.spice").read_text()
    if DELAYS[name]:
        text = delayed(text, *DELAYS[name])
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    header = driver.write_header(folder / "header.spice", CORNER, VDD)
    results, _ = driver.run(CELL, folder / "run", header, netlist, VDD, 20e-6)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        rows = dict(zip(DELAYS, pool.map(one, DELAYS)))
    with (HERE / "skew_bound.csv").open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["delay", "skew_first_ps", "skew_settled_ps", "junction_v", "stress_v", "ripple_mv",
                         "supply_ua"])
        for name, results in rows.items():
            writer.writerow([name, *(f"{results[key]:.4g}" for key in
                                     ("skew_first_ps", "skew_settled_ps", "junction_v", "stress_v", "ripple_mv",
                                      "supply_ua"))])
            print(name, ", ".join(f"{key} {value:.4g}" for key, value in results.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
