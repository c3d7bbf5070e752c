import argparse
import csv
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import batch, spice  # noqa: E402
from pauk.batch import ReportError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
# the optimiser's unit and a 10 x 10 um device, as (w, l, ng) in um
DEVICES = {"unit": (70.0, 3.0, 7), "square": (10.0, 10.0, 1)}
BIASES = (-1.08, -1.32)       # gate to well, the flying capacitor's and the reservoir's at the two supplies
CV_STEP = 0.03                # V, from 0 to -1.32
FREQUENCY = 1e6
REFERENCE = 1e-9              # F, on 1 MOhm, so that omega R C is 6283 and the operating point has a stiff node
SWEEP_STEP = 0.015            # V, of the gate-current sweep
RESERVOIR_UNITS = (1, 2, 4, 9, 16, 25, 36)
LEAKAGE_CORNER = "ff_hot"     # ff, 125 C
RUNS = REPOSITORY / "build" / "mos_capacitor_study"

MODELS = pathlib.Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"
EPSILON_0 = 8.8541878128e-12  # F/m

FIGURES = ("c_unit_1p08", "c_unit_1p32", "c_square_1p08", "c_square_1p32", "c_area_1p08", "c_edge_1p08",
           "ig_unit_1p08", "ig_unit_1p32", "ig_square_1p32", "cox")


# HAND FIGURE
def oxide_capacitance(process, kit_root=None):
    """eps0 epsroxo / toxo of sg13_lv_pmos at a process corner, in fF/um2, from the kit's model cards."""
    models = pathlib.Path(kit_root or spice.kit_folder()) / MODELS
    cards = models / "sg13g2_moslv_parm.lib"
    corners = models / "cornerMOSlv.lib"
    for path in (cards, corners):
        if not path.is_file():
            raise ReportError(f"{path}: file not found")
    text = cards.read_text()
    found = re.search(r"^\.model\s+sg13g2_lv_pmos_psp\s(.*?)(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ReportError(f"{cards}: no model sg13g2_lv_pmos_psp")
    toxo = re.search(r"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*(\w+)'", found.group(1))
    epsroxo = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", found.group(1))
    if not toxo or not epsroxo:
        raise ReportError(f"{cards}: sg13g2_lv_pmos_psp sets no toxo or epsroxo")
    section = re.search(rf"^\.LIB\s+mos_{process}\s*$(.*?)^\.ENDL\s+mos_{process}\s*$", corners.read_text(),
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise ReportError(f"{corners}: no section mos_{process}")
    scale = re.search(rf"^\s*\.param\s+{toxo.group(2)}\s*=\s*([0-9.eE+-]+)\s*$", section.group(1), re.MULTILINE)
    if not scale:
        raise ReportError(f"{corners}: section mos_{process} sets no {toxo.group(2)}")
    thickness = float(toxo.group(1)) * float(scale.group(1))
    return EPSILON_0 * float(epsroxo.group(1)) / thickness * 1e3


# DECKS
def area(device):
    w, l, _ = DEVICES[device]
    return w * l


def instance(device, gate):
    w, l, ng = DEVICES[device]
    return f"XM{device} 0 {gate} 0 0 sg13_lv_pmos w={w:g}u l={l:g}u ng={ng}"


def capacitance_deck(condition, bias):
    """Each device's gate current at 1 MHz into a reference capacitor, whose real voltage is then C over it."""
    lines = [f"* mos_capacitor C at {bias:g} V, {condition.name}", condition.libraries(), f".temp {condition.temp:g}",
             ".options klu"]
    for device in DEVICES:
        lines += [f"V{device} g_{device} 0 dc {bias:g} ac 1", instance(device, f"g_{device}"),
                  f"F{device} q_{device} 0 V{device} 1", f"C{device} q_{device} 0 {REFERENCE:g}",
                  f"R{device} q_{device} 0 1meg"]
    lines += [f".ac lin 3 {FREQUENCY / 2:g} {FREQUENCY * 1.5:g}"]
    lines += [f".meas ac c_{device} find v(q_{device}) at={FREQUENCY:g}" for device in DEVICES]
    return "\n".join(lines + [".end"]) + "\n"


def current_deck(condition):
    lines = [f"* mos_capacitor gate current, {condition.name}", condition.libraries(), f".temp {condition.temp:g}",
             ".options klu", "VG g 0 dc 0"]
    for device in DEVICES:
        lines += [f"V{device} g g_{device} 0", instance(device, f"g_{device}")]
    stop = min(BIASES) - SWEEP_STEP
    lines += [f".dc VG 0 {stop:g} {-SWEEP_STEP:g}"]
    for device in DEVICES:
        for bias in BIASES:
            lines.append(f".meas dc ig_{device}_{tag(bias)} find i(V{device}) at={bias:g}")
    return "\n".join(lines + [".end"]) + "\n"


def charge_deck(condition, bias, step=0.01):
    """A second measure of C: the charge that a 10 mV step about the bias moves onto the unit's gate."""
    start, stop = bias + step / 2, bias - step / 2
    return "\n".join([
        f"* mos_capacitor charge of a {step * 1e3:g} mV step at {bias:g} V, {condition.name}", condition.libraries(),
        f".temp {condition.temp:g}", ".options klu",
        f"VG g 0 pwl(0 {start:g} 10n {start:g} 20n {stop:g} 40n {stop:g})", instance("unit", "g"),
        ".tran 0.1n 40n",
        ".meas tran q integ i(VG) from=5n to=35n",
        ".meas tran leak_start find i(VG) at=5n",
        ".meas tran leak_stop find i(VG) at=35n",
        ".end"]) + "\n"


def charge_capacitance(values, step=0.01):
    """pF of the unit, with the gate current's share of the integral taken off."""
    leakage = (values["leak_start"] * 15e-9 + values["leak_stop"] * 15e-9)
    return (values["q"] - leakage) / step * 1e12


def tag(bias):
    return f"{abs(bias):.2f}".replace(".", "p")


def cv_biases():
    count = round(abs(min(BIASES)) / CV_STEP)
    return [round(-index * CV_STEP, 3) for index in range(count + 1)]


# RUNS
def jobs():
    found = []
    for corner in CORNERS:
        condition = spice.corner(corner)
        for bias in cv_biases():
            found.append(spice.Job(f"c_{corner}_{tag(bias)}", capacitance_deck(condition, bias),
                                   tuple(f"c_{device}" for device in DEVICES)))
        found.append(spice.Job(f"ig_{corner}", current_deck(condition),
                               tuple(f"ig_{device}_{tag(bias)}" for device in DEVICES for bias in BIASES)))
    found.append(spice.Job("charge_tt", charge_deck(spice.corner("tt"), BIASES[0]), ("q", "leak_start", "leak_stop")))
    return found


def run_all(workers):
    plan = jobs()
    values = dict(zip((job.name for job in plan), spice.batch(plan, RUNS, workers)))
    curve, rows = [], {}
    for corner in CORNERS:
        for bias in cv_biases():
            entry = values[f"c_{corner}_{tag(bias)}"]
            curve.append({"corner": corner, "bias_v": bias,
                          **{f"c_{device}": entry[f"c_{device}"] * REFERENCE * 1e15 / area(device)
                             for device in DEVICES}})
        rows[corner] = figures(corner, curve, values[f"ig_{corner}"])
    rows["tt"]["c_unit_charge_1p08"] = charge_capacitance(values["charge_tt"]) * 1e3 / area("unit")
    return rows, curve


def figures(corner, curve, currents):
    """fF/um2 of gate at both biases, the area and edge terms, nA/um2 of gate current, and the hand figure."""
    condition = spice.corner(corner)
    at = {(point["bias_v"], device): point[f"c_{device}"] for point in curve if point["corner"] == corner
          for device in DEVICES}
    row = {"corner": corner, "process": condition.process, "temp": condition.temp}
    for bias in BIASES:
        for device in DEVICES:
            row[f"c_{device}_{tag(bias)}"] = at[(bias, device)]
    row["c_area_1p08"], row["c_edge_1p08"] = split(at[(BIASES[0], "unit")], at[(BIASES[0], "square")])
    # current out of the gate into its node, which the pump must take out of VNEG
    for device in DEVICES:
        for bias in BIASES:
            row[f"ig_{device}_{tag(bias)}"] = -currents[f"ig_{device}_{tag(bias)}"] * 1e9 / area(device)
    row["cox"] = oxide_capacitance(condition.process)
    return row


def split(unit, square):
    """C = c_area W L + c_edge W solved on the two devices, from their fF/um2, as (fF/um2, fF/um)."""
    (w1, l1, _), (w2, l2, _) = DEVICES["unit"], DEVICES["square"]
    total1, total2 = unit * w1 * l1, square * w2 * l2
    c_area = (total1 / w1 - total2 / w2) / (l1 - l2)
    return c_area, total1 / w1 - c_area * l1


# PICKS
def extreme(rows, name, largest):
    """The corner of the largest or the smallest figure, as (corner, value)."""
    if not rows:
        raise ReportError(f"no rows to pick {name} from")
    pick = max if largest else min
    corner = pick(rows, key=lambda key: rows[key][name])
    return corner, rows[corner][name]


def reservoir_load(rows):
    """nA of gate current that reservoirs of the optimiser's unit draw from VNEG at ff, 125 C and 1.32 V."""
    per_unit = rows[LEAKAGE_CORNER]["ig_unit_1p32"] * area("unit")
    return [(units, units * per_unit) for units in RESERVOIR_UNITS]


# FILES
def write(folder, rows, curve):
    folder = pathlib.Path(folder)
    names = ["corner", "process", "temp", *FIGURES, "c_unit_charge_1p08"]
    with (folder / "results.csv").open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(names)
        for corner in CORNERS:
            row = rows[corner]
            writer.writerow([corner, row["process"], f"{row['temp']:g}", *(f"{row[name]:.7g}" for name in FIGURES),
                             f"{row['c_unit_charge_1p08']:.6g}" if "c_unit_charge_1p08" in row else ""])
    with (folder / "cv.csv").open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "bias_v", "c_unit", "c_square"])
        for point in curve:
            writer.writerow([point["corner"], f"{point['bias_v']:g}", f"{point['c_unit']:.6g}",
                             f"{point['c_square']:.6g}"])


def read(path):
    rows = {}
    with pathlib.Path(path).open(newline="") as file:
        for row in csv.DictReader(file):
            try:
                entry = {"corner": row["corner"], "process": row["process"], "temp": float(row["temp"]),
                         **{name: float(row[name]) for name in FIGURES}}
                if row.get("c_unit_charge_1p08"):
                    entry["c_unit_charge_1p08"] = float(row["c_unit_charge_1p08"])
            except (KeyError, TypeError, ValueError) as error:
                raise ReportError(f"{path}: row {row}: {error}") from None
            rows[entry["corner"]] = entry
    absent = [corner for corner in CORNERS if corner not in rows]
    if absent:
        raise ReportError(f"{path}: no figures for {', '.join(absent)}")
    if "c_unit_charge_1p08" not in rows["tt"]:
        raise ReportError(f"{path}: no charge figure at tt")
    return rows


def read_curve(path):
    curve = []
    with pathlib.Path(path).open(newline="") as file:
        for row in csv.DictReader(file):
            try:
                curve.append({"corner": row["corner"], "bias_v": float(row["bias_v"]), "c_unit": float(row["c_unit"]),
                              "c_square": float(row["c_square"])})
            except (KeyError, TypeError, ValueError) as error:
                raise ReportError(f"{path}: row {row}: {error}") from None
    if not curve:
        raise ReportError(f"{path}: no points")
    return curve


def plot(curve, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        points = [point for point in curve if point["corner"] == corner]
        style = {"linewidth": 2.2, "color": "black"} if corner == "tt" else {"linewidth": 1.0}
        axes.plot([-point["bias_v"] for point in points], [point["c_unit"] for point in points], label=corner, **style)
    axes.set_xlabel("well above gate (V)")
    axes.set_ylabel("C per gate area (fF/um2)")
    axes.set_title("sg13_lv_pmos as capacitor, w = 70, l = 3, fingers = 7, 1 MHz")
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=3, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# REPORT
def tables(rows):
    lines = ["| Corner | T (C) | unit, -1.08 V | unit, -1.32 V | 10 x 10, -1.08 V | 10 x 10, -1.32 V | "
             "area term, -1.08 V | edge term, -1.08 V (fF/um) | Cox (hand) | gate current, -1.32 V (nA/um2) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        row = rows[corner]
        lines.append(f"| {corner} | {row['temp']:g} | {row['c_unit_1p08']:.2f} | {row['c_unit_1p32']:.2f} | "
                     f"{row['c_square_1p08']:.2f} | {row['c_square_1p32']:.2f} | {row['c_area_1p08']:.2f} | "
                     f"{row['c_edge_1p08']:.3f} | {row['cox']:.2f} | {row['ig_unit_1p32']:.4g} |")
    lines += ["", "| Reservoir units | C at -1.32 V, tt (pF) | gate current at ff, 125 C, 1.32 V (nA) |", "|---|---|---|"]
    per_unit = rows["tt"]["c_unit_1p32"] * area("unit") * 1e-3
    for units, load in reservoir_load(rows):
        lines.append(f"| {units} | {units * per_unit:.1f} | {load:.1f} |")
    return lines


def summary(rows):
    tt = rows["tt"]
    ranges = []
    for bias in BIASES:
        low_corner, low = extreme(rows, f"c_unit_{tag(bias)}", largest=False)
        high_corner, high = extreme(rows, f"c_unit_{tag(bias)}", largest=True)
        ranges.append(f"{low:.2f} ({low_corner}) to {high:.2f} fF/um2 ({high_corner}) at {bias:g} V")
    leak_corner, leak = extreme(rows, "ig_unit_1p32", largest=True)
    return [
        f"At tt, 27 C the unit gives {tt['c_unit_1p08']:.2f} fF/um2 of gate at -1.08 V and {tt['c_unit_1p32']:.2f} at "
        f"-1.32 V, {tt['c_unit_1p08'] / tt['cox'] * 100:.0f} % of the hand Cox of {tt['cox']:.2f} fF/um2. The charge "
        f"of a 10 mV step gives {tt['c_unit_charge_1p08']:.2f} fF/um2 at -1.08 V.",
        f"Over the nine corners the unit gives {' and '.join(ranges)}.",
        f"The gate current at -1.32 V is largest at {leak_corner}, {leak:.3g} nA/um2, and "
        f"{rows[LEAKAGE_CORNER]['ig_unit_1p32'] * area('unit'):.1f} nA a unit at {LEAKAGE_CORNER}.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/mos_capacitor/run.py")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--report", action="store_true", help="rewrite the README's tables and the plot from the CSVs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.report:
            rows, curve = read(HERE / "results.csv"), read_curve(HERE / "cv.csv")
            batch.replace_table(HERE / "README.md", "\n".join(tables(rows) + [""] + summary(rows)))
            plot(curve, HERE / "cv.png")
            return 0
        rows, curve = run_all(arguments.workers)
        write(HERE, rows, curve)
        for line in summary(rows):
            print(line)
    except (spice.BatchError, ReportError, OSError) as error:
        print(f"mos_capacitor study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
