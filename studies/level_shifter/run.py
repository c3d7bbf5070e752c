import argparse
import csv
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import latch_bench  # noqa: E402
from pauk import batch  # noqa: E402
from pauk.batch import ReportError  # noqa: E402
from pauk.driver_bench import BenchError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
# VNEG held by the bench: the rails_mismatch row's -0.85 V at 1.08 V, and at 1.32 V the most negative settled
# VNEG of the extracted conventional pump over the 18 conditions (-1.248 V at ss_hot,
# studies/pump_bench/results_extracted.csv), rounded out
CONDITIONS = ((1.08, -0.85), (1.32, -1.25))
FIGURES = ("rail_error_mv", "stress_v", "vneg_charge_rise_pc", "vneg_charge_fall_pc")
RUNS = REPOSITORY / "build" / "level_shifter_study"
STRESS_LIMIT = 1.65
RAIL_LIMIT = 50.0


# RUNS
def one(corner, vdd, vneg, netlist):
    folder = batch.worker_folder() / f"{corner}_{vdd:g}"
    try:
        results, places = latch_bench.study(netlist, folder, corner, vdd, vneg)
    except BenchError as error:
        raise BenchError(f"{corner} at {vdd:g} V: {error}") from None
    return {**results, "vneg": vneg, "stress_place": places["stress"], "rail_place": places["rail_error"]}


def run_all(netlist, workers):
    points = [(corner, vdd, vneg, netlist) for vdd, vneg in CONDITIONS for corner in CORNERS]
    outcomes = batch.run_points(one, points, RUNS, workers)
    return {(corner, vdd): outcome for (corner, vdd, _, _), outcome in zip(points, outcomes)}


# REPORT
def write(path, found):
    with pathlib.Path(path).open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vdd", "vneg", *FIGURES, "stress_place", "rail_place"])
        for vdd, _ in CONDITIONS:
            for corner in CORNERS:
                row = found[(corner, vdd)]
                writer.writerow([corner, f"{vdd:g}", f"{row['vneg']:g}", *(f"{row[name]:.6g}" for name in FIGURES),
                                 row["stress_place"], row["rail_place"]])


def read(path):
    found = {}
    with pathlib.Path(path).open(newline="") as file:
        for row in csv.DictReader(file):
            try:
                key = (row["corner"], float(row["vdd"]))
                found[key] = {name: float(row[name]) for name in (*FIGURES, "vneg")}
                found[key]["stress_place"] = row["stress_place"]
            except (KeyError, TypeError, ValueError) as error:
                raise ReportError(f"{path}: row {row}: {error}") from None
    absent = [f"{corner} at {vdd:g} V" for vdd, _ in CONDITIONS for corner in CORNERS if (corner, vdd) not in found]
    if absent:
        raise ReportError(f"{path}: no figures for {', '.join(absent)}")
    return found


def worst(found, name, vdd=None):
    items = [(key, row) for key, row in found.items() if vdd is None or key[1] == vdd]
    return max(items, key=lambda item: item[1][name])


def table(found):
    lines = ["| Corner | VDD (V) | VNEG held (V) | rail error (mV) | stress (V) | where | VNEG charge, CON rise (pC) "
             "| VNEG charge, CON fall (pC) |",
             "|---|---|---|---|---|---|---|---|"]
    for vdd, _ in CONDITIONS:
        for corner in CORNERS:
            row = found[(corner, vdd)]
            lines.append(f"| {corner} | {vdd:.2f} | {row['vneg']:.2f} | {row['rail_error_mv']:.2f} | "
                         f"{row['stress_v']:.3f} | {row['stress_place']} | {row['vneg_charge_rise_pc']:.2f} | "
                         f"{row['vneg_charge_fall_pc']:.2f} |")
    return lines


def summary(found):
    (rail_key, rail), (stress_key, stress) = worst(found, "rail_error_mv"), worst(found, "stress_v")
    low_key, low = worst(found, "stress_v", CONDITIONS[0][0])
    charge = max(max(row["vneg_charge_rise_pc"], row["vneg_charge_fall_pc"]) for row in found.values())
    return [
        f"Rail error at most {rail['rail_error_mv']:.2f} mV ({rail_key[0]}, {rail_key[1]:.2f} V) against "
        f"{RAIL_LIMIT:g} mV, in both power-ups with the latches preset to the other state and after both toggles.",
        f"Stress at most {stress['stress_v']:.3f} V ({stress_key[0]}, {stress_key[1]:.2f} V, {stress['stress_place']}) "
        f"against {STRESS_LIMIT:g} V, and {low['stress_v']:.3f} V at 1.08 V ({low_key[0]}).",
        f"Each CON transition draws at most {charge:.2f} pC from VNEG.",
    ]


def rewrite(readme, found):
    batch.replace_table(readme, "\n".join(table(found) + [""] + summary(found)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/level_shifter/run.py")
    parser.add_argument("--netlist", type=pathlib.Path, default=REPOSITORY / "build/spice/level_shifter.spice")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "results.csv")
    parser.add_argument("--report", action="store_true", help="rewrite the README's table from the CSV")
    arguments = parser.parse_args(argv)
    try:
        if arguments.report:
            rewrite(HERE / "README.md", read(arguments.csv))
            return 0
        if not arguments.netlist.is_file():
            raise BenchError(f"{arguments.netlist}: netlist not found")
        found = run_all(arguments.netlist.resolve(), arguments.workers)
        write(arguments.csv, found)
        for line in summary(found):
            print(line)
    except (BenchError, ReportError, OSError) as error:
        print(f"level_shifter study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
