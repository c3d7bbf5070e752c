import argparse
import csv
import math
import pathlib
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from pauk import model

LIMIT_PCT = 10.0
GOOD = ("", "ok")

# column: attribute, factor to SI, must be strictly positive
INPUTS = {
    "c_pf": ("c", 1e-12, True),
    "w_um": ("w", 1e-6, True),
    "iout_ua": ("iout", 1e-6, False),
    "f_mhz": ("f", 1e6, True),
    "vdd": ("vdd", 1.0, True),
    "alpha": ("alpha", 1.0, False),
    "beta": ("beta", 1.0, False),
}
OUTPUTS = {"vneg_v": ("vneg", 1.0), "supply_ua": ("supply", 1e-6)}
LABELS = ("sweep", "condition", "corner", "status")
REQUIRED = LABELS + tuple(INPUTS) + tuple(OUTPUTS)

# FIT PARAMETERS
# The fit works on k1, k2, r_unit, c_unit, c_buffer and i_leak divided by these scales, so that every
# parameter is of order one (k2 in 1/mA, r_unit in kOhm um, c_unit in fF/um, c_buffer in pF, i_leak in uA).
SCALES = np.array([1.0, 1e3, 1e-3, 1e-9, 1e-12, 1e-6])
LOWER = np.array([0.0, 0.0, 1e-6, 0.0, 0.0, 0.0])
# k' and k'' are capped so that each alone can take at most the whole gain over the swept
# loads. Without the cap a fit with a vanishing RC term runs k' up and R' down together.
SMALLEST_LOAD = 1e-6   # A, sets the cap on k'' when a condition has no load sweep
# The RC term vanishes for a low R', which leaves k' and R' without a gradient, so the fit
# starts from three values of R' a decade apart and keeps the lowest cost.
STARTS = (
    np.array([0.1, 1.0, 0.3, 1.0, 1.0, 1.0]),
    np.array([0.1, 1.0, 3.0, 1.0, 1.0, 1.0]),
    np.array([0.1, 1.0, 30.0, 1.0, 1.0, 1.0]),
)
MINIMUM_ROWS = 3


class SweepError(ValueError):
    pass


def condition_name(corner, vdd):
    """A fit condition is a corner at a supply, both named, so tt at 1.08 V is never taken for tt."""
    return f"{corner}_{vdd:.2f}".replace(".", "v")


@dataclass
class Point:
    path: str
    line: int
    sweep: str
    condition: str
    status: str                  # "ok", or the reason the run failed
    c: float = None              # F
    w: float = None              # m
    iout: float = None           # A
    f: float = None              # Hz
    vdd: float = None            # V
    alpha: float = None
    beta: float = None
    vneg: float = None           # V, simulated
    supply: float = None         # A, simulated
    fields: dict = field(default_factory=dict)   # every column as written

    @property
    def good(self):
        return self.status == "ok"

    @property
    def modelled(self):
        return all(getattr(self, INPUTS[column][0]) is not None for column in INPUTS)


# READING
def number(path, line, column, text, strict=None):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise SweepError(f"{path}: line {line}: column {column}: not a number: {text!r}")
    if strict is not None and (value <= 0 if strict else value < 0):
        relation = "> 0" if strict else ">= 0"
        raise SweepError(f"{path}: line {line}: column {column}: must be {relation}, got {text!r}")
    return value


def lenient(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def read_sweeps(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: file not found")

    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        header = reader.fieldnames
        if not header:
            raise SweepError(f"{path}: line 1: no header")
        header = [name.strip() for name in header]
        reader.fieldnames = header
        for column in REQUIRED:
            if column not in header:
                raise SweepError(f"{path}: line 1: column {column}: missing from the header")

        points = []
        for values in reader:
            line = reader.line_num
            if None in values or None in values.values():
                raise SweepError(f"{path}: line {line}: {len(header)} fields expected")
            points.append(parse(path, line, {key: text.strip() for key, text in values.items()}))

    if not points:
        raise SweepError(f"{path}: no sweep rows")
    return points


def parse(path, line, values):
    status = values["status"]
    point = Point(str(path), line, values["sweep"], values["condition"],
                  "ok" if status.lower() in GOOD else status, fields=values)
    if not point.condition:
        raise SweepError(f"{path}: line {line}: column condition: empty")
    expected = condition_name(values["corner"], number(path, line, "vdd", values["vdd"], True))
    if point.condition != expected:
        raise SweepError(f"{path}: line {line}: column condition: {point.condition!r} is not corner "
                         f"{values['corner']!r} at vdd {values['vdd']} ({expected!r})")

    if point.good:
        for column, (name, factor, strict) in INPUTS.items():
            setattr(point, name, number(path, line, column, values[column], strict) * factor)
        for column, (name, factor) in OUTPUTS.items():
            value = number(path, line, column, values[column])
            if value == 0 or (name == "supply" and value < 0):
                raise SweepError(f"{path}: line {line}: column {column}: "
                                 f"must be {'> 0' if name == 'supply' else 'non-zero'}, got {values[column]!r}")
            setattr(point, name, value * factor)
        if model.overloaded(point.c, point.iout, point.f, point.vdd):
            raise SweepError(f"{path}: line {line}: outside the model's domain, overloaded, "
                             + model.overload_text(point.c, point.iout, point.f, point.vdd))
        return point

    # a failed run keeps whatever inputs it has, and its results are never read
    for column, (name, factor, strict) in INPUTS.items():
        value = lenient(values[column])
        if value is not None and not (value <= 0 if strict else value < 0):
            setattr(point, name, value * factor)
    return point


# FITTING
def arrays(points):
    names = ("c", "w", "iout", "f", "vdd", "alpha", "beta", "vneg", "supply")
    return {name: np.array([getattr(point, name) for point in points]) for name in names}


def residuals(x, data):
    k1, k2, r_unit, c_unit, c_buffer, i_leak = x * SCALES
    vneg = model.vneg_unchecked(data["c"], data["w"], data["iout"], data["f"], data["vdd"],
                                data["alpha"], k1, k2, r_unit, c_unit)
    supply = model.supply_unchecked(data["c"], data["w"], data["iout"], data["f"], data["vdd"],
                                    data["alpha"], data["beta"], c_unit, c_buffer, i_leak)
    return np.concatenate([(vneg - data["vneg"]) / np.abs(data["vneg"]),
                           (supply - data["supply"]) / data["supply"]])


def upper_bounds(data):
    largest = max(float(data["iout"].max()), SMALLEST_LOAD)
    return np.array([1.0, 1.0 / largest / SCALES[1], np.inf, np.inf, np.inf, np.inf])


def fit_condition(points):
    data = arrays(points)
    upper = upper_bounds(data)
    best = None
    for start in STARTS:
        start = np.minimum(start, upper / 2)
        result = least_squares(residuals, start, args=(data,), bounds=(LOWER, upper),
                               method="trf", ftol=1e-14, xtol=1e-14, gtol=1e-14, max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    return model.Constants(*(float(value) for value in best.x * SCALES))


def fit(rows):
    conditions = {}
    for point in rows:
        if point.good:
            conditions.setdefault(point.condition, []).append(point)
    if not conditions:
        raise ValueError("no good sweep rows to fit")

    fitted = {}
    for condition, points in conditions.items():
        if len(points) < MINIMUM_ROWS:
            raise ValueError(f"condition {condition}: {len(points)} good rows, "
                             f"at least {MINIMUM_ROWS} needed for the fit")
        fitted[condition] = fit_condition(points)
    return fitted


# ERROR TABLE
COLUMNS = ("line", "sweep", "condition", "corner", "vdd", "c_pf", "w_um", "iout_ua", "alpha", "beta",
           "f_mhz", "vneg_sim_v", "vneg_model_v", "vneg_error_pct", "supply_sim_ua", "supply_model_ua",
           "supply_error_pct", "passed", "status")
FIGURES = ("vneg", "supply")


def relative_pct(modelled, simulated):
    return 100.0 * (modelled - simulated) / abs(simulated)


def table(rows, constants):
    entries = []
    for point in rows:
        entry = {"line": point.line, "sweep": point.sweep, "condition": point.condition,
                 "corner": point.fields.get("corner", ""), "status": point.status}
        for column in ("vdd", "c_pf", "w_um", "iout_ua", "alpha", "beta", "f_mhz"):
            entry[column] = point.fields[column]
        for name in ("vneg_sim_v", "vneg_model_v", "vneg_error_pct",
                     "supply_sim_ua", "supply_model_ua", "supply_error_pct", "passed"):
            entry[name] = None

        if point.condition not in constants:
            if point.good:
                raise ValueError(f"{point.path}: line {point.line}: no constants for condition {point.condition}")
            entries.append(entry)
            continue

        if point.modelled and not model.overloaded(point.c, point.iout, point.f, point.vdd):
            arguments = (point.c, point.w, point.iout, point.f, point.vdd, point.alpha, point.beta,
                         constants[point.condition])
            entry["vneg_model_v"] = float(model.vneg(*arguments))
            entry["supply_model_ua"] = float(model.supply(*arguments)) * 1e6

        if point.good:
            entry["vneg_sim_v"] = point.vneg
            entry["supply_sim_ua"] = point.supply * 1e6
            entry["vneg_error_pct"] = relative_pct(entry["vneg_model_v"], entry["vneg_sim_v"])
            entry["supply_error_pct"] = relative_pct(entry["supply_model_ua"], entry["supply_sim_ua"])
            entry["passed"] = all(abs(entry[f"{figure}_error_pct"]) <= LIMIT_PCT for figure in FIGURES)
        entries.append(entry)
    return entries


def worst(entries):
    found = None
    for entry in entries:
        for figure in FIGURES:
            error = entry[f"{figure}_error_pct"]
            if error is None:
                continue
            if found is None or abs(error) > abs(found[0][f"{found[1]}_error_pct"]):
                found = (entry, figure)
    if found is None:
        raise ValueError("no good rows in the table")
    return found


def write_table(path, entries):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for entry in entries:
            writer.writerow({key: format_cell(entry[key]) for key in COLUMNS})


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.6g}"
    return value


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pauk.fit")
    parser.add_argument("sweeps", help="sweep CSV of the model study")
    parser.add_argument("--out", help="folder for fit.json and error_table.csv (default: the CSV's folder)")
    parser.add_argument("--constants", help="fit.json to compare against instead of fitting (no fit.json written)")
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out) if arguments.out else pathlib.Path(arguments.sweeps).parent
    try:
        rows = read_sweeps(arguments.sweeps)
        constants = model.load_fit(arguments.constants) if arguments.constants else fit(rows)
        entries = table(rows, constants)
        entry, figure = worst(entries)
    except ValueError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    if not arguments.constants:
        model.save_fit(out / "fit.json", constants)
    write_table(out / "error_table.csv", entries)

    for condition, values in constants.items():
        print(f"{condition}: k1 {values.k1:.4g}, k2 {values.k2:.4g} 1/A, r_unit {values.r_unit:.4g} ohm m, "
              f"c_unit {values.c_unit:.4g} F/m, c_buffer {values.c_buffer:.4g} F, i_leak {values.i_leak:.4g} A")

    failed = [row for row in entries if row["passed"] is None]
    for row in failed:
        print(f"failed: line {row['line']} ({row['sweep']} sweep, {row['condition']}): {row['status']}")

    unit = "v" if figure == "vneg" else "ua"
    print(f"worst: {figure} at line {entry['line']} ({entry['sweep']} sweep, {entry['condition']}), "
          f"simulated {entry[f'{figure}_sim_{unit}']:.4g}, model {entry[f'{figure}_model_{unit}']:.4g} "
          f"{'V' if unit == 'v' else 'uA'}, {entry[f'{figure}_error_pct']:+.2f} %")

    outside = sum(1 for row in entries if row["passed"] is False)
    print(f"{outside} of {len(entries) - len(failed)} points outside {LIMIT_PCT:g} %, {len(failed)} failed rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
