import argparse
import csv
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import buffers_bench  # noqa: E402
from pauk import batch  # noqa: E402
from pauk.batch import ReportError  # noqa: E402
from pauk.driver_bench import BenchError, write_header  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
SUPPLIES = (1.08, 1.32)
ILOAD = 20e-6
FIGURES = ("supply_conventional_ua", "supply_recycling_ua", "saving_pct", "vneg_conventional_v", "vneg_recycling_v",
           "vneg_difference_mv", "ripple_conventional_mv", "ripple_recycling_mv", "skew_conventional_ps",
           "skew_recycling_ps")
RUNS = REPOSITORY / "build" / "buffer_comparison"


# RUNS
def one(corner, vdd, netlists):
    folder = batch.worker_folder() / f"{corner}_{vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder / "header.spice", corner, vdd, ILOAD)
    try:
        results, seconds, _ = buffers_bench.run(netlists, folder / "run", header, vdd, ILOAD)
    except BenchError as error:
        raise BenchError(f"{corner} at {vdd:g} V: {error}") from None
    return {**results, "seconds": sum(seconds)}


def netlists_in(folder, suffix):
    return {cell: pathlib.Path(folder) / f"{cell}{suffix}" for cell in buffers_bench.CELLS}


def run_all(netlists, workers):
    points = [(corner, vdd, netlists) for vdd in SUPPLIES for corner in CORNERS]
    outcomes = batch.run_points(one, points, RUNS, workers)
    return {(corner, vdd): outcome for (corner, vdd, _), outcome in zip(points, outcomes)}


# REPORT
def read(path):
    found = {}
    with pathlib.Path(path).open(newline="") as file:
        for row in csv.DictReader(file):
            try:
                key = (row["corner"], float(row["vdd"]))
                found[key] = {name: float(row[name]) for name in FIGURES}
            except (KeyError, TypeError, ValueError) as error:
                raise ReportError(f"{path}: row {row}: {error}") from None
    absent = [f"{corner} at {vdd:g} V" for vdd in SUPPLIES for corner in CORNERS if (corner, vdd) not in found]
    if absent:
        raise ReportError(f"{path}: no figures for {', '.join(absent)}")
    return found


def table(found):
    lines = ["| Corner | VDD (V) | Conventional (uA) | Recycling (uA) | Saving (%) | VNEG conventional (V) "
             "| VNEG recycling (V) | Ripple conventional (mV) | Ripple recycling (mV) | Skew conventional (ps) "
             "| Skew recycling (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for vdd in SUPPLIES:
        for corner in CORNERS:
            row = found[(corner, vdd)]
            lines.append(f"| {corner} | {vdd:.2f} | {row['supply_conventional_ua']:.1f} | "
                         f"{row['supply_recycling_ua']:.1f} | {row['saving_pct']:.1f} | "
                         f"{row['vneg_conventional_v']:.4f} | {row['vneg_recycling_v']:.4f} | "
                         f"{row['ripple_conventional_mv']:.1f} | {row['ripple_recycling_mv']:.1f} | "
                         f"{row['skew_conventional_ps']:.1f} | {row['skew_recycling_ps']:.1f} |")
    return lines


def summary(found):
    saving = min(found.items(), key=lambda item: item[1]["saving_pct"])
    best = max(found.items(), key=lambda item: item[1]["saving_pct"])
    difference = max(found.items(), key=lambda item: abs(item[1]["vneg_difference_mv"]))
    return [
        f"Saving from {saving[1]['saving_pct']:.1f} % ({saving[0][0]}, {saving[0][1]:.2f} V) to "
        f"{best[1]['saving_pct']:.1f} % ({best[0][0]}, {best[0][1]:.2f} V), against the stretch row's 15 %.",
        f"VNEG of the recycling pump differs by up to {difference[1]['vneg_difference_mv']:+.1f} mV "
        f"({difference[0][0]}, {difference[0][1]:.2f} V).",
    ]


def rewrite(readme, found):
    batch.replace_table(readme, "\n".join(table(found) + [""] + summary(found)))


def write(path, found):
    with pathlib.Path(path).open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vdd", *FIGURES, "seconds"])
        for vdd in SUPPLIES:
            for corner in CORNERS:
                row = found[(corner, vdd)]
                writer.writerow([corner, f"{vdd:g}", *(f"{row[name]:.6g}" for name in FIGURES),
                                 f"{row['seconds']:.1f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/buffer_comparison/run.py")
    parser.add_argument("--netlists", type=pathlib.Path, default=REPOSITORY / "build/signoff/switch_driver/netlists")
    parser.add_argument("--suffix", default=".spice", help="netlist file name after the cell name")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "results.csv")
    parser.add_argument("--report", action="store_true", help="rewrite the README's table from the CSV")
    parser.add_argument("--budget", action="store_true", help="time one run at ss_cold, 1.08 V on one core")
    arguments = parser.parse_args(argv)
    try:
        if arguments.report:
            rewrite(HERE / "README.md", read(arguments.csv))
            return 0
        netlists = netlists_in(arguments.netlists, arguments.suffix)
        if arguments.budget:
            os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
            batch.claim_alone(RUNS / "budget")
            result = one("ss_cold", 1.08, netlists)
            print(", ".join(f"{name} {value:.5g}" for name, value in result.items()))
            return 0
        found = run_all(netlists, arguments.workers)
        write(arguments.csv, found)
        for line in summary(found):
            print(line)
    except (BenchError, ReportError, OSError) as error:
        print(f"buffer_comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
