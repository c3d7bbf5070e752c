import copy
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import capacitor, design, pcell, spice  # noqa: E402
from pauk.cells.pump_core import pump_core  # noqa: E402
from pauk.primitives.cap_array import AREA_DENSITY, PERIMETER_DENSITY  # noqa: E402
from pauk.primitives.mos import MAXIMUM_FINGERS  # noqa: E402

DECK = REPOSITORY / "benches" / "pump_point.sp"
RUNS = REPOSITORY / "build" / "sweeps"
MEASURES = ("vneg_v", "supply_ua", "vneg_drift_mv")

# BENCH SETTINGS
RESERVOIR_PF = 40.0
LENGTH = 0.13
STEP = 100e-12
SETTLE_PERIODS = 60         # before the window
WINDOW_PERIODS = 20         # split in two halves for the drift
DRIFT_LIMIT = 0.01          # of |vneg_v|
STEP_MARGIN = 20            # accepted time points per tmax step, as the run's step limit


# SIZES
def flying_unit(c_pf):
    # C per phase is a 2x2 array, so each unit carries a quarter of it
    quarter = c_pf / 4
    root = (-4 * PERIMETER_DENSITY + math.sqrt(16 * PERIMETER_DENSITY ** 2 + 4 * AREA_DENSITY * quarter)) / (2 * AREA_DENSITY)
    return round(root * 200) / 200


def legal_width(w_um, fingers):
    # PAUK takes a finger narrower than 0.3 um only on a 10 nm grid, and a wider one on 5 nm
    finger = w_um / fingers
    grid = 100 if finger < 0.3 else 200
    finger = max(0.15, round(finger * grid) / grid)
    return round(finger * fingers, 3)


def sizes_for(c_pf, w_um):
    sizes = copy.deepcopy(design.load())
    core = sizes["pump_core"]
    unit = flying_unit(c_pf)
    # 2 um fingers, widened where the kit's finger count runs out
    p_fingers = min(MAXIMUM_FINGERS, max(1, round(w_um / 2)))
    n_fingers = min(MAXIMUM_FINGERS, max(1, round(w_um / 4)))
    core["flying"] = {"kind": "mim", "unit": unit, "rows": 2, "columns": 2}
    core["transfer_pmos"] = {"w": legal_width(w_um, p_fingers), "l": LENGTH, "fingers": p_fingers}
    core["transfer_nmos"] = {"w": legal_width(w_um / 2, n_fingers), "l": LENGTH, "fingers": n_fingers}
    return sizes


def netlist(sizes):
    return pump_core(pcell.new_layout(), sizes).netlist()


# DECK
def with_params(text, values):
    """The deck with each named .param set to its value; a name on no .param line is an error."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.])({re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)")
        hits = [number for number, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise ValueError(f"{DECK.name}: parameter {name} is set on {len(hits)} .param lines, one expected")
        lines[hits[0]] = pattern.sub(lambda found: found.group(1) + value, lines[hits[0]], count=1)
    return "\n".join(lines) + "\n"


def deck(condition, vdd, iout_ua, values):
    text = with_params(DECK.read_text(), values)
    title, rest = text.split("\n", 1)
    header = condition.header(vdd, ["pump_core.spice"], iload=f"{iout_ua:g}u")
    return f"{title}\n{header}{rest}"


def flying_capacitance(core, condition):
    # cornerCAP.lib scales the area term only, so the perimeter term stays at its typical value
    kind, flying = capacitor.read(core["flying"], "pump_core.flying")
    if kind != "mim":
        raise ValueError(f"pump_core.flying: the sweeps take kind mim, not {kind}")
    unit = flying["unit"]
    area = unit * unit * AREA_DENSITY * spice.mim_scale(condition.cap)
    return flying["rows"] * flying["columns"] * (area + 4 * unit * PERIMETER_DENSITY)


# POINTS
def point(c_pf, w_um, iout_ua, alpha, beta, corner, vdd, f_mhz=20, settle_periods=SETTLE_PERIODS):
    condition = spice.corner(corner)
    sizes = sizes_for(c_pf, w_um)
    core = sizes["pump_core"]
    c_actual = flying_capacitance(core, condition)
    period = 1e-6 / f_mhz
    stop = (settle_periods + WINDOW_PERIODS) * period
    estimate = vdd - iout_ua * 1e-6 / (2 * c_actual * 1e-12 * f_mhz * 1e6)
    vneg_start = -min(vdd, max(0.0, estimate))

    name = (f"{corner}_{vdd:g}V_c{c_pf:g}_w{w_um:g}_i{iout_ua:g}_a{alpha:g}_b{beta:g}_f{f_mhz:g}"
            .replace(".", "p"))
    text = deck(condition, vdd, iout_ua, {
        "period": f"{period:.6g}", "c_flying": f"{c_actual:.6g}p", "alpha": f"{alpha:g}", "beta": f"{beta:g}",
        "reservoir": f"{RESERVOIR_PF:g}p", "step": f"{STEP:.3g}", "settle_periods": f"{settle_periods:d}",
        "window_periods": f"{WINDOW_PERIODS:d}", "vstart": f"{vneg_start:.4f}"})
    steps = STEP_MARGIN * round(stop / STEP)
    return {
        "name": name, "deck": text, "netlist": netlist(sizes), "steps": steps,
        "corner": corner, "process": condition.process, "temp": condition.temp, "vdd": vdd,
        "corner_vdd": condition.vdd, "mim": condition.cap,
        "c_pf": c_actual, "flying_unit": core["flying"]["unit"],
        "w_um": core["transfer_pmos"]["w"], "wn_um": core["transfer_nmos"]["w"],
        "iout_ua": iout_ua, "alpha": alpha, "beta": beta, "f_mhz": f_mhz, "creservoir_pf": RESERVOIR_PF,
        "vneg_start": vneg_start,
    }


def settled(result):
    limit = DRIFT_LIMIT * abs(result["vneg_v"]) * 1e3
    if abs(result["vneg_drift_mv"]) > limit:
        return f"drift {result['vneg_drift_mv']:.2f} mV over {limit:.2f} mV (1 % of |vneg_v|)"
    return "ok"


def simulate_points(points, workers=2, root=RUNS):
    jobs = [spice.Job(entry["name"], entry["deck"], MEASURES, {"pump_core.spice": entry["netlist"]}, entry["steps"])
            for entry in points]
    try:
        results = spice.batch(jobs, root, workers)
        failures = {}
    except spice.BatchError as error:
        results, failures = error.results, error.failures

    rows = []
    for entry, result in zip(points, results):
        row = {key: value for key, value in entry.items() if key not in ("deck", "netlist", "steps")}
        if result is None:
            row["status"] = f"failed: {failures[entry['name']].reason}"
        else:
            row.update(result)
            row["status"] = settled(result)
        rows.append(row)
    return rows
