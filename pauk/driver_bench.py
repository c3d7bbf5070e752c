import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

from pauk import spice

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CORE = "pump_core"
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))

# CLOCK AND PHASES
PERIOD = 50e-9
EDGE = 100e-12
FIRST_EDGE = 1e-6           # the first CLK edge comes this long after VDD
STARTUP_PERIODS = 240       # 12 us of clock in the start-up phase
SETTLED_WINDOW = 1e-6       # start-up: the last microsecond against the one before
DRIFT_LIMIT = 0.01          # of |VNEG|, between the last two microseconds of the start-up
DEAD_LEVEL = 0.1            # V, a pump that ends the start-up above -0.1 V is dead
STOP = 10e-6                # clock stop
RESTART_PERIODS = 60        # 3 us of clock after the stop
SETTLE = 1e-6               # settled phase, before its window
WINDOW_PERIODS = 20
COARSE_STEP = 1e-9
STOP_STEP = 50e-9
FINE_STEP = 100e-12         # from studies/pump_bench/convergence.py
STEP_MARGIN = 20            # accepted time points per maximum step, as the step limit of a run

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
def source_lines(pins, vdd, iload):
    return "\n".join([
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        f"VCLK clk vss PULSE(0 {vdd:g} {{clock_first}} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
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


def startup_stop():
    # the start-up ends in the middle of a low half period, where the settled phase's clock starts
    return FIRST_EDGE + (STARTUP_PERIODS + 0.75) * PERIOD


def deck(cell, pins, devices, core, vdd, iload, header, netlist):
    probes = {"vneg": "vneg", "n1": core["n1"], "n2": core["n2"]}
    a, b = core["a"], core["b"]
    stop = startup_stop()
    settled_stop = PERIOD / 4 + SETTLE + WINDOW_PERIODS * PERIOD
    restart_stop = PERIOD / 4 + RESTART_PERIODS * PERIOD
    steps = STEP_MARGIN * round(max(stop / COARSE_STEP, settled_stop / FINE_STEP, STOP / STOP_STEP))
    ic = " ".join(f"v({node})={{{name}0}}" for name, node in probes.items())

    control = [
        f"stop after {steps}",

        "* START-UP",
        f"tran {COARSE_STEP:g} {stop:g} 0 {COARSE_STEP:g}",
        "rusage time",
        f"meas tran vneg_last AVG v(vneg) FROM={stop - SETTLED_WINDOW:g} TO={stop:g}",
        f"meas tran vneg_before AVG v(vneg) FROM={stop - 2 * SETTLED_WINDOW:g} TO={stop - SETTLED_WINDOW:g}",
        'echo "value vneg_last = $&vneg_last"',
        'echo "value vneg_before = $&vneg_before"',
        "let startup_target = 0.9*vneg_last",
        "meas tran startup_at WHEN v(vneg)=$&startup_target FALL=1",
        'echo "value startup_at = $&startup_at"',
        *skew_lines("skew_first", a, b, vdd, FIRST_EDGE, FIRST_EDGE_FRACTION, both=False),
        *stress_lines(devices, "startup"),
        *junction_lines(devices, "startup"),
        *end_lines(probes, "startup"),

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

        "* RESTART",
        *set_lines(probes, "stop"),
        f"alterparam clock_first={PERIOD / 4:g}",
        "reset",
        f"tran {COARSE_STEP:g} {restart_stop:g} 0 {COARSE_STEP:g}",
        "rusage time",
        *skew_lines("skew_restart", a, b, vdd, 0, FIRST_EDGE_FRACTION, both=False),
        *stress_lines(devices, "restart"),
        *junction_lines(devices, "restart"),

        "* SETTLED WINDOW",
        *set_lines(probes, "startup"),
        f"alterparam clock_first={PERIOD / 4:g}",
        "reset",
        f"tran {FINE_STEP:g} {settled_stop:g} 0 {FINE_STEP:g}",
        "rusage time",
        f"meas tran vneg_v AVG v(vneg) FROM={settled_stop - WINDOW_PERIODS * PERIOD:g} TO={settled_stop:g}",
        f"meas tran supply_a AVG i(vdd) FROM={settled_stop - WINDOW_PERIODS * PERIOD:g} TO={settled_stop:g}",
        f"meas tran ripple_v PP v(vneg) FROM={settled_stop - WINDOW_PERIODS * PERIOD:g} TO={settled_stop:g}",
        'echo "value vneg_v = $&vneg_v"',
        'echo "value supply_a = $&supply_a"',
        'echo "value ripple_v = $&ripple_v"',
        *skew_lines("skew_settled", a, b, vdd, settled_stop - 2.75 * PERIOD, 0.5),
        *stress_lines(devices, "settled"),
        *junction_lines(devices, "settled"),
    ]
    parameters = " ".join(f"{name}0=0" for name in probes)
    return "\n".join([
        f"driver bench on {cell}",
        f".include {header}",
        f".include {netlist}",
        f".param clock_first={FIRST_EDGE:g} {parameters}",
        source_lines(pins, vdd, iload).replace("{cell}", cell),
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


def expected(devices):
    names = ["vneg_last", "vneg_before", "startup_at", "stop_vneg_max", "vneg_v", "supply_a", "ripple_v"]
    names += ["skew_first_rise", "skew_restart_rise", "skew_settled_rise", "skew_settled_fall"]
    for phase in ("startup", "stop", "restart", "settled"):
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


def figures(values, devices):
    missing = [name for name in expected(devices) if name not in values]
    if missing:
        raise BenchError(f"missing {len(missing)} values, first {missing[0]}")

    # START-UP
    last, before = values["vneg_last"], values["vneg_before"]
    if last > -DEAD_LEVEL:
        raise BenchError(f"start-up: VNEG ends at {last:.4f} V, the pump is dead")
    drift = abs(last - before)
    if drift > DRIFT_LIMIT * abs(last):
        raise BenchError(f"start-up: VNEG moves by {drift * 1e3:.2f} mV between its last two microseconds, "
                         f"more than 1 % of {last:.4f} V, so it has not settled")

    if values["startup_at"] < FIRST_EDGE:
        raise BenchError(f"start-up: VNEG reaches 90 % of {last:.4f} V at {values['startup_at'] * 1e6:.3f} us, "
                         f"before the first CLK edge")

    # STOP
    if values["stop_vneg_max"] > STOP_OVERSHOOT:
        raise BenchError(f"stop: the load drives VNEG to {values['stop_vneg_max']:.3f} V, above "
                         f"{STOP_OVERSHOOT * 1e3:g} mV")

    stress, stress_name = worst(values, "stress_")
    junction, junction_name = worst(values, "junction_")
    first = max(abs(values["skew_first_rise"]), abs(values["skew_restart_rise"]))
    settled = max(abs(values[f"skew_settled_{edge}"]) for edge in ("rise", "fall"))
    return {
        "vneg_v": values["vneg_v"],
        "supply_ua": -values["supply_a"] * 1e6,
        "ripple_mv": values["ripple_v"] * 1e3,
        "startup_us": (values["startup_at"] - FIRST_EDGE) * 1e6,
        "stress_v": stress,
        "junction_v": junction,
        "skew_first_ps": first * 1e12,
        "skew_settled_ps": settled * 1e12,
    }, {"stress": describe(stress_name, devices), "junction": describe(junction_name, devices)}


def describe(name, devices):
    _, phase, number, terminals = name.split("_")
    return f"{devices[int(number)].path} {terminals} in the {phase} phase"


# RUN
def run_deck(folder, deck_name):
    """ngspice's output of a bench deck, kept beside it, once the run is free of errors and time-step trouble."""
    # ngspice's notes on stderr would split the echoed lines, so the two streams are kept apart
    result = spice.ngspice(folder, deck_name, merged=False)
    stem = pathlib.Path(deck_name).stem
    (folder / f"{stem}.log").write_text(result.stdout)
    (folder / f"{stem}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}")
    problems = spice.trouble(result.stdout + "\n" + result.stderr)
    if problems:
        raise BenchError(problems[0])
    return result.stdout


def run(cell, folder, header, netlist, vdd, iload):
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
    (folder / "driver.sp").write_text(deck(cell, pins, devices, cores[0], vdd, iload, header, cells.name))
    log = run_deck(folder, "driver.sp")
    results, places = figures(values_of(log), devices)
    places["seconds"] = [float(value) for value in TIME.findall(log)]
    places["devices"] = len(devices)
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
    arguments = parser.parse_args(argv)
    try:
        # cload and rload load the level-shifter outputs, which this cell does not have yet
        netlist, header, folder, vdd = command_environment("driver")
        iload = environment_value("SIGNOFF_ILOAD")
        results, worst_places = run(arguments.cell.lower(), folder, header, netlist, vdd, iload)
    except (BenchError, OSError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"* worst stress at {worst_places['stress']}, worst junction at {worst_places['junction']}")
    print("* phase seconds: " + ", ".join(f"{phase} {seconds:.1f}" for phase, seconds
                                         in zip(("start-up", "stop", "restart", "settled"), worst_places["seconds"])))
    return 0


