import copy
import csv
import dataclasses
import json
import math
import pathlib
import time

import numpy as np

from pauk import batch, design, driver_bench, model, pcell, spice
from pauk.capacitor import capacitor as capacitor_cell
from pauk.cells.charge_pump import charge_pump
from pauk.cells.clock_buffer_recycling import clock_buffer_recycling
from pauk.cells.pump_core import pump_core
from pauk.cells.reservoir import reservoir
from pauk.geometry import GRID
from pauk.primitives.mos_capacitor import GATE_DENSITY

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
FIT = REPOSITORY / "studies" / "model" / "fit.json"
CELL = "charge_pump"


class OptimiserError(RuntimeError):
    pass


# BOX
KINDS = ("mim", "mos", "mos_mim")
MIM_UNIT = 40.8                                   # um, cap_cmim side, 2.50 pF typical
MOS_UNIT = {"w": 70.0, "l": 3.0, "fingers": 7}    # one lv PMOS capacitor of 210 um2 of gate
LENGTH = 0.13


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    low: float = 0.0
    high: float = 1.0
    step: float = None
    choices: tuple = None
    about: str = ""

    def value(self, x):
        """The variable at the coded position x in [0, 1]: a choice, a whole number or a multiple of step."""
        if not isinstance(x, (int, float, np.floating, np.integer)) or not 0.0 <= float(x) <= 1.0:
            raise OptimiserError(f"{self.name}: coded value {x!r} is outside 0 to 1")
        if self.choices:
            return self.choices[min(int(float(x) * len(self.choices)), len(self.choices) - 1)]
        steps = round((self.high - self.low) / self.step)
        value = self.low + round(float(x) * steps) * self.step
        if self.step == 1:
            return int(round(value))
        return round(value, 6)

    def position(self, value):
        """The coded position of a value, the inverse of value()."""
        if self.choices:
            if value not in self.choices:
                raise OptimiserError(f"{self.name}: {value!r} is not one of {self.choices}")
            return (self.choices.index(value) + 0.5) / len(self.choices)
        if not self.low - 1e-9 <= value <= self.high + 1e-9:
            raise OptimiserError(f"{self.name}: {value!r} is outside {self.low:g} to {self.high:g}")
        return (value - self.low) / (self.high - self.low)


BOX = (
    Variable("frequency", 5.0, 40.0, 0.5, about="MHz, design frequency of CLK"),
    Variable("flying_kind", choices=KINDS, about="flying capacitor of each phase"),
    Variable("flying_rows", 1, 3, 1),
    Variable("flying_columns", 1, 4, 1),
    Variable("reservoir_kind", choices=KINDS),
    Variable("reservoir_rows", 1, 6, 1),
    Variable("reservoir_columns", 1, 6, 1),
    Variable("pmos_finger", 0.5, 5.0, 0.05, about="um, finger width of MP1 and MP2"),
    Variable("pmos_fingers", 1, 10, 1),
    Variable("nmos_finger", 0.5, 5.0, 0.05, about="um, finger width of MN1 and MN2"),
    Variable("nmos_fingers", 1, 10, 1),
    Variable("last_scale", 0.25, 1.5, 0.05, about="last stages and soft-start pass gates, of 40/120 um"),
    Variable("chain_scale", 0.25, 2.0, 0.05, about="stage before, NAND and NOR, of 3/8, 8/12 and 4/8 um"),
    Variable("s3_scale", 0.25, 3.0, 0.05, about="S3, of 10/30 um"),
    Variable("delay_length", 2.0, 40.0, 0.5, about="um, rppd of the recycling delay, 0.5 um wide"),
)
NAMES = tuple(variable.name for variable in BOX)

# Widths that the scales multiply, those of the first sizing, so that a scale means the same whatever
# designs/switch_driver.toml holds now
REFERENCE = {
    "last": {"n": 40.0, "p": 120.0, "n_finger": 5.0, "p_finger": 10.0},
    "stage": {"n": 3.0, "p": 8.0, "n_finger": 3.0, "p_finger": 4.0},
    "nand": {"n": 8.0, "p": 12.0, "n_finger": 4.0, "p_finger": 6.0},
    "nor": {"n": 4.0, "p": 8.0, "n_finger": 4.0, "p_finger": 4.0},
    "s3": {"n": 10.0, "p": 30.0, "n_finger": 5.0, "p_finger": 5.0},
}
DELAY_WIDTH = 0.5


def decode(x):
    x = np.asarray(x, dtype=float)
    if x.shape != (len(BOX),):
        raise OptimiserError(f"a candidate has {len(BOX)} coded values, got shape {x.shape}")
    return {variable.name: variable.value(float(value)) for variable, value in zip(BOX, x)}


def encode(candidate):
    missing = [name for name in NAMES if name not in candidate]
    if missing:
        raise OptimiserError(f"candidate lacks {', '.join(missing)}")
    return np.array([variable.position(candidate[variable.name]) for variable in BOX])


def parse_candidate(texts):
    """A candidate from the text of each variable, as a CSV row holds it; a value outside the box fails."""
    candidate = {}
    for variable in BOX:
        text = texts[variable.name]
        if variable.choices:
            candidate[variable.name] = text
        elif variable.step == 1:
            candidate[variable.name] = int(text)
        else:
            candidate[variable.name] = float(text)
    encode(candidate)
    return candidate


def box_end(end, kind):
    """The candidate at the low ("smallest") or high ("largest") end of every number of the box, with both
    capacitors of the one kind."""
    if end not in ("smallest", "largest"):
        raise OptimiserError(f"box end {end!r} is not smallest or largest")
    candidate = decode(np.zeros(len(BOX)) if end == "smallest" else np.ones(len(BOX)))
    return {**candidate, "flying_kind": capacitor(kind, 1, 1)["kind"], "reservoir_kind": kind}


def key(candidate):
    return tuple(candidate[name] for name in NAMES)


# SIZES
def legal_width(width, fingers):
    # a finger narrower than 0.3 um only on a 10 nm grid, a wider one on 5 nm, and none under 0.15 um
    finger = width / fingers
    grid = 100 if finger < 0.3 else round(1 / GRID)
    finger = max(0.15, round(finger * grid) / grid)
    return round(finger * fingers, 3)


def device(width, finger):
    fingers = max(1, math.ceil(width / finger - 1e-9))
    return legal_width(width, fingers), fingers


def inverter(reference, scale):
    n, n_fingers = device(reference["n"] * scale, reference["n_finger"])
    p, p_fingers = device(reference["p"] * scale, reference["p_finger"])
    return {"n": n, "p": p, "n_fingers": n_fingers, "p_fingers": p_fingers}


def capacitor(kind, rows, columns):
    if kind == "mim":
        return {"kind": "mim", "unit": MIM_UNIT, "rows": rows, "columns": columns}
    if kind in KINDS:
        return {"kind": kind, **MOS_UNIT, "rows": rows, "columns": columns}
    raise OptimiserError(f"capacitor kind {kind!r} is not one of {', '.join(KINDS)}")


def sizes(candidate, base=None):
    """The sizing file's contents with the candidate's values written in."""
    result = copy.deepcopy(design.load() if base is None else base)
    result.setdefault("clock", {})["frequency"] = candidate["frequency"]
    core = result["pump_core"]
    core["flying"] = capacitor(candidate["flying_kind"], candidate["flying_rows"], candidate["flying_columns"])
    for stale in ("flying_unit", "flying_rows", "flying_columns"):
        core.pop(stale, None)
    result["reservoir"] = {"capacitor": capacitor(candidate["reservoir_kind"], candidate["reservoir_rows"],
                                                  candidate["reservoir_columns"])}
    for side in ("pmos", "nmos"):
        fingers = candidate[f"{side}_fingers"]
        core[f"transfer_{side}"] = {"w": legal_width(candidate[f"{side}_finger"] * fingers, fingers),
                                    "l": LENGTH, "fingers": fingers}

    buffer = result["clock_buffer_recycling"]
    last = inverter(REFERENCE["last"], candidate["last_scale"])
    buffer["last"] = last
    buffer["soft_gate"] = dict(last)
    buffer["stages"] = [inverter(REFERENCE["stage"], candidate["chain_scale"])]
    buffer["nand"] = inverter(REFERENCE["nand"], candidate["chain_scale"])
    buffer["nor"] = inverter(REFERENCE["nor"], candidate["chain_scale"])
    buffer["s3"] = inverter(REFERENCE["s3"], candidate["s3_scale"])
    buffer["delay_resistor"] = {"w": DELAY_WIDTH, "l": candidate["delay_length"]}
    return result


# AREA
# charge_pump is not laid out yet, so its area is that of the three cells as drawn at the candidate's
# sizes, with an allowance for the VSS ring around them and the wiring between them
ALLOWANCE = 0.15


def drawn(candidate_sizes):
    """The three cells of charge_pump drawn at the sizes, their areas in um2, and the composite's netlist."""
    areas = {}
    cells = {}
    for name, make in (("pump_core", pump_core), ("clock_buffer_recycling", clock_buffer_recycling),
                       ("reservoir", reservoir)):
        cell = make(pcell.new_layout(), candidate_sizes)
        box = cell.bbox()
        areas[name] = box.width() * box.height()
        cells[name] = cell
    netlist = charge_pump(pcell.new_layout(), candidate_sizes).netlist()
    return areas, cells, netlist


def area(areas):
    return sum(areas.values()) * (1 + ALLOWANCE)


# CAPACITANCE
def capacitor_parts(table):
    """MIM part in pF at typical and MOS gate part in pF at bias of a capacitor table."""
    cell = capacitor_cell(pcell.new_layout(), table, "capacitor")
    gate = getattr(cell, "gate_area", 0.0) * GATE_DENSITY
    return cell.capacitance - gate, gate


# CONDITIONS
@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float
    form: str          # "settled": the settled window from a preset VNEG; "startup": start-up, stop and restart

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:.2f}".replace(".", "v")

    @property
    def phases(self):
        return driver_bench.SETTLED if self.form == "settled" else driver_bench.STARTUP


# The worst condition of each figure in the latest 18-condition table of the conventional pump
# (studies/pump_bench): VNEG at ss_cold and ss_hot 1.08 V, ripple at ff_cold 1.32 V, settled stress at
# tt 1.32 V, current at ff_hot 1.32 V, and junction_v in the restart after a stop at sf_cold, ss_cold and
# ff_cold 1.32 V.
CONDITIONS = (
    Condition("ss_cold", 1.08, "settled"),
    Condition("ss_hot", 1.08, "settled"),
    Condition("ff_cold", 1.32, "settled"),
    Condition("tt", 1.32, "settled"),
    Condition("ff_hot", 1.32, "settled"),
    Condition("sf_cold", 1.32, "startup"),
    Condition("ss_cold", 1.32, "startup"),
    Condition("ff_cold", 1.32, "startup"),
)

# FIGURES AND CONSTRAINTS
FIGURES = ("vneg_v", "supply_ua", "ripple_mv", "startup_us", "stress_v", "junction_v", "skew_settled_ps",
           "skew_first_ps")
# The A and B skew figures are recorded beside every candidate but bound none. With the recycling buffer S3
# pulls A and B toward VDD/2 at every edge, so their VDD/2 crossings read where the share ends rather than a
# mismatch of the chains: the hand sizing reads 34 ps settled at ss_cold, 1.08 V with every row met, while a
# gate-line delay that breaks ripple at sf_cold, 1.32 V reads 42 ps (studies/pump_bench, section Skew bound).
# The rows that skew costs are constrained themselves.
CONSTRAINED = tuple(figure for figure in FIGURES if not figure.startswith("skew_"))
FORM_FIGURES = {
    "settled": ("vneg_v", "supply_ua", "ripple_mv", "stress_v", "junction_v", "skew_settled_ps"),
    "startup": ("startup_us", "stress_v", "junction_v", "skew_first_ps"),
}
# vneg, supply, ripple and startup with a 10 % margin, stress and junction_v at their limits less 20 mV,
# and the skew bounds as they are (PAUK switch driver architecture, section Studies)
RELATIVE_MARGIN = 0.10
ABSOLUTE_MARGIN = {"stress_v": 0.02, "junction_v": 0.02}
FAILED = 10.0          # the violation of every constraint, and the supply in uA times 100, of a failed run


def constraint_bounds(bounds=None):
    """The largest value each figure may take, from the rows with the optimiser's margins."""
    bounds = driver_bench.bounds() if bounds is None else bounds
    result = {}
    for figure in FIGURES:
        kind, limit = bounds[figure]
        if kind != "max":
            raise OptimiserError(f"{figure}: a {kind} bound, only maxima are expected")
        if figure in ABSOLUTE_MARGIN:
            result[figure] = limit - ABSOLUTE_MARGIN[figure]
        elif figure.startswith("skew_"):
            result[figure] = limit
        else:
            # toward the safe side whatever the sign: -0.85 V becomes -0.935 V, 120 uA 108 uA
            result[figure] = limit - RELATIVE_MARGIN * abs(limit)
    return result


def violations(worst, bounds):
    """Normalised violation of each constraint, positive when it is broken; a figure that was not run
    (the settled ones of a candidate stopped at start-up) counts as neither broken nor met, 0."""
    return np.array([(worst[figure] - bounds[figure]) / abs(bounds[figure]) if figure in worst else 0.0
                     for figure in CONSTRAINED])


def judge(outcomes, conditions=CONDITIONS):
    """The worst of each figure over the conditions, and where it lies. A failed or missing run fails."""
    if set(outcomes) != {condition.name + "_" + condition.form for condition in conditions}:
        missing = sorted({condition.name + "_" + condition.form for condition in conditions} - set(outcomes))
        raise OptimiserError(f"no outcome for {', '.join(missing) or 'some condition'}, or an unknown one")
    worst, places = {}, {}
    for condition in conditions:
        outcome = outcomes[condition.name + "_" + condition.form]
        if outcome.get("error"):
            raise CandidateFailed(f"{condition.name} {condition.form}: {outcome['error']}")
        results = outcome.get("results", {})
        for figure in FORM_FIGURES[condition.form]:
            if figure not in results:
                raise OptimiserError(f"{condition.name} {condition.form}: no {figure}")
            value = results[figure]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise OptimiserError(f"{condition.name} {condition.form}: {figure} reads {value!r}")
            if figure not in worst or value > worst[figure]:
                worst[figure], places[figure] = value, condition.name
    return worst, places


class CandidateFailed(RuntimeError):
    pass


# MODEL
# The model of pauk.model, fitted at six conditions, predicts VNEG and the supply current of the pump with
# an ideal two-stage buffer. Its supply floor leaves out the buffer's own switching (c_buffer), so it is
# a lower bound for any buffer; the screen uses only that floor and VNEG.
PRESET_FIT = {"tt_1v32": "tt_1v20"}     # a condition without constants of its own starts from these
PRESET_TIME_CONSTANTS = 8               # the settling before the window, in the pump's output time constants
# The short form's settled phase follows a preset phase that has already settled, so it settles for a
# quarter of the full bench's time, and its restart is a third as long; against the full bench at ss_cold,
# 1.08 V and ff_cold, 1.32 V on charge_pump, VNEG, supply and junction_v agreed within 0.1 mV, 0.01 uA and 0.1 mV.
SHORT_SETTLE = 0.25e-6
SHORT_RESTART = 1e-6
SCREEN_MARGIN = 0.15


def load_iload(limits=spice.LIMITS):
    _, data = spice.read_limits(limits)
    values = {entry.get("params", {}).get("iload") for entry in data.get("corner", [])}
    if len(values) != 1 or None in values:
        raise OptimiserError(f"{limits}: the corners do not share one iload ({sorted(map(str, values))})")
    return float(values.pop())


ILOAD = load_iload()


def model_inputs(candidate, condition, parts):
    """C, W, Iout, f, VDD, alpha and beta of the model at a condition; alpha and beta are left at 0."""
    flying_mim, flying_gate = parts["flying"]
    c = (flying_mim * spice.mim_scale(spice.corner(condition.corner).cap) + flying_gate) * 1e-12
    w = candidate["pmos_finger"] * candidate["pmos_fingers"] * 1e-6
    return c, w, ILOAD, candidate["frequency"] * 1e6, condition.vdd, 0.0, 0.0


def predict(candidate, parts, fitted, conditions=CONDITIONS):
    """The model's VNEG, supply and supply floor at every settled condition that has constants, with the
    reasons that the domain gives against a condition."""
    found = {}
    for condition in conditions:
        if condition.form != "settled" or condition.name not in fitted:
            continue
        inputs = model_inputs(candidate, condition, parts)
        reasons = model.domain(*inputs, condition=condition.name)
        if reasons:
            found[condition.name] = {"domain": reasons}
            continue
        constants = fitted[condition.name]
        floor = dataclasses.replace(constants, c_buffer=0.0)
        found[condition.name] = {
            "domain": [],
            "vneg": float(model.vneg(*inputs, constants)),
            "supply": float(model.supply(*inputs, constants)) * 1e6,
            "supply_floor": float(model.supply(*inputs, floor)) * 1e6,
        }
    return found


def screened(prediction, bounds, margin=SCREEN_MARGIN):
    """Why the model shows a candidate far outside a row, empty when it does not. Only conditions inside
    the model's domain count."""
    reasons = []
    vneg_edge = bounds["vneg_v"] * (1 - margin)
    supply_edge = bounds["supply_ua"] * (1 + margin)
    for name, found in prediction.items():
        if found["domain"]:
            continue
        if found["vneg"] > vneg_edge:
            reasons.append(f"{name}: model VNEG {found['vneg']:.3f} V above {vneg_edge:.3f} V")
        if found["supply_floor"] > supply_edge:
            reasons.append(f"{name}: model supply floor {found['supply_floor']:.1f} uA above {supply_edge:.1f} uA")
    return reasons


def preset(candidate, condition, parts, fitted):
    """VNEG to start a settled window from, and the settling time before it."""
    c, w, iout, f, vdd, alpha, beta = model_inputs(candidate, condition, parts)
    constants = fitted.get(condition.name) or fitted.get(PRESET_FIT.get(condition.name, ""))
    if constants is not None:
        start = float(model.vneg_unchecked(c, w, iout, f, vdd, alpha, constants.k1, constants.k2,
                                           constants.r_unit, constants.c_unit))
    else:
        start = -(vdd - iout / (2 * c * f))
    start = min(max(start, -vdd), -driver_bench.DEAD_LEVEL)
    reservoir_mim, reservoir_gate = parts["reservoir"]
    tank = (reservoir_mim * spice.mim_scale(spice.corner(condition.corner).cap) + reservoir_gate) * 1e-12
    settling = PRESET_TIME_CONSTANTS * tank / (2 * c * f)
    return start, max(driver_bench.SETTLE, settling)


# ONE CONDITION OF ONE CANDIDATE
def run_condition(netlist, corner, vdd, form, period, start, settling):
    """One run of the short driver bench in this worker's folder; a failure is returned, never raised."""
    folder = batch.worker_folder()
    folder.mkdir(parents=True, exist_ok=True)
    begin = time.monotonic()
    phases = driver_bench.SETTLED if form == "settled" else driver_bench.STARTUP
    try:
        header = driver_bench.write_header(folder / "header.spice", corner, vdd, ILOAD)
        results, places = driver_bench.run(CELL, folder / "run", header, netlist, vdd, ILOAD, period, phases,
                                           (start, settling) if form == "settled" else None, SHORT_SETTLE,
                                           SHORT_RESTART)
    except (driver_bench.BenchError, spice.SimulationError, OSError, ValueError) as error:
        return {"error": str(error).splitlines()[0] or type(error).__name__, "seconds": time.monotonic() - begin}
    return {"results": results, "places": places, "error": "", "seconds": time.monotonic() - begin}


def simulate(jobs, root, workers, done=None):
    return batch.run_points(run_condition, jobs, root, workers, done)


# JOURNAL
class Journal:
    """Every finished run of a candidate at a condition, one JSON line each, appended as the run ends, so
    that a stopped optimisation started again simulates only what it lacks and replays the same sequence.
    A garbled line fails; a last line cut short by a stop has no newline and is run again."""

    def __init__(self, path=None):
        self.path = pathlib.Path(path) if path else None
        self.entries = {}
        self.cut = None
        if self.path is None or not self.path.is_file():
            return
        text = self.path.read_text()
        lines = text.split("\n")
        if lines[-1]:
            self.cut = lines[-1]
            text = text[:len(text) - len(lines[-1])]
            self.path.write_text(text)
        for number, line in enumerate(lines[:-1], start=1):
            try:
                entry = json.loads(line)
                candidate = parse_candidate({name: str(entry["candidate"][name]) for name in NAMES})
                condition, outcome = entry["condition"], entry["outcome"]
                if not isinstance(condition, str) or not isinstance(outcome.get("error"), str):
                    raise ValueError("no condition or error text")
                results = outcome.get("results", {})
                if not outcome["error"] and not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                    for value in results.values()):
                    raise ValueError("a figure that is not a finite number")
            except (ValueError, KeyError, TypeError, AttributeError, OptimiserError) as error:
                raise OptimiserError(f"{self.path}: line {number}: {error}") from None
            self.entries[(key(candidate), condition)] = outcome

    def get(self, candidate, condition):
        return self.entries.get((key(candidate), condition.name + "_" + condition.form))

    def add(self, candidate, condition, outcome):
        name = condition.name + "_" + condition.form
        self.entries[(key(candidate), name)] = outcome
        if self.path is not None:
            with self.path.open("a") as handle:
                handle.write(json.dumps({"candidate": candidate, "condition": name, "outcome": outcome}) + "\n")


# CANDIDATES
@dataclasses.dataclass
class Record:
    run: str
    generation: int
    number: int
    status: str                 # simulated, stopped, failed, screened, or not drawable
    candidate: dict
    area_um2: float = math.nan
    worst: dict = dataclasses.field(default_factory=dict)
    places: dict = dataclasses.field(default_factory=dict)
    violation: np.ndarray = None
    supply_ua: float = math.nan
    reason: str = ""
    seconds: float = 0.0
    outcomes: dict = dataclasses.field(default_factory=dict)

    @property
    def feasible(self):
        return self.status == "simulated" and bool(np.all(self.violation <= 0))


SIMULATED = ("simulated", "stopped", "failed")     # the statuses that count against the budget


class Evaluation:
    """Draws, screens and simulates the candidates of each generation, once each."""

    def __init__(self, run, root, workers=2, screening=False, fitted=None, bounds=None, base=None,
                 simulator=None, conditions=CONDITIONS, margin=SCREEN_MARGIN, journal=None):
        self.run = run
        self.root = pathlib.Path(root)
        self.workers = workers
        self.screening = screening
        self.fitted = model.load_fit(FIT) if fitted is None else fitted
        self.bounds = constraint_bounds() if bounds is None else bounds
        self.base = design.load() if base is None else base
        self.simulator = simulator or (lambda jobs, done: simulate(jobs, self.root, self.workers, done))
        self.journal = journal if journal is not None else Journal()
        self.conditions = conditions
        self.margin = margin
        self.records = []
        self.known = {}
        self.simulated = 0

    def prepare(self, candidate, generation, number):
        record = Record(self.run, generation, number, "", candidate)
        try:
            candidate_sizes = sizes(candidate, self.base)
            areas, cells, netlist = drawn(candidate_sizes)
            parts = {"flying": capacitor_parts(candidate_sizes["pump_core"]["flying"]),
                     "reservoir": capacitor_parts(candidate_sizes["reservoir"]["capacitor"])}
        except (ValueError, pcell.KitError) as error:
            # every corner of the box is drawn in sign-off, so this marks a hole inside the box
            record.status, record.reason = "not drawable", str(error).splitlines()[0]
            return record, None
        record.area_um2 = area(areas)
        if self.screening:
            prediction = predict(candidate, parts, self.fitted, self.conditions)
            reasons = screened(prediction, self.bounds, self.margin)
            if reasons:
                inside = [found for found in prediction.values() if not found["domain"]]
                record.status, record.reason = "screened", "; ".join(reasons)
                record.worst = {"vneg_v": max(found["vneg"] for found in inside),
                                "supply_ua": max(found["supply_floor"] for found in inside)}
                record.violation = violations({**self.bounds, **record.worst}, self.bounds)
                record.supply_ua = max(found["supply"] for found in inside)
                return record, None
        folder = self.root / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.run}_{generation}_{number}.spice"
        path.write_text(netlist)
        period = 1 / (candidate["frequency"] * 1e6)
        jobs = []
        for condition in self.conditions:
            start, settling = preset(candidate, condition, parts, self.fitted) if condition.form == "settled" \
                else (0.0, 0.0)
            jobs.append((condition, (str(path.resolve()), condition.corner, condition.vdd, condition.form, period,
                                     start, settling)))
        return record, jobs

    def outcomes_of(self, entries):
        """Outcomes of (record, condition, job) entries, from the journal where it holds them, each new one
        written to the journal as its run ends."""
        outcomes = [self.journal.get(record.candidate, condition) for record, condition, _ in entries]
        missing = [index for index, outcome in enumerate(outcomes) if outcome is None]
        if not missing:
            return outcomes

        def done(position, outcome):
            record, condition, _ = entries[missing[position]]
            self.journal.add(record.candidate, condition, outcome)

        found = self.simulator([entries[index][2] for index in missing], done)
        if len(found) != len(missing):
            raise OptimiserError(f"{len(found)} outcomes for {len(missing)} runs")
        for index, outcome in zip(missing, found):
            outcomes[index] = outcome
        return outcomes

    def stop_early(self, record, outcomes):
        """True when the start-up runs fail the candidate or break a constraint, so that its settled windows
        are not run."""
        conditions = tuple(condition for condition in self.conditions if condition.form == "startup")
        if not conditions:
            return False
        try:
            worst, places = judge(outcomes, conditions)
        except CandidateFailed as error:
            record.outcomes, record.status, record.reason = outcomes, "failed", str(error)
            record.seconds = sum(outcome.get("seconds", 0.0) for outcome in outcomes.values())
            return True
        broken = [figure for figure in FORM_FIGURES["startup"] if figure in CONSTRAINED
                  and worst[figure] > self.bounds[figure]]
        if not broken:
            return False
        record.outcomes, record.worst, record.places = outcomes, worst, places
        record.seconds = sum(outcome.get("seconds", 0.0) for outcome in outcomes.values())
        record.status = "stopped"
        record.reason = "start-up: " + ", ".join(f"{figure} {worst[figure]:.4g} at {places[figure]}" for figure in broken)
        record.violation = violations(worst, self.bounds)
        return True

    def finish(self, record, outcomes):
        record.outcomes = outcomes
        record.seconds = sum(outcome.get("seconds", 0.0) for outcome in outcomes.values())
        try:
            record.worst, record.places = judge(outcomes, self.conditions)
        except CandidateFailed as error:
            record.status, record.reason = "failed", str(error)
            return
        record.status = "simulated"
        record.violation = violations(record.worst, self.bounds)
        record.supply_ua = record.worst["supply_ua"]

    def objectives(self, record):
        if record.status in ("simulated", "screened"):
            return [record.area_um2, record.supply_ua], record.violation
        if record.status == "stopped":
            return [record.area_um2, FAILED * 100], record.violation
        area_value = record.area_um2 if math.isfinite(record.area_um2) else FAILED * 1e6
        return [area_value, FAILED * 100], np.full(len(CONSTRAINED), FAILED)

    def __call__(self, coded, generation):
        """Objectives and constraint violations of a generation, as arrays for the optimiser. The start-up
        runs of every new candidate come first, and only the candidates that pass them run their settled
        windows."""
        records, pending = [], []
        for number, x in enumerate(coded):
            candidate = decode(x)
            if key(candidate) in self.known:
                records.append(self.known[key(candidate)])
                continue
            record, jobs = self.prepare(candidate, generation, number)
            self.known[key(candidate)] = record
            self.records.append(record)
            records.append(record)
            if jobs:
                pending.append((record, jobs))

        # START-UP, THEN THE SETTLED WINDOWS OF WHAT PASSED IT
        found = {id(record): {} for record, _ in pending}
        for form in ("startup", "settled"):
            entries = [(record, condition, job) for record, jobs in pending for condition, job in jobs
                       if condition.form == form and record.status == ""]
            for (record, condition, _), outcome in zip(entries, self.outcomes_of(entries)):
                found[id(record)][condition.name + "_" + condition.form] = outcome
            if form == "startup":
                for record, _ in pending:
                    self.stop_early(record, found[id(record)])
        for record, _ in pending:
            if record.status == "":
                self.finish(record, found[id(record)])
            self.simulated += 1

        results = [self.objectives(record) for record in records]
        return np.array([item[0] for item in results], dtype=float), np.array([item[1] for item in results], dtype=float)


# NSGA-II
GENERATION_LIMIT = 100      # generations at most, should screening leave too few candidates to simulate


def optimise(evaluation, seed, budget, population, initial=None, generation_limit=GENERATION_LIMIT, after=None):
    """pymoo's NSGA-II over the coded box until budget candidates have been simulated; after(generation)
    is called once each generation is told."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.evaluator import Evaluator
    from pymoo.core.problem import Problem
    from pymoo.core.termination import NoTermination
    from pymoo.operators.sampling.lhs import LHS
    from pymoo.problems.static import StaticProblem

    problem = Problem(n_var=len(BOX), n_obj=2, n_ieq_constr=len(CONSTRAINED), xl=0.0, xu=1.0)
    algorithm = NSGA2(pop_size=population, sampling=LHS() if initial is None else np.asarray(initial),
                      eliminate_duplicates=True)
    algorithm.setup(problem, seed=seed, termination=NoTermination())
    generation = 0
    while evaluation.simulated < budget and generation < generation_limit:
        offspring = algorithm.ask()
        objectives, violation = evaluation(offspring.get("X"), generation)
        Evaluator().eval(StaticProblem(problem, F=objectives, G=violation), offspring)
        algorithm.tell(infills=offspring)
        if after is not None:
            after(generation)
        generation += 1
    return evaluation.records


# SEEDING
SEED_POOL = 300


def seed_population(evaluation, population, seed, pool=SEED_POOL):
    """The first population, chosen from a Latin hypercube of the box by the model: the model's VNEG at its
    settled conditions and the hand ripple Iout / (2 f C_reservoir) as constraints, area and the model's
    supply as objectives, and NSGA-II's own survival to pick."""
    from pymoo.core.evaluator import Evaluator
    from pymoo.core.population import Population
    from pymoo.core.problem import Problem
    from pymoo.operators.survival.rank_and_crowding import RankAndCrowding
    from pymoo.problems.static import StaticProblem
    from scipy.stats import qmc

    coded = qmc.LatinHypercube(d=len(BOX), seed=seed).random(pool)
    objectives, violation = [], []
    for x in coded:
        candidate = decode(x)
        try:
            candidate_sizes = sizes(candidate, evaluation.base)
            areas, _, _ = drawn(candidate_sizes)
            parts = {"flying": capacitor_parts(candidate_sizes["pump_core"]["flying"]),
                     "reservoir": capacitor_parts(candidate_sizes["reservoir"]["capacitor"])}
        except (ValueError, pcell.KitError):
            objectives.append([FAILED * 1e6, FAILED * 100])
            violation.append([FAILED, FAILED])
            continue
        prediction = predict(candidate, parts, evaluation.fitted, evaluation.conditions)
        inside = [found for found in prediction.values() if not found["domain"]]
        if len(inside) < len(prediction) or not inside:
            objectives.append([area(areas), FAILED * 100])
            violation.append([FAILED, FAILED])
            continue
        vneg = max(found["vneg"] for found in inside)
        supply = max(found["supply"] for found in inside)
        tank = min(parts["reservoir"][0] * spice.mim_scale("bcs") + parts["reservoir"][1],
                   parts["reservoir"][0] * spice.mim_scale("wcs") + parts["reservoir"][1]) * 1e-12
        ripple = ILOAD / (2 * candidate["frequency"] * 1e6 * tank) * 1e3
        objectives.append([area(areas), supply])
        violation.append([(vneg - evaluation.bounds["vneg_v"]) / abs(evaluation.bounds["vneg_v"]),
                          (ripple - evaluation.bounds["ripple_mv"]) / evaluation.bounds["ripple_mv"]])
    problem = Problem(n_var=len(BOX), n_obj=2, n_ieq_constr=2, xl=0.0, xu=1.0)
    candidates = Population.new("X", coded)
    Evaluator().eval(StaticProblem(problem, F=np.array(objectives, dtype=float), G=np.array(violation, dtype=float)),
                     candidates)
    chosen = RankAndCrowding().do(problem, candidates, n_survive=population, random_state=np.random.default_rng(seed))
    return chosen.get("X")


# RESULTS
def front(records):
    """The feasible simulated records that no other feasible record dominates in area and supply."""
    feasible = [record for record in records if record.feasible]
    found = []
    for record in feasible:
        point = (record.area_um2, record.supply_ua)
        if not any((other.area_um2, other.supply_ua) != point and other.area_um2 <= point[0]
                   and other.supply_ua <= point[1] for other in feasible):
            found.append(record)
    return sorted(found, key=lambda record: (record.area_um2, record.supply_ua))


def hypervolume(records, reference):
    """Area-supply hypervolume of the feasible simulated records against the reference point."""
    from pymoo.indicators.hv import HV
    points = np.array([[record.area_um2, record.supply_ua] for record in records if record.feasible])
    if not len(points):
        return 0.0
    return float(HV(ref_point=np.asarray(reference, dtype=float))(points))


def first_feasible(records):
    """The count of simulated candidates up to and including the first feasible one, None without one."""
    count = 0
    for record in records:
        if record.status in SIMULATED:
            count += 1
            if record.feasible:
                return count
    return None


def finalists(records, count=5):
    """Up to count records spread along the front by area, its two ends among them."""
    found = front(records)
    if len(found) <= count:
        return found
    picks = sorted({round(index * (len(found) - 1) / (count - 1)) for index in range(count)})
    return [found[index] for index in picks]


COLUMNS = ["run", "generation", "number", "status", *NAMES, "area_um2", *FIGURES,
           *[f"{figure}_at" for figure in FIGURES], "feasible", "seconds", "reason"]


def rows(records):
    for record in records:
        row = {"run": record.run, "generation": record.generation, "number": record.number, "status": record.status,
               **record.candidate, "area_um2": f"{record.area_um2:.1f}", "seconds": f"{record.seconds:.1f}",
               "feasible": "yes" if record.feasible else "no", "reason": record.reason}
        for figure in FIGURES:
            value = record.worst.get(figure)
            row[figure] = "" if value is None else f"{value:.6g}"
            row[f"{figure}_at"] = record.places.get(figure, "")
        yield row


def write_records(path, records):
    with pathlib.Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows(records))


# SIZING FILE
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return repr(float(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{name} = {toml_value(item)}" for name, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise OptimiserError(f"no TOML form for {value!r}")


def entry_lines(key, value, comment):
    tail = f"  {comment}" if comment else ""
    if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
        return [f"{key} = [{tail}", *(f"    {toml_value(item)}," for item in value), "]"]
    return [f"{key} = {toml_value(value)}{tail}"]


def rewrite_sizes(text, changes):
    """The sizing file's text with each (section, key) of changes set to its value. Comments and every other
    line stay; a key that the section lacks is added after its last entry."""
    import tomllib

    lines = text.splitlines()
    for (section, name), value in changes.items():
        header = f"[{section}]"
        if header not in (line.strip() for line in lines):
            raise OptimiserError(f"the sizing file has no section {header}")
        first = next(index for index, line in enumerate(lines) if line.strip() == header) + 1
        last = next((index for index in range(first, len(lines)) if lines[index].startswith("[")), len(lines))
        found = [index for index in range(first, last) if lines[index].split("=")[0].strip() == name
                 and "=" in lines[index] and not lines[index].startswith((" ", "#"))]
        if found:
            start = found[0]
            head, _, comment = lines[start].partition("#")
            stop = start
            depth = head.count("[") - head.count("]")
            while depth > 0:
                stop += 1
                if stop >= last:
                    raise OptimiserError(f"{header} {name}: the array never closes")
                depth += lines[stop].count("[") - lines[stop].count("]")
            lines[start:stop + 1] = entry_lines(name, value, f"#{comment}" if comment else "")
        else:
            end = last
            while end > first and not lines[end - 1].strip():
                end -= 1
            lines[end:end] = entry_lines(name, value, "")
    result = "\n".join(lines) + "\n"
    loaded = tomllib.loads(result)
    for (section, name), value in changes.items():
        if loaded[section][name] != value:
            raise OptimiserError(f"[{section}] {name} reads {loaded[section][name]!r} after the rewrite")
    return result


def changes_of(base, new):
    """(section, key) to value for every entry of new that base does not hold alike."""
    found = {}
    for section, table in new.items():
        dropped = sorted(set(base.get(section, {})) - set(table))
        if dropped:
            raise OptimiserError(f"[{section}] loses {', '.join(dropped)}, which a rewrite cannot remove")
        for name, value in table.items():
            if base.get(section, {}).get(name) != value:
                found[(section, name)] = value
    return found
