import argparse
import csv
import math
import pathlib
import sys
import time

from scipy.stats import qmc

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

import bench  # noqa: E402
import sweep  # noqa: E402
from pauk import fit, model  # noqa: E402
from pauk.fit import LIMIT_PCT, relative_pct  # noqa: E402

# LATIN HYPERCUBE
SEED = 1
POINTS = 40
# drawn C at typical MIM, as in the sweeps, so each condition simulates its own corner's C
SPAN = {  # column: low, high, log scale, rounding step
    "c_pf": (2.0, 20.0, True, 0.01),
    "w_um": (2.0, 200.0, True, 0.1),
    "iout_ua": (5.0, 80.0, True, 0.1),
    "alpha": (0.0, 0.2, False, 0.001),
    "beta": (0.0, 0.4, False, 0.001),
    "f_mhz": (5.0, 40.0, True, 0.1),
}
RUNS = REPOSITORY / "build" / "joint"
# the second simulation of the worst points settles twice as long at half the time step
RECHECK_SETTLE = 2 * bench.SETTLE_PERIODS
RECHECK_STEP = bench.STEP / 2
TABLE = HERE / "joint.csv"
FIGURES = ("vneg", "supply")
UNITS = {"vneg": "v", "supply": "ua"}

COLUMNS = ("point", "condition", "corner", "vdd", "c_set_pf", "c_pf", "w_set_um", "w_um", "wn_um", "iout_ua",
           "alpha", "beta", "f_mhz", "load_v", "vneg_sim_v", "vneg_model_v", "vneg_error_pct", "supply_sim_ua",
           "supply_model_ua", "supply_error_pct", "in_domain", "passed", "status", "outside", "vneg_drift_mv",
           "run_s")
NUMBERS = ("vdd", "c_set_pf", "c_pf", "w_set_um", "w_um", "wn_um", "iout_ua", "alpha", "beta", "f_mhz", "load_v")
RESULTS = ("vneg_sim_v", "vneg_model_v", "vneg_error_pct", "supply_sim_ua", "supply_model_ua", "supply_error_pct")


class JointError(ValueError):
    pass


# SAMPLE
def sample(points=POINTS, seed=SEED):
    unit = qmc.LatinHypercube(d=len(SPAN), seed=seed).random(points)
    plan = []
    for row in unit:
        values = {}
        for (column, (low, high, logarithmic, step)), fraction in zip(SPAN.items(), row):
            value = math.exp(math.log(low) + fraction * math.log(high / low)) if logarithmic \
                else low + fraction * (high - low)
            values[column] = min(high, max(low, round(round(value / step) * step, 6)))
        plan.append(values)
    return plan


# BOOKKEEPING
def finite(row, column):
    value = row.get(column)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise JointError(f"point {row.get('point')} at {row.get('condition')}: {column} is not a number: {value!r}")
    return float(value)


def compare(row, constants):
    """One simulated row against the model at its condition's constants.

    A failed run gets no errors and never passes. An overloaded point, which the model refuses,
    is compared with the bare equations and kept out of the domain error.
    """
    entry = dict(row)
    for name in RESULTS:
        entry[name] = None
    for column in ("c_pf", "w_um", "iout_ua", "f_mhz", "vdd", "alpha", "beta"):
        finite(row, column)
    inputs = (row["c_pf"] * 1e-12, row["w_um"] * 1e-6, row["iout_ua"] * 1e-6, row["f_mhz"] * 1e6, row["vdd"],
              row["alpha"], row["beta"])
    entry["load_v"] = float(model.load_loss(inputs[0], inputs[2], inputs[3]))
    reasons = model.domain(*inputs, condition=row["condition"])
    entry["in_domain"] = not reasons
    entry["outside"] = "; ".join(reasons)
    entry["passed"] = False
    if row.get("status") != "ok":
        if not row.get("status"):
            raise JointError(f"point {row.get('point')} at {row.get('condition')}: no status")
        return entry

    if model.overloaded(inputs[0], inputs[2], inputs[3], inputs[4]):
        entry["vneg_model_v"] = float(model.vneg_unchecked(*inputs[:6], constants.k1, constants.k2,
                                                           constants.r_unit, constants.c_unit))
        entry["supply_model_ua"] = 1e6 * float(model.supply_unchecked(*inputs, constants.c_unit,
                                                                      constants.c_buffer, constants.i_leak))
    else:
        entry["vneg_model_v"] = float(model.vneg(*inputs, constants))
        entry["supply_model_ua"] = 1e6 * float(model.supply(*inputs, constants))
    entry["vneg_sim_v"] = finite(row, "vneg_v")
    entry["supply_sim_ua"] = finite(row, "supply_ua")
    if entry["vneg_sim_v"] == 0 or entry["supply_sim_ua"] <= 0:
        raise JointError(f"point {row.get('point')} at {row.get('condition')}: simulated VNEG "
                         f"{entry['vneg_sim_v']} V or supply {entry['supply_sim_ua']} uA cannot give a relative error")
    entry["vneg_error_pct"] = relative_pct(entry["vneg_model_v"], entry["vneg_sim_v"])
    entry["supply_error_pct"] = relative_pct(entry["supply_model_ua"], entry["supply_sim_ua"])
    entry["passed"] = all(abs(entry[f"{figure}_error_pct"]) <= LIMIT_PCT for figure in FIGURES)
    return entry


def compared(entries):
    return [entry for entry in entries if entry["status"] == "ok"]


def worst(entries, figure):
    """The entry of largest |error| of one figure, the first on a tie; None when none was compared."""
    found = None
    for entry in compared(entries):
        if found is None or abs(entry[f"{figure}_error_pct"]) > abs(found[f"{figure}_error_pct"]):
            found = entry
    return found


def failed_inside(entries):
    """The failed runs inside the model's domain; a failure outside it is a listed result, not a fault."""
    return [entry for entry in summary(entries)["failed"] if entry["in_domain"]]


def fitted_load(path=HERE / "sweeps.csv"):
    """The greatest Iout / (2 C f) in V over the good rows of the sweeps."""
    rows = [point for point in fit.read_sweeps(path) if point.good]
    return max(float(model.load_loss(point.c, point.iout, point.f)) for point in rows)


def summary(entries, load_limit=None):
    """Failed runs, misses, points outside the domain and the worst errors inside it, by condition too.

    With a load limit the worst errors are also taken over the points inside the domain whose
    Iout / (2 C f) is at most that limit.
    """
    inside = [entry for entry in entries if entry["in_domain"]]
    spans = {"domain": inside}
    if load_limit is not None:
        spans["load"] = [entry for entry in inside if entry["load_v"] <= load_limit]
    conditions = list(dict.fromkeys(entry["condition"] for entry in entries))
    return {
        "runs": len(entries),
        "failed": [entry for entry in entries if entry["status"] != "ok"],
        "misses": [entry for entry in compared(entries) if not entry["passed"]],
        "outside": [entry for entry in entries if not entry["in_domain"]],
        "worst": {span: {figure: worst(members, figure) for figure in FIGURES} for span, members in spans.items()},
        "conditions": {span: {condition: {figure: worst([entry for entry in members
                                                          if entry["condition"] == condition], figure)
                                          for figure in FIGURES}
                              for condition in conditions}
                       for span, members in spans.items()},
    }


# TABLE
def cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_table(path, entries):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for entry in entries:
            writer.writerow({column: cell(entry.get(column)) for column in COLUMNS})


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise JointError(f"{path}: file not found")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise JointError(f"{path}: line 1: missing columns {', '.join(missing)}")
        entries = [parsed(path, reader.line_num, values) for values in reader]
    if not entries:
        raise JointError(f"{path}: no rows")
    return entries


def parsed(path, line, values):
    if None in values or None in values.values():
        raise JointError(f"{path}: line {line}: {len(COLUMNS)} fields expected")

    def number(column):
        try:
            value = float(values[column])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise JointError(f"{path}: line {line}: column {column}: not a number: {values[column]!r}")
        return value

    def flag(column, allowed=("yes", "no")):
        if values[column] not in allowed:
            raise JointError(f"{path}: line {line}: column {column}: {values[column]!r} is not yes or no")
        return values[column] == "yes"

    entry = dict(values)
    entry["point"] = int(number("point"))
    for column in NUMBERS:
        entry[column] = number(column)
    entry["in_domain"] = flag("in_domain")
    entry["passed"] = flag("passed")
    if not values["status"]:
        raise JointError(f"{path}: line {line}: column status: empty")
    ok = values["status"] == "ok"
    if entry["passed"] and not ok:
        raise JointError(f"{path}: line {line}: a failed run marked as passed")
    for column in RESULTS:
        entry[column] = number(column) if ok else None
    if ok and entry["passed"] != all(abs(entry[f"{figure}_error_pct"]) <= LIMIT_PCT for figure in FIGURES):
        raise JointError(f"{path}: line {line}: column passed does not match the errors")
    return entry


# REPORT
def point_text(entry):
    return (f"point {entry['point']} at {entry['condition']} (C {entry['c_pf']:.3g} pF, W {entry['w_um']:.3g} um, "
            f"Iout {entry['iout_ua']:.3g} uA, alpha {entry['alpha']:.3g}, beta {entry['beta']:.3g}, "
            f"f {entry['f_mhz']:.3g} MHz, Iout/(2 C f) {entry['load_v']:.3f} V)")


def figure_text(entry, figure):
    unit = UNITS[figure]
    label = "V" if unit == "v" else "uA"
    return (f"{entry[f'{figure}_sim_{unit}']:.4g} {label} simulated, {entry[f'{figure}_model_{unit}']:.4g} {label} "
            f"modelled, {entry[f'{figure}_error_pct']:+.2f} %")


def inputs_cells(entry):
    return [str(entry["point"]), entry["condition"], f"{entry['c_pf']:.3g}", f"{entry['w_um']:.3g}",
            f"{entry['iout_ua']:.3g}", f"{entry['alpha']:.3g}", f"{entry['beta']:.3g}", f"{entry['f_mhz']:.3g}",
            f"{entry['load_v']:.3f}"]


INPUT_HEADS = ["Point", "Condition", "C (pF)", "W (um)", "Iout (uA)", "alpha", "beta", "f (MHz)", "Iout/(2 C f) (V)"]


def markdown(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    return lines + ["| " + " | ".join(text.replace("|", "\\|") for text in row) + " |" for row in rows]


def report(entries, load_limit=None):
    found = summary(entries, load_limit)
    titles = {"domain": "worst in the domain",
              "load": f"worst in the domain with Iout/(2 C f) up to {load_limit:.3f} V" if load_limit else ""}
    lines = []
    for span, picks in found["conditions"].items():
        rows = []
        for condition, pair in picks.items():
            cells = [condition]
            for figure in FIGURES:
                entry = pair[figure]
                cells += ["none", ""] if entry is None else [f"{entry[f'{figure}_error_pct']:+.2f}",
                                                             f"{entry['point']} ({entry['load_v']:.3f} V)"]
            rows.append(cells)
        lines += [f"{titles[span]}:", ""]
        lines += markdown(["Condition", "VNEG error (%)", "Point (Iout/(2 C f))", "Supply error (%)",
                           "Point (Iout/(2 C f))"], rows)
        lines.append("")
        for figure in FIGURES:
            entry = found["worst"][span][figure]
            lines.append(f"{titles[span]}, {figure}: none compared" if entry is None
                         else f"{titles[span]}, {figure}: {point_text(entry)}: {figure_text(entry, figure)}")
        lines.append("")

    lines += ["misses:", ""]
    lines += markdown(INPUT_HEADS + ["VNEG error (%)", "Supply error (%)", "In domain"],
                      [inputs_cells(entry) + [f"{entry['vneg_error_pct']:+.2f}", f"{entry['supply_error_pct']:+.2f}",
                                              cell(entry["in_domain"])] for entry in found["misses"]])
    lines += ["", "failed runs:", ""]
    lines += markdown(INPUT_HEADS + ["In domain", "Status"],
                      [inputs_cells(entry) + [cell(entry["in_domain"]), entry["status"]] for entry in found["failed"]])
    inside = sum(1 for entry in entries if entry["in_domain"])
    lines += ["", f"{found['runs']} runs, {inside} in the domain, {len(found['outside'])} outside, "
                  f"{len(found['failed'])} failed, {len(found['misses'])} compared runs miss {LIMIT_PCT:g} %"]
    return lines


# SECOND SIMULATION
def recheck(entries, workers, root, load_limit=None):
    """The worst points of the report, simulated again with a longer settling and a finer step."""
    picks = {}
    for span in summary(entries, load_limit)["worst"].values():
        for figure, entry in span.items():
            if entry is not None:
                picks.setdefault((entry["point"], entry["condition"]), (figure, entry))
    if not picks:
        raise JointError("no compared point in the domain to simulate again")
    runs = []
    for figure, entry in picks.values():
        corner, vdd = sweep.CONDITIONS[entry["condition"]]
        run = bench.point(entry["c_set_pf"], entry["w_set_um"], entry["iout_ua"], entry["alpha"], entry["beta"],
                          corner, vdd, entry["f_mhz"], RECHECK_SETTLE)
        run["deck"] = bench.with_params(run["deck"], {"step": f"{RECHECK_STEP:.3g}"})
        run["steps"] *= 2
        run["name"] += "_recheck"
        runs.append(run)
    rows = bench.simulate_points(runs, workers, root)

    lines = []
    for (figure, entry), row in zip(picks.values(), rows):
        if row["status"] != "ok":
            raise JointError(f"second simulation of {point_text(entry)}: {row['status']}")
        if abs(row["c_pf"] - entry["c_pf"]) > 1e-5 * entry["c_pf"]:
            raise JointError(f"second simulation of point {entry['point']}: C {row['c_pf']} pF, not {entry['c_pf']} pF")
        lines.append(f"{point_text(entry)}, worst {figure}:")
        for name in FIGURES:
            unit = UNITS[name]
            first, again = entry[f"{name}_sim_{unit}"], row[f"{name}_{unit}"]
            lines.append(f"  {name}: {first:.5g} in the table, {again:.5g} after {RECHECK_SETTLE} periods at "
                         f"{RECHECK_STEP * 1e12:g} ps ({relative_pct(first, again):+.3f} %), model error against "
                         f"the second run {relative_pct(entry[f'{name}_model_{unit}'], again):+.2f} %")
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS, help="root of the run folders")
    parser.add_argument("--csv", type=pathlib.Path, default=TABLE)
    parser.add_argument("--report", action="store_true", help="print the report of an existing table, no runs")
    parser.add_argument("--recheck", action="store_true",
                        help="simulate the worst points of an existing table again, longer and finer")
    arguments = parser.parse_args(argv)

    if arguments.report or arguments.recheck:
        try:
            entries = read_table(arguments.csv)
            load_limit = fitted_load()
            lines = (recheck(entries, arguments.workers, arguments.runs / "recheck", load_limit) if arguments.recheck
                     else report(entries, load_limit))
        except ValueError as error:
            print(f"joint: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 1 if failed_inside(entries) and not arguments.recheck else 0

    # POINTS
    fitted = model.load_fit(HERE / "fit.json")
    plan = sample(arguments.points)
    entries, labels = [], []
    for number, values in enumerate(plan, 1):
        for condition, (corner, vdd) in sweep.CONDITIONS.items():
            entries.append(bench.point(values["c_pf"], values["w_um"], values["iout_ua"], values["alpha"],
                                       values["beta"], corner, vdd, values["f_mhz"]))
            labels.append({"point": number, "condition": condition, "c_set_pf": values["c_pf"],
                           "w_set_um": values["w_um"]})

    # RUNS
    start = time.monotonic()
    rows = bench.simulate_points(entries, arguments.workers, arguments.runs)
    seconds = time.monotonic() - start

    # TABLE
    table = [compare({**row, **label}, fitted[label["condition"]]) for row, label in zip(rows, labels)]
    arguments.csv.parent.mkdir(parents=True, exist_ok=True)
    write_table(arguments.csv, table)
    entries = read_table(arguments.csv)
    load_limit = fitted_load()
    print(f"{len(plan)} points at {len(sweep.CONDITIONS)} conditions, {len(rows)} runs on {arguments.workers} "
          f"workers in {seconds:.0f} s ({sum(row.get('run_s', 0) for row in rows):.0f} s of ngspice), "
          f"written to {arguments.csv}")
    print("\n".join(report(entries, load_limit)))
    return 1 if failed_inside(entries) else 0


if __name__ == "__main__":
    sys.exit(main())
