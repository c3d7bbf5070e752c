import csv
import pathlib
import statistics
import sys
import timeit

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import model  # noqa: E402

REPEATS = 20000


def main():
    constants = model.load_fit(HERE / "fit.json")["ss_cold_1v08"]
    arguments = (10e-12, 20e-6, 20e-6, 20e6, 1.08, 0.0, 0.0, constants)

    def evaluate():
        model.vneg(*arguments)
        model.supply(*arguments)

    seconds = min(timeit.repeat(evaluate, number=REPEATS, repeat=3)) / REPEATS
    with (HERE / "sweeps.csv").open(newline="") as file:
        runs = [float(row["run_s"]) for row in csv.DictReader(file)
                if row["condition"] == "ss_cold_1v08" and row["f_mhz"] == "20"]
    ngspice = statistics.median(runs)
    print(f"model, VNEG and supply at one point: {seconds * 1e6:.1f} us (best of 3 x {REPEATS})")
    print(f"ngspice, one ss_cold point at 20 MHz: {ngspice:.2f} s (median of {len(runs)} sweep runs)")
    print(f"ratio: {ngspice / seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
