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

RUNS = REPOSITORY / "build" / "convergence"
# (corner, vdd, coarse step, fine step); the first row of each corner is the reference
POINTS = [
    ("ss_cold", 1.32, 0.2e-9, 10e-12),
    ("ss_cold", 1.32, 1e-9, 100e-12),
    ("ss_cold", 1.32, 2e-9, 200e-12),
    ("ff_cold", 1.32, 0.2e-9, 10e-12),
    ("ff_cold", 1.32, 1e-9, 100e-12),
    ("ff_cold", 1.32, 2e-9, 200e-12),
]
FIGURES = ("vneg_v", "supply_ua", "ripple_mv", "startup_us", "stress_v", "junction_v", "skew_first_ps",
           "skew_settled_ps")


def one(point, netlist, cell):
    corner, vdd, coarse, fine = point
    folder = RUNS / f"{corner}_{vdd:g}_{coarse * 1e9:g}n_{fine * 1e12:g}p".replace(".", "p")
    folder.mkdir(parents=True, exist_ok=True)
    driver.COARSE_STEP, driver.FINE_STEP = coarse, fine
    header = driver.write_header(folder / "header.spice", corner, vdd)
    results, places = driver.run(cell, folder / "run", header, netlist, vdd, 20e-6)
    return {"corner": corner, "vdd": vdd, "coarse_ns": coarse * 1e9, "fine_ps": fine * 1e12, **results,
            "seconds": sum(places["seconds"])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=REPOSITORY / "build" / "spice" /
                        "charge_pump_conventional.spice")
    parser.add_argument("--cell", default="charge_pump_conventional")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "convergence.csv")
    arguments = parser.parse_args()

    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(one, POINTS, [arguments.netlist.resolve()] * len(POINTS),
                             [arguments.cell] * len(POINTS)))
    with arguments.csv.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=["corner", "vdd", "coarse_ns", "fine_ps", *FIGURES, "seconds"],
                                lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})

    # ERROR AGAINST THE FINEST RUN OF EACH CORNER
    for row in rows:
        reference = next(item for item in rows if item["corner"] == row["corner"] and item["vdd"] == row["vdd"])
        ripple = 100 * (row["ripple_mv"] - reference["ripple_mv"]) / reference["ripple_mv"]
        print(f"{row['corner']} {row['vdd']:g} V, {row['coarse_ns']:g} ns / {row['fine_ps']:g} ps: "
              f"ripple {row['ripple_mv']:.3f} mV ({ripple:+.1f} %), junction {row['junction_v']:.3f} V, "
              f"stress {row['stress_v']:.3f} V, start-up {row['startup_us']:.3f} us, {row['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
