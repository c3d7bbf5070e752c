import argparse
import csv
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

import bench  # noqa: E402
from pauk import model, spice  # noqa: E402

# ROWS AND CONDITIONS
VNEG_LIMIT = spice.row_bound("vneg")[1]             # V, a max
SUPPLY_LIMIT = spice.row_bound("supply")[1] * 1e-6  # A, the row is in uA
VNEG_CONDITION = ("ss_cold_1v08", "ss_cold", 1.08)
SUPPLY_CONDITION = ("ff_hot_1v32", "ff_hot", 1.32)
IOUT = 20e-6
FREQUENCY = 20e6

# MAP
# The map reaches past the fitted ranges, which it draws as a dotted box (drawn C of the C sweep).
C_RANGE = (1e-12, 40e-12)
W_RANGE = (1e-6, 1000e-6)
DRAWN_C_FITTED = (2e-12, 20e-12)
STEPS = 161

# BOUNDARY POINTS SIMULATED
VNEG_WIDTHS = [2e-6, 20e-6, 100e-6]    # C found on the vneg boundary at each width
SUPPLY_CAPACITANCES = [10e-12]         # W found on the supply boundary at each capacitance


def mim_scale(condition):
    return spice.mim_scale(spice.corner(condition[1]).cap)


def evaluate(fitted, c, w):
    # c is the drawn C per phase, which each condition's MIM corner scales. The model refuses an
    # overloaded point, so the grid is evaluated only where the load leaves charge, and NaN elsewhere.
    results = []
    for condition, function in ((VNEG_CONDITION, model.vneg), (SUPPLY_CONDITION, model.supply)):
        name, _, vdd = condition
        scaled, widths = np.broadcast_arrays(np.asarray(c, dtype=float) * mim_scale(condition), w)
        served = ~model.overloaded(scaled, IOUT, FREQUENCY, vdd)
        values = np.full(scaled.shape, np.nan)
        values[served] = function(scaled[served], widths[served], IOUT, FREQUENCY, vdd, 0.0, 0.0, fitted[name])
        results.append(values if values.ndim else float(values))
    return tuple(results)


def crossing(function, low, high, target):
    """Bisection on a log scale for function(x) = target; None when the range holds no crossing."""
    below = function(low) - target
    above = function(high) - target
    if not (np.isfinite(below) and np.isfinite(above)):
        raise ValueError(f"no model value at the ends of {low:g} to {high:g}")
    if below * above > 0:
        return None
    for _ in range(60):
        middle = np.sqrt(low * high)
        value = function(middle) - target
        if value * below > 0:
            low, below = middle, value
        else:
            high = middle
    return float(np.sqrt(low * high))


def boundary(fitted):
    points = []
    for w in VNEG_WIDTHS:
        c = crossing(lambda x: evaluate(fitted, x, w)[0], *C_RANGE, VNEG_LIMIT)
        if c is None:
            raise ValueError(f"no vneg boundary in C at W = {w * 1e6:g} um")
        points.append(("vneg", VNEG_CONDITION, c, w))
    for c in SUPPLY_CAPACITANCES:
        w = crossing(lambda x: evaluate(fitted, c, x)[1], *W_RANGE, SUPPLY_LIMIT)
        if w is None:
            raise ValueError(f"no supply boundary in W at C = {c * 1e12:g} pF")
        points.append(("supply", SUPPLY_CONDITION, c, w))
    return points


def plot(path, c, w, vneg, supply, checked):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    feasible = (vneg <= VNEG_LIMIT) & (supply <= SUPPLY_LIMIT)
    axes.contourf(c * 1e12, w * 1e6, feasible.astype(float), levels=[0.5, 1.5], colors=["#cfe8cf"])
    lines = axes.contour(c * 1e12, w * 1e6, vneg, levels=[-1.0, -0.95, VNEG_LIMIT, -0.7], colors="tab:blue")
    axes.clabel(lines, fmt="%.2f V")
    lines = axes.contour(c * 1e12, w * 1e6, supply * 1e6, levels=[60, 90, SUPPLY_LIMIT * 1e6, 150], colors="tab:red")
    axes.clabel(lines, fmt="%.0f uA")
    axes.add_patch(matplotlib.patches.Rectangle(
        (DRAWN_C_FITTED[0] * 1e12, model.RANGES["w"][0] * 1e6), (DRAWN_C_FITTED[1] - DRAWN_C_FITTED[0]) * 1e12,
        (model.RANGES["w"][1] - model.RANGES["w"][0]) * 1e6, fill=False, linestyle=":", linewidth=1.5, color="black",
        label="fitted ranges of C and W"))
    axes.legend(loc="upper left", fontsize=8)
    for row in checked:
        axes.plot(row["c_set_pf"], row["w_um"], "ko")
        axes.annotate(f"{row['figure']} sim {row['simulated']:.3g}", (row["c_set_pf"], row["w_um"]),
                      textcoords="offset points", xytext=(5, 5), fontsize=8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("drawn flying capacitance C per phase at typical MIM (pF)")
    axes.set_ylabel("transfer PMOS width W (um), NMOS W/2")
    axes.set_title("Feasible region: VNEG at ss_cold 1.08 V (blue), supply at ff_hot 1.32 V (red)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit", type=pathlib.Path, default=HERE / "fit.json")
    parser.add_argument("--workers", type=int, choices=[1, 2], default=2)
    parser.add_argument("--no-simulation", action="store_true", help="model only, no boundary check")
    arguments = parser.parse_args(argv)
    fitted = model.load_fit(arguments.fit)

    # MODEL MAP
    c_values = np.geomspace(*C_RANGE, STEPS)
    w_values = np.geomspace(*W_RANGE, STEPS)
    c, w = np.meshgrid(c_values, w_values)
    vneg, supply = evaluate(fitted, c, w)
    with (HERE / "feasible_map.csv").open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["c_pf", "w_um", "vneg_ss_cold_1v08_v", "supply_ff_hot_1v32_ua", "feasible"])
        for row in range(0, STEPS, 8):
            for column in range(0, STEPS, 8):
                writer.writerow([f"{c[row, column] * 1e12:.4g}", f"{w[row, column] * 1e6:.4g}",
                                 f"{vneg[row, column]:.4f}", f"{supply[row, column] * 1e6:.2f}",
                                 int(vneg[row, column] <= VNEG_LIMIT and supply[row, column] <= SUPPLY_LIMIT)])

    # BOUNDARY CHECK
    checked = []
    points = boundary(fitted)
    entries = [bench.point(cb * 1e12, wb * 1e6, IOUT * 1e6, 0.0, 0.0, corner, vdd, FREQUENCY / 1e6)
               for _, (_, corner, vdd), cb, wb in points]
    results = [None] * len(entries) if arguments.no_simulation else bench.simulate_points(entries, arguments.workers)
    for (figure, (condition, corner, vdd), cb, wb), entry, result in zip(points, entries, results):
        # the model at the C that the run simulated, which the unit's 5 nm grid moves off the boundary
        inputs = (entry["c_pf"] * 1e-12, entry["w_um"] * 1e-6, IOUT, FREQUENCY, vdd, 0.0, 0.0, fitted[condition])
        row = {"figure": figure, "condition": condition, "c_set_pf": cb * 1e12, "c_pf": entry["c_pf"],
               "w_um": entry["w_um"], "limit": VNEG_LIMIT if figure == "vneg" else SUPPLY_LIMIT * 1e6,
               "modelled": float(model.vneg(*inputs)) if figure == "vneg" else float(model.supply(*inputs)) * 1e6}
        if result is not None:
            if result["status"] != "ok":
                raise SystemExit(f"boundary point {entry['name']}: {result['status']}")
            row["simulated"] = result["vneg_v"] if figure == "vneg" else result["supply_ua"]
            row["error_pct"] = 100 * (row["modelled"] - row["simulated"]) / abs(row["simulated"])
        checked.append(row)
    with (HERE / "boundary.csv").open("w", newline="") as file:
        columns = ["figure", "condition", "c_set_pf", "c_pf", "w_um", "limit", "modelled", "simulated", "error_pct"]
        writer = csv.DictWriter(file, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in checked:
            writer.writerow({key: (f"{row[key]:.5g}" if isinstance(row.get(key), float) else row.get(key, ""))
                             for key in columns})
        for row in checked:
            print(", ".join(f"{key} {row.get(key, '')}" for key in columns))

    if not arguments.no_simulation:
        plot(HERE / "feasible_map.png", c, w, vneg, supply, checked)
    return 0


if __name__ == "__main__":
    sys.exit(main())
