import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys
import tomllib

from pauk import design, spice

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CORE = "pump_core"
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))

# CLOCK AND PHASES
EDGE = 100e-12
FIRST_EDGE = 1e-6           # the first CLK edge comes this long after VDD
PIECE = 1e-6                # start-up pieces, each a whole number of periods near this
STARTUP_PIECES = 12         # the start-up ends once settled, after this many pieces at most
DRIFT_LIMIT = 0.01          # of |VNEG|, between the last two pieces of the start-up
DEAD_LEVEL = 0.1            # V, a pump that ends the start-up above -0.1 V is dead
STOP = 10e-6                # clock stop
RESTART = 3e-6              # clock after the stop
SETTLE = 1e-6               # settled phase, before its window
WINDOW_PERIODS = 20
PRESET_TIME_CONSTANTS = 8   # preset phase: reservoir time constants of settling from an estimated VNEG
COARSE_STEP = 1e-9
STOP_STEP = 50e-9
FINE_STEP = 100e-12         # from studies/pump_bench/convergence.py
STEP_MARGIN = 20            # accepted time points per maximum step, as the step limit of a run
PERIOD = design.period()    # the design frequency's period, for decks that do not take their own

# Phases of one run. The full bench runs the first four; a short form runs the start-up with the
# stop and restart, or the settled window from a preset VNEG.
FULL = ("startup", "stop", "restart", "settled")
STARTUP = ("startup", "stop", "restart")
SETTLED = ("preset", "settled")
PHASES = ("startup", "stop", "restart", "preset", "settled")

# LOAD
# iload is a leakage load: iload into VNEG once |VNEG| passes a few mV, falling through 0 A at
# 0 V and reversing above it, so it cannot drive VNEG above ground when the clock stops.
LOAD_KNEE = 5e-3
STOP_OVERSHOOT = 10e-3      # V, the highest VNEG a stop phase may reach

# SKEW
# With the soft start engaged, A and B start together, then slow down on the flying capacitors at
# rates that differ with the pump's state, so the first edge after the clock returns (A rising, B
# falling) is timed at its start, 10 % of VDD from its rail. The next edge starts wherever the slow
# swing got to, so it is not timed. Settled edges are timed at VDD/2 both ways.
FIRST_EDGE_FRACTION = 0.1


class BenchError(RuntimeError):
    pass


# ROWS
# figure: locked row, or the row of the project's configuration
ROWS = {"vneg_v": "vneg", "supply_ua": "supply", "ripple_mv": "ripple", "startup_us": "startup", "stress_v": "stress"}
OWN_ROWS = {"junction_v": ("signoff/switch_driver.toml", "junction_v")}
# skew bounds from studies/pump_bench/skew_bound.py: at sf_cold, 1.32 V a first edge with A 66 ps late
# raised junction_v to 0.516 V, and 52 ps of settled skew raised ripple to 21.8 mV, so half of each
SKEW_FIRST_LIMIT_PS = 30.0
SKEW_SETTLED_LIMIT_PS = 25.0


def own_bound(path, name):
    with (spice.REPOSITORY / path).open("rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BenchError(f"{path}: no single max for row {name}")
    return "max", float(rows[0]["max"])


def bounds():
    """(max or min, limit) of every figure of the bench that a row or a study bounds."""
    result = {figure: spice.row_bound(row) for figure, row in ROWS.items()}
    result.update({figure: own_bound(*where) for figure, where in OWN_ROWS.items()})
    result["skew_first_ps"] = ("max", SKEW_FIRST_LIMIT_PS)
    result["skew_settled_ps"] = ("max", SKEW_SETTLED_LIMIT_PS)
    return result


# NETLIST
@dataclasses.dataclass
class Subcircuit:
    name: str
    pins: list
    lines: list


@dataclasses.dataclass
class Device:
    path: str                # instance path below the bench, such as xdut.xpump.xmp.xm1
    kind: str                # nmos or pmos
    nodes: dict              # d, g, s, b: bench node names
    in_core: bool


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix; any letters after the suffix are a unit."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise BenchError(f"netlist: {text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"netlist: continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise BenchError(f"netlist: .subckt {words[1]} inside .subckt {current.name}")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if current is None:
                raise BenchError("netlist: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(words)
    if current is not None:
        raise BenchError(f"netlist: .subckt {current.name} has no .ends")
    return subcircuits


def instance_parts(words):
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise BenchError(f"netlist: instance without nodes: {' '.join(words)}")
    return words[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower()


def flatten(subcircuits, top, connections, path="xdut", in_core=False):
    if top not in subcircuits:
        raise BenchError(f"netlist: no subcircuit {top}")
    cell = subcircuits[top]
    mapping = dict(zip(cell.pins, connections))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices, cores = [], []
    for words in cell.lines:
        if not words[0].lower().startswith(("x", "m")):
            continue
        name, nodes, model = instance_parts(words)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise BenchError(f"netlist: {model} {name} in {top} has {len(nodes)} nodes, 4 expected")
            devices.append(Device(f"{path}.{name}", MOS_MODELS[model], dict(zip("dgsb", map(node, nodes))), in_core))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(nodes) != len(inner.pins):
                raise BenchError(f"netlist: {name} in {top} has {len(nodes)} nodes, {model} has {len(inner.pins)}")
            below = [node(item) for item in nodes]
            if model == CORE:
                cores.append(dict(zip(inner.pins, below)))
            found, inner_cores = flatten(subcircuits, model, below, f"{path}.{name}", in_core or model == CORE)
            devices += found
            cores += inner_cores
    return devices, cores


# DECK
def source_lines(pins, vdd, iload, period):
    return "\n".join([
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        f"VCLK clk vss PULSE(0 {vdd:g} {{clock_first}} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})",
        f"XDUT {' '.join(pins)} {{cell}}",
        f"BLOAD vss vneg I={{{iload:g}*tanh(-v(vneg)/{LOAD_KNEE:g})}}",
    ])


def stress_lines(devices, phase):
    lines = []
    for number, device in enumerate(devices):
        for first, second in PAIRS:
            label = f"stress_{phase}_{number}_{first}{second}"
            lines.append(f"let {label} = vecmax(abs(v({device.nodes[first]})-v({device.nodes[second]})))")
            lines.append(f'echo "value {label} = $&{label}"')
    return lines


def junction_lines(devices, phase):
    # forward bias of a drain or source junction: p+ above its n-well, or n+ below its p-well
    lines = []
    for number, device in enumerate(devices):
        if not device.in_core:
            continue
        for terminal in "ds":
            label = f"junction_{phase}_{number}_{terminal}"
            node, body = device.nodes[terminal], device.nodes["b"]
            high, low = (node, body) if device.kind == "pmos" else (body, node)
            lines.append(f"let {label} = vecmax(v({high})-v({low}))")
            lines.append(f'echo "value {label} = $&{label}"')
    return lines


def skew_lines(label, a, b, vdd, delay, fraction, both=True):
    # A follows CLK and B is its complement, so each edge of A meets the opposite edge of B. Each is
    # timed where it has moved by fraction of VDD from its rail.
    low, high = fraction * vdd, (1 - fraction) * vdd
    lines = [f"meas tran {label}_rise TRIG v({b}) VAL={high:g} FALL=1 TD={delay:g} "
             f"TARG v({a}) VAL={low:g} RISE=1 TD={delay:g}",
             f'echo "value {label}_rise = $&{label}_rise"']
    if both:
        lines += [f"meas tran {label}_fall TRIG v({b}) VAL={low:g} RISE=1 TD={delay:g} "
                  f"TARG v({a}) VAL={high:g} FALL=1 TD={delay:g}",
                  f'echo "value {label}_fall = $&{label}_fall"']
    return lines


def end_lines(nodes, prefix):
    # a vector belongs to its run's plot, so the final values are kept in variables across runs
    lines = []
    for name, node in nodes.items():
        lines.append(f"let {prefix}_{name} = v({node})[length(v({node}))-1]")
        lines.append(f"set {prefix}_{name} = \"$&{prefix}_{name}\"")
    return lines


def set_lines(nodes, prefix):
    return [f"alterparam {name}0=${prefix}_{name}" for name in nodes]


def piece_periods(period):
    return max(1, round(PIECE / period))


def piece_end(piece, period):
    # pieces end in the middle of a low half period, where the settled phase's clock starts
    return FIRST_EDGE + (piece * piece_periods(period) + 0.75) * period


def preset_stop(duration, period):
    # with the clock's first edge a quarter period in, the middle of a low half period falls on a whole period
    return max(1, math.ceil(duration / period - 1e-9)) * period


def restart_stop(period, restart=RESTART):
    return period / 4 + max(1, round(restart / period)) * period


def settled_stop(period, settle=SETTLE):
    return period / 4 + settle + WINDOW_PERIODS * period


def step_limit(period, preset_duration=0.0, settle=SETTLE, restart=RESTART):
    spans = [piece_end(STARTUP_PIECES, period) / COARSE_STEP, restart_stop(period, restart) / COARSE_STEP,
             STOP / STOP_STEP, settled_stop(period, settle) / FINE_STEP,
             preset_stop(preset_duration, period) / COARSE_STEP]
    return STEP_MARGIN * round(max(spans))


def startup_lines(probes, devices, a, b, vdd, period, steps):
    # The start-up runs in pieces: ngspice pauses at the end of each, and the run resumes until the
    # mean VNEG of the last piece is within DRIFT_LIMIT of the piece before, or STARTUP_PIECES have run.
    # A breakpoint keeps firing once passed, so each pause clears the breakpoints and sets the next.
    first, last = piece_end(0, period), piece_end(STARTUP_PIECES, period)
    span = piece_periods(period) * period
    return [
        "* START-UP",
        f"stop when time > {piece_end(2, period):.12g}",
        f"tran {COARSE_STEP:g} {last:.12g} 0 {COARSE_STEP:g}",
        "let startup_pieces = 2",
        f"while startup_pieces <= {STARTUP_PIECES}",
        f"  let piece_to = {first:.12g} + startup_pieces*{span:.12g}",
        f"  let piece_from = piece_to - {span:.12g}",
        f"  let piece_before = piece_from - {span:.12g}",
        "  meas tran vneg_last AVG v(vneg) FROM=$&piece_from TO=$&piece_to",
        "  meas tran vneg_before AVG v(vneg) FROM=$&piece_before TO=$&piece_from",
        f"  if abs(vneg_last - vneg_before) <= {DRIFT_LIMIT:g}*abs(vneg_last)",
        "    break",
        "  end",
        f"  if startup_pieces >= {STARTUP_PIECES}",
        "    break",
        "  end",
        "  let startup_pieces = startup_pieces + 1",
        f"  let piece_next = {first:.12g} + startup_pieces*{span:.12g}",
        "  delete all",
        f"  stop after {steps}",
        "  stop when time > $&piece_next",
        "  resume",
        "end",
        "rusage time",
        "delete all",
        f"stop after {steps}",
        'echo "value vneg_last = $&vneg_last"',
        'echo "value vneg_before = $&vneg_before"',
        'echo "value startup_pieces = $&startup_pieces"',
        "let startup_target = 0.9*vneg_last",
        "meas tran startup_at WHEN v(vneg)=$&startup_target FALL=1",
        'echo "value startup_at = $&startup_at"',
        *skew_lines("skew_first", a, b, vdd, FIRST_EDGE, FIRST_EDGE_FRACTION, both=False),
        *stress_lines(devices, "startup"),
        *junction_lines(devices, "startup"),
        *end_lines(probes, "startup"),
    ]


def stop_lines(probes, devices):
    return [
        "* STOP",
        *set_lines(probes, "startup"),
        "alterparam clock_first=1",
        "reset",
        f"tran {STOP_STEP:g} {STOP:g} 0 {STOP_STEP:g}",
        "rusage time",
        "let stop_vneg_max = vecmax(v(vneg))",
        'echo "value stop_vneg_max = $&stop_vneg_max"',
        *stress_lines(devices, "stop"),
        *junction_lines(devices, "stop"),
        *end_lines(probes, "stop"),
    ]


def restart_lines(probes, devices, a, b, vdd, period, restart):
    return [
        "* RESTART",
        *set_lines(probes, "stop"),
        f"alterparam clock_first={period / 4:g}",
        "reset",
        f"tran {COARSE_STEP:g} {restart_stop(period, restart):.12g} 0 {COARSE_STEP:g}",
        "rusage time",
        *skew_lines("skew_restart", a, b, vdd, 0, FIRST_EDGE_FRACTION, both=False),
        *stress_lines(devices, "restart"),
        *junction_lines(devices, "restart"),
    ]


def preset_lines(probes, period, duration):
    # From the estimated VNEG of the .ic, at the coarse step, to a state that the settled phase restarts
    # from. Its stress and junctions are not measured, because its first edges come from a made-up state.
    return [
        "* PRESET",
        f"alterparam clock_first={period / 4:g}",
        "reset",
        f"tran {COARSE_STEP:g} {preset_stop(duration, period):.12g} 0 {COARSE_STEP:g}",
        "rusage time",
        *end_lines(probes, "preset"),
    ]


def settled_lines(probes, devices, a, b, vdd, period, source, settle):
    stop = settled_stop(period, settle)
    start = stop - WINDOW_PERIODS * period
    return [
        "* SETTLED WINDOW",
        *set_lines(probes, source),
        f"alterparam clock_first={period / 4:g}",
        "reset",
        f"tran {FINE_STEP:g} {stop:.12g} 0 {FINE_STEP:g}",
        "rusage time",
        f"meas tran vneg_v AVG v(vneg) FROM={start:.12g} TO={stop:.12g}",
        f"meas tran supply_a AVG i(vdd) FROM={start:.12g} TO={stop:.12g}",
        f"meas tran ripple_v PP v(vneg) FROM={start:.12g} TO={stop:.12g}",
        'echo "value vneg_v = $&vneg_v"',
        'echo "value supply_a = $&supply_a"',
        'echo "value ripple_v = $&ripple_v"',
        *skew_lines("skew_settled", a, b, vdd, stop - 2.75 * period, 0.5),
        *stress_lines(devices, "settled"),
        *junction_lines(devices, "settled"),
    ]


def deck(cell, pins, devices, core, vdd, iload, header, netlist, period=PERIOD, phases=FULL, preset=None,
         settle=SETTLE, restart=RESTART):
    """The bench deck for the given phases; preset is (VNEG, settling time) of a settled window run alone.
    settle and restart shorten the settled phase's settling and the restart of a short form."""
    if phases not in (FULL, STARTUP, SETTLED):
        raise BenchError(f"phases {phases} are not a form of the bench")
    if (preset is None) == ("preset" in phases):
        raise BenchError("a preset VNEG and settling time go with the preset phase, and only with it")
    probes = {"vneg": "vneg", "n1": core["n1"], "n2": core["n2"]}
    a, b = core["a"], core["b"]
    steps = step_limit(period, preset[1] if preset else 0.0, settle, restart)
    ic = " ".join(f"v({node})={{{name}0}}" for name, node in probes.items())
    # a preset run starts with A low, so N1 sits at VNEG and N2 at ground
    start = {"vneg": preset[0], "n1": preset[0], "n2": 0.0} if preset else dict.fromkeys(probes, 0.0)

    control = [f"stop after {steps}"]
    if "startup" in phases:
        control += startup_lines(probes, devices, a, b, vdd, period, steps)
    if "stop" in phases:
        control += stop_lines(probes, devices)
    if "restart" in phases:
        control += restart_lines(probes, devices, a, b, vdd, period, restart)
    if "preset" in phases:
        control += preset_lines(probes, period, preset[1])
    if "settled" in phases:
        control += settled_lines(probes, devices, a, b, vdd, period, "preset" if "preset" in phases else "startup",
                                 settle)
    parameters = " ".join(f"{name}0={value:g}" for name, value in start.items())
    first = FIRST_EDGE if "startup" in phases else period / 4
    return "\n".join([
        f"driver bench on {cell}",
        f".include {header}",
        f".include {netlist}",
        ".options klu",
        f".param clock_first={first:g} {parameters}",
        source_lines(pins, vdd, iload, period).replace("{cell}", cell),
        f".ic {ic}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


# RESULTS
VALUE = re.compile(r"^value\s+(\w+)\s*=\s*(\S*)\s*$")
TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


def values_of(log):
    values = {}
    for line in log.splitlines():
        found = VALUE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            number = float(text)
        except ValueError:
            raise BenchError(f"{name} reads {text!r}, not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} reads {text!r}")
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = number
    return values


NAMES = {
    "startup": ["vneg_last", "vneg_before", "startup_pieces", "startup_at", "skew_first_rise"],
    "stop": ["stop_vneg_max"],
    "restart": ["skew_restart_rise"],
    "preset": [],
    "settled": ["vneg_v", "supply_a", "ripple_v", "skew_settled_rise", "skew_settled_fall"],
}


def expected(devices, phases=FULL):
    names = []
    for phase in phases:
        names += NAMES[phase]
        if phase == "preset":
            continue
        for number, device in enumerate(devices):
            names += [f"stress_{phase}_{number}_{first}{second}" for first, second in PAIRS]
            if device.in_core:
                names += [f"junction_{phase}_{number}_{terminal}" for terminal in "ds"]
    return names


def worst(values, prefix):
    """The largest value among names that start with prefix, and its name; ties go to the first."""
    found = [(value, name) for name, value in values.items() if name.startswith(prefix)]
    if not found:
        raise BenchError(f"no {prefix} figure")
    best = found[0]
    for item in found[1:]:
        if item[0] > best[0]:
            best = item
    return best


def figures(values, devices, phases=FULL):
    missing = [name for name in expected(devices, phases) if name not in values]
    if missing:
        raise BenchError(f"missing {len(missing)} values, first {missing[0]}")
    results = {}

    # START-UP
    if "startup" in phases:
        last, before = values["vneg_last"], values["vneg_before"]
        if last > -DEAD_LEVEL:
            raise BenchError(f"start-up: VNEG ends at {last:.4f} V, the pump is dead")
        drift = abs(last - before)
        if drift > DRIFT_LIMIT * abs(last):
            raise BenchError(f"start-up: VNEG moves by {drift * 1e3:.2f} mV between its last two pieces of "
                             f"{STARTUP_PIECES}, more than 1 % of {last:.4f} V, so it has not settled")
        if values["startup_at"] < FIRST_EDGE:
            raise BenchError(f"start-up: VNEG reaches 90 % of {last:.4f} V at {values['startup_at'] * 1e6:.3f} us, "
                             f"before the first CLK edge")
        results["startup_us"] = (values["startup_at"] - FIRST_EDGE) * 1e6

    # STOP
    if "stop" in phases and values["stop_vneg_max"] > STOP_OVERSHOOT:
        raise BenchError(f"stop: the load drives VNEG to {values['stop_vneg_max']:.3f} V, above "
                         f"{STOP_OVERSHOOT * 1e3:g} mV")

    # SETTLED WINDOW
    if "settled" in phases:
        results["vneg_v"] = values["vneg_v"]
        results["supply_ua"] = -values["supply_a"] * 1e6
        results["ripple_mv"] = values["ripple_v"] * 1e3

    stress, stress_name = worst(values, "stress_")
    junction, junction_name = worst(values, "junction_")
    results["stress_v"] = stress
    results["junction_v"] = junction
    firsts = [abs(values[name]) for name in ("skew_first_rise", "skew_restart_rise") if name in values]
    if "startup" in phases:
        results["skew_first_ps"] = max(firsts) * 1e12
    if "settled" in phases:
        results["skew_settled_ps"] = max(abs(values[f"skew_settled_{edge}"]) for edge in ("rise", "fall")) * 1e12
    order = ["vneg_v", "supply_ua", "ripple_mv", "startup_us", "stress_v", "junction_v", "skew_first_ps",
             "skew_settled_ps"]
    return ({name: results[name] for name in order if name in results},
            {"stress": describe(stress_name, devices), "junction": describe(junction_name, devices)})


def describe(name, devices):
    _, phase, number, terminals = name.split("_")
    return f"{devices[int(number)].path} {terminals} in the {phase} phase"


# RUN
# the lines of a pause at a "stop when time >" breakpoint of the start-up pieces
PAUSE = re.compile(r"^(\d+\s*: condition met: stop\s+when time > \S+|doAnalyses: pause requested|"
                   r"(tran )?simulation interrupted)$")


def run_deck(folder, deck_name, pieces=False):
    """ngspice's output of a bench deck, kept beside it, once the run is free of errors and time-step trouble.
    With pieces, the pauses at the deck's own time breakpoints are not trouble; the step limit still is."""
    # ngspice's notes on stderr would split the echoed lines, so the two streams are kept apart
    result = spice.ngspice(folder, deck_name, merged=False)
    stem = pathlib.Path(deck_name).stem
    (folder / f"{stem}.log").write_text(result.stdout)
    (folder / f"{stem}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}")
    lines = (result.stdout + "\n" + result.stderr).splitlines()
    if pieces:
        lines = [line for line in lines if not PAUSE.match(line.strip())]
    problems = spice.trouble("\n".join(lines))
    if problems:
        raise BenchError(problems[0])
    return result.stdout


def run(cell, folder, header, netlist, vdd, iload, period=None, phases=FULL, preset=None, settle=SETTLE,
        restart=RESTART):
    # Fingers are simulated as extracted. Merging parallel fingers into one device with ng, widths and
    # junction areas summed is not exact for the kit's PSP devices: eight 5 um fingers merged showed 20 %
    # less gate and 26 % less drain capacitance, and 10 % less supply current in this bench.
    netlist = pathlib.Path(netlist)
    subcircuits = read_netlist(netlist.read_text())
    if cell not in subcircuits:
        raise BenchError(f"netlist: no subcircuit {cell}")
    pins = subcircuits[cell].pins
    for pin in ("clk", "vneg", "vdd", "vss"):
        if pin not in pins:
            raise BenchError(f"{cell} has no pin {pin.upper()}")
    devices, cores = flatten(subcircuits, cell, pins)
    if len(cores) != 1:
        raise BenchError(f"{cell} holds {len(cores)} instances of {CORE}, one expected")
    if not devices:
        raise BenchError(f"{cell} holds no MOS device")

    folder = spice.run_folder(pathlib.Path(folder))
    cells = folder / "cells.spice"
    cells.write_text(netlist.read_text())
    header = pathlib.Path(header).resolve()
    if not header.is_file():
        raise BenchError(f"{header}: header not found")
    period = design.period() if period is None else period
    (folder / "driver.sp").write_text(deck(cell, pins, devices, cores[0], vdd, iload, header, cells.name, period,
                                           phases, preset, settle, restart))
    log = run_deck(folder, "driver.sp", pieces="startup" in phases)
    values = values_of(log)
    results, places = figures(values, devices, phases)
    places["seconds"] = [float(value) for value in TIME.findall(log)]
    places["devices"] = len(devices)
    if "startup" in phases:
        places["startup_pieces"] = int(values["startup_pieces"])
    return results, places


def write_header(path, corner, vdd, iload=20e-6):
    """The models, temperature and parameters of a corner, as signoff writes them, for runs outside signoff."""
    path = pathlib.Path(path)
    path.write_text(spice.corner(corner).header(vdd, resistor=True, iload=f"{iload:g}"))
    return path


def environment_value(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"${name} is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"${name} reads {text!r}, not a number") from None


def command_environment(bench):
    """Netlist, header, run folder and VDD of a command bench under signoff, with the corner's loads present."""
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"${name} is not set")
    vdd = environment_value("SIGNOFF_VDD")
    environment_value("SIGNOFF_CLOAD")
    environment_value("SIGNOFF_RLOAD")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / bench
    return os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], folder, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/driver.py")
    parser.add_argument("cell")
    parser.add_argument("--sizes", default=str(design.DEFAULT), help="sizing file that gives the clock frequency")
    arguments = parser.parse_args(argv)
    try:
        # cload and rload load the level-shifter outputs, which this cell does not have yet
        netlist, header, folder, vdd = command_environment("driver")
        iload = environment_value("SIGNOFF_ILOAD")
        period = design.period(design.load(arguments.sizes))
        results, worst_places = run(arguments.cell.lower(), folder, header, netlist, vdd, iload, period)
    except (BenchError, design.SizingError, OSError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"* worst stress at {worst_places['stress']}, worst junction at {worst_places['junction']}")
    print("* phase seconds: " + ", ".join(f"{phase} {seconds:.1f}" for phase, seconds
                                         in zip(("start-up", "stop", "restart", "settled"), worst_places["seconds"])))
    print(f"* start-up of {worst_places['startup_pieces']} pieces of {piece_periods(period)} periods")
    return 0


