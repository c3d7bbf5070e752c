import concurrent.futures
import dataclasses
import math
import multiprocessing
import os
import pathlib
import re
import shutil
import subprocess
import time
import tomllib

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
LIMITS = REPOSITORY / "signoff" / "switch_driver.limits.toml"
KIT = "ihp-sg13g2"
SPICEINIT = pathlib.Path(KIT) / "libs.tech" / "ngspice" / ".spiceinit"
CAP_CORNERS = pathlib.Path(KIT) / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
STEPS = 1_000_000   # accepted time points of one run
TAIL = 30           # log lines quoted in an error

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?")
# ngspice also drops a malformed instance line with no more than a warning ending in "ignored!"
FAILED_MEASURE = re.compile(r"^\s*(Error: measure\s+\w+|\.meas\s+\w+\s+\w+\s.*failed!)", re.IGNORECASE)
TROUBLE = re.compile(r"Error|error:|failed|interrupted|condition met|ignored|can't find|[Tt]imestep too small")


class SimulationError(RuntimeError):
    def __init__(self, name, reason, log=""):
        self.name = name
        self.reason = reason
        self.log = log
        tail = "\n".join(log.splitlines()[-TAIL:])
        super().__init__(f"{name}: {reason}" + (f"\n{tail}" if tail else ""))

    def __reduce__(self):
        return type(self), (self.name, self.reason, self.log)


class BatchError(RuntimeError):
    def __init__(self, failures, results):
        self.failures = failures
        self.results = results
        listing = "\n".join(f"  {name}: {error.reason}" for name, error in failures.items())
        super().__init__(f"{len(failures)} of {len(results)} jobs failed\n{listing}")

    def __reduce__(self):
        return type(self), (self.failures, self.results)


# CORNERS
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    def libraries(self, resistor=False):
        lines = [f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerCAP.lib cap_{self.cap}"]
        if resistor:
            lines.append(f".lib cornerRES.lib res_{self.res}")
        return "\n".join(lines)

    def header(self, vdd, includes=(), resistor=False, **parameters):
        """Libraries, includes, temperature and parameters of a deck at this corner and supply."""
        lines = [self.libraries(resistor), *(f".include {name}" for name in includes), f".temp {self.temp:g}",
                 " ".join([f".param vdd={vdd:g}", *(f"{name}={value}" for name, value in parameters.items())])]
        return "\n".join(lines) + "\n"


def mim_scale(cap, kit_root=None):
    """cap_carea of the kit's cornerCAP.lib section cap_<cap>, over that of cap_typ."""
    path = pathlib.Path(kit_root or kit_folder()) / CAP_CORNERS
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    text = path.read_text()

    def area(section):
        found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise ValueError(f"{path}: no section {section}")
        value = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", found.group(1), re.MULTILINE)
        if not value:
            raise ValueError(f"{path}: section {section} sets no cap_carea")
        product = 1.0
        for factor in value.group(1).split("*"):
            try:
                product *= float(factor)
            except ValueError:
                raise ValueError(f"{path}: section {section}: cap_carea reads {value.group(1)!r}") from None
        return product

    return area(f"cap_{cap}") / area("cap_typ")


def read_limits(limits):
    path = pathlib.Path(limits)
    if not path.is_absolute() and not path.exists():
        path = REPOSITORY / path
    with path.open("rb") as handle:
        return path, tomllib.load(handle)


def row_bound(name, limits=LIMITS):
    """The max or min of a [[spec]] row of the locked limits, as ("max" or "min", value)."""
    path, data = read_limits(limits)
    found = [entry for entry in data.get("spec", []) if entry.get("name") == name]
    if not found:
        raise KeyError(f"row {name!r} is not in {path}")
    bounds = [(key, float(found[0][key])) for key in ("max", "min") if key in found[0]]
    if len(bounds) != 1:
        raise ValueError(f"row {name!r} in {path} has {len(bounds)} bounds, one expected")
    return bounds[0]


def corner(name, limits=LIMITS):
    path, data = read_limits(limits)
    entries = data.get("corner", [])
    found = [entry for entry in entries if entry.get("name") == name]
    if not found:
        known = ", ".join(entry.get("name", "?") for entry in entries)
        raise KeyError(f"corner {name!r} is not in {path} (it has {known})")
    entry = found[0]
    for key in ("process", "temp", "vdd"):
        if key not in entry:
            raise ValueError(f"corner {name!r} in {path} has no {key}")
    result = Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                    entry.get("res", "typ"), entry.get("cap", "typ"))
    if result.process not in PROCESSES:
        raise ValueError(f"corner {name!r}: process {result.process!r} is not one of {', '.join(PROCESSES)}")
    for label, value in (("res", result.res), ("cap", result.cap)):
        if value not in PASSIVES:
            raise ValueError(f"corner {name!r}: {label} {value!r} is not one of {', '.join(PASSIVES)}")
    return result


# OUTPUT
def trouble(log, may_fail=()):
    # a WHEN or TRIG measure named in may_fail may find no crossing, which is a result, not an error
    excused = [re.compile(rf"(measure|\.meas\s+\w+)\s+{re.escape(name)}\s", re.IGNORECASE) for name in may_fail]
    return [line.strip() for line in log.splitlines()
            if TROUBLE.search(line) and not any(pattern.search(line) for pattern in excused)]


def measures_of(log, name="ngspice"):
    # Only the blocks that follow a "Measurements for" heading hold .meas results. A block ends at
    # the first line that is neither blank nor a result, such as "Total analysis time".
    values = {}
    inside = False
    for line in log.splitlines():
        if line.strip().startswith("Measurements for"):
            inside = True
            continue
        if not inside or not line.strip():
            continue
        if FAILED_MEASURE.match(line):
            # trouble() has already refused every failure that may_fail does not name
            continue
        found = MEASURE.match(line)
        if not found:
            inside = False
            continue
        key = found.group(1).lower()
        for label, text in ((key, found.group(2)), (f"{key}_at", found.group(3))):
            if text is None:
                continue
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(name, f"measure {label} reads {text!r}, not a number", log) from None
            if not math.isfinite(value):
                raise SimulationError(name, f"measure {label} reads {text!r}", log)
            if label in values:
                raise SimulationError(name, f"measure {label} reported twice", log)
            values[label] = value
    return values


# ONE RUN
def limited(deck, steps):
    # The step limit is an ngspice breakpoint, which a .control block must set once the circuit is
    # loaded. The block holds no run command, because batch mode would then run the analysis twice.
    control = f".control\nstop after {steps}\n.endc\n"
    lines = deck.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    return "\n".join(lines) + "\n" + control + ".end\n"


def prepare(folder):
    folder = pathlib.Path(folder)
    if folder.exists():
        if any(folder.iterdir()) and not (folder / ".spiceinit").exists():
            raise FileExistsError(f"{folder} holds files that no run wrote")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_folder(folder):
    """A fresh run folder holding the kit's .spiceinit for one ngspice thread."""
    folder = prepare(folder)
    spiceinit = (kit_folder() / SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    return folder


def kit_folder():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def ngspice(folder, deck_name, merged=True):
    # PDK is forced because the kit's .spiceinit builds its model and OSDI paths from it, and a
    # shell can carry another kit's value.
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_folder()), OMP_NUM_THREADS="1")
    return subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT if merged else subprocess.PIPE, text=True)


def simulate(deck, folder, measures, steps=STEPS, files=None, may_fail=(), name=None):
    folder = run_folder(folder)
    name = name or folder.name
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(limited(deck, steps))

    start = time.monotonic()
    run = ngspice(folder, deck_path.name)
    seconds = time.monotonic() - start
    log = run.stdout
    (folder / "ngspice.log").write_text(log)
    if LOGS is not None:
        (LOGS / f"{name}.log").write_text(log)

    # CHECKS
    if run.returncode != 0:
        raise SimulationError(deck_path.name, f"ngspice exit {run.returncode}", log)
    problems = trouble(log, may_fail)
    if any("condition met: stop" in line for line in problems):
        raise SimulationError(deck_path.name, f"step limit of {steps} time points reached", log)
    if problems:
        raise SimulationError(deck_path.name, problems[0], log)
    values = measures_of(log, deck_path.name)
    missing = [measure for measure in measures if measure.lower() not in values]
    if missing:
        raise SimulationError(deck_path.name, f"missing measure {', '.join(missing)}", log)
    values["run_s"] = seconds
    return values


# BATCH
@dataclasses.dataclass(frozen=True)
class Job:
    name: str
    deck: str
    measures: tuple
    files: dict = None
    steps: int = STEPS


def job_of(entry):
    return entry if isinstance(entry, Job) else Job(*entry)


# Each worker process claims one folder for all of its runs, and every run's log is also kept
# under the batch's logs folder by the job's name.
WORKER_FOLDER = None
LOGS = None


def claim(folders, logs):
    global WORKER_FOLDER, LOGS
    WORKER_FOLDER = folders.get()
    LOGS = logs


def run_job(job):
    return simulate(job.deck, WORKER_FOLDER, job.measures, job.steps, job.files, name=job.name)


def batch(jobs, root, workers=2):
    jobs = [job_of(entry) for entry in jobs]
    names = [job.name for job in jobs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"job names must be unique: {', '.join(repeated)}")
    root = pathlib.Path(root)
    root.mkdir(parents=True, exist_ok=True)
    logs = prepare_logs(root / "logs")

    folders = multiprocessing.Queue()
    for number in range(workers):
        folders.put(root / f"worker_{number}")

    results = [None] * len(jobs)
    failures = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, initializer=claim, initargs=(folders, logs)) as pool:
        futures = {pool.submit(run_job, job): index for index, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except SimulationError as error:
                failures[jobs[index].name] = error
            except Exception as error:  # a worker that could not run ngspice at all
                failures[jobs[index].name] = SimulationError(jobs[index].name, f"{type(error).__name__}: {error}")
    if failures:
        ordered = {job.name: failures[job.name] for job in jobs if job.name in failures}
        raise BatchError(ordered, results)
    return results


def prepare_logs(folder):
    if folder.exists():
        strangers = [path.name for path in folder.iterdir() if path.suffix != ".log"]
        if strangers:
            raise FileExistsError(f"{folder} holds files that no run wrote ({strangers[0]})")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder
