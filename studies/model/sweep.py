import argparse
import csv
import pathlib
import sys
import time

import bench
from pauk.fit import condition_name

HERE = pathlib.Path(__file__).resolve().parent

# the optimiser's five conditions, and tt at its own supply
CONDITIONS = {condition_name(corner, vdd): (corner, vdd) for corner, vdd in (
    ("tt", 1.20), ("ss_cold", 1.08), ("ss_hot", 1.08), ("ss_cold", 1.32), ("ff_hot", 1.32), ("ff_cold", 1.32))}
START = {"c_pf": 10.0, "w_um": 20.0, "iout_ua": 20.0, "alpha": 0.0, "beta": 0.0, "f_mhz": 20.0}
SWEEPS = {
    "c_pf": [2, 4, 6, 8, 10, 14, 20],
    "w_um": [2, 5, 10, 20, 40, 100, 200],
    "iout_ua": [5, 10, 20, 40, 80],
    "alpha": [0, 0.02, 0.05, 0.1, 0.2],
    "beta": [0, 0.05, 0.1, 0.2, 0.4],
    "f_mhz": [5, 10, 20, 40],
}
# the load sweep again on narrow switches, where the RC loss is large enough to tell k' from k''
NARROW = {"w_um": 2.0, "iout_ua": [5, 20, 80]}

COLUMNS = ["sweep", "condition", "corner", "process", "temp", "vdd", "corner_vdd", "mim", "c_set_pf", "c_pf", "w_um", "wn_um", "iout_ua", "alpha",
           "beta", "f_mhz", "creservoir_pf", "vneg_v", "supply_ua", "vneg_drift_mv", "run_s", "status"]


def plan(short):
    rows = []
    for condition in CONDITIONS:
        if short:
            rows.append(("start", condition, dict(START)))
            continue
        for swept, values in SWEEPS.items():
            for value in values:
                rows.append((swept, condition, {**START, swept: float(value)}))
        for value in NARROW["iout_ua"]:
            rows.append(("iout_ua_w2", condition, {**START, "w_um": NARROW["w_um"], "iout_ua": float(value)}))
    return rows


def text(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return "" if value is None else str(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--short", action="store_true", help="the starting point at each condition")
    parser.add_argument("--settle-periods", type=int, default=bench.SETTLE_PERIODS,
                        help="clock periods before the measured window")
    parser.add_argument("--runs", type=pathlib.Path, default=bench.RUNS, help="root of the run folders")
    parser.add_argument("--csv", type=pathlib.Path)
    arguments = parser.parse_args()
    output = arguments.csv or (arguments.runs / "short.csv" if arguments.short else HERE / "sweeps.csv")

    # POINTS
    # A point shared by several sweeps (the starting point) is simulated once.
    rows = plan(arguments.short)
    points = {}
    names = []
    for _, condition, values in rows:
        corner, vdd = CONDITIONS[condition]
        key = (condition, *values.values())
        if key not in points:
            points[key] = bench.point(values["c_pf"], values["w_um"], values["iout_ua"], values["alpha"],
                                      values["beta"], corner, vdd, values["f_mhz"], arguments.settle_periods)
        names.append(points[key]["name"])

    # RUNS
    start = time.monotonic()
    entries = list(points.values())
    results = {entry["name"]: result
               for entry, result in zip(entries, bench.simulate_points(entries, arguments.workers, arguments.runs))}
    seconds = time.monotonic() - start

    # TABLE
    table = []
    for (swept, condition, values), name in zip(rows, names):
        table.append({"sweep": swept, "condition": condition, "c_set_pf": values["c_pf"], **results[name]})
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in table:
            writer.writerow({key: text(row.get(key)) for key in COLUMNS})

    failed = [row for row in table if row["status"] != "ok"]
    print(f"{len(points)} runs for {len(table)} rows on {arguments.workers} workers in {seconds:.0f} s, "
          f"written to {output}")
    for row in failed:
        print(f"FAILED {row['sweep']} {row['condition']} {row['name']}: {row['status']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
