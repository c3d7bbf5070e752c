import argparse
import concurrent.futures
import csv
import math
import multiprocessing
import pathlib
import re
import shutil
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import buffers_bench as bench  # noqa: E402
from pauk import spice  # noqa: E402
from pauk.driver_bench import (MOS_MODELS, PERIOD, BenchError, instance_parts, logical_lines, number,  # noqa: E402
                               read_netlist, values_of, write_header)

NETLISTS = REPOSITORY / "build" / "signoff" / "switch_driver" / "netlists"
RUNS = REPOSITORY / "build" / "recycling_time"
RESULTS = HERE / "results.csv"
CONSTANTS = HERE / "time_constants.csv"
DELAYS = HERE / "delays.csv"
PLOT = HERE / "recycling_time.png"
README = HERE / "README.md"

# CONDITIONS AND SWEEP
CONDITIONS = ("tt", "ss_hot", "ff_cold")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
LENGTHS = (0.5, 1, 2, 5, 10, 20, 40, 80, 160)      # um, of both delay resistors
ILOAD = 20e-6
FREQUENCY = 1 / PERIOD

# NETS OF THE RECYCLING BUFFER
DELAY_NETS = ("adc", "bdc")
OUTPUTS = ("a", "b")
RELEASE = "release"
OFF_RAILS = {"nmos": "vss", "pmos": "vdd"}      # gate of an open switch, and source of a last-stage device

# SMALL RUNS
STEP = 5e-3                 # V, either side of VDD/2 across S3 or the path, and half the step across MP and MN
PROBE = 100e6               # Hz, of the AC run at A
MIM_AREA = 1.5e-15          # F/um2, cap_carea of the kit's cap_typ
MIM_EDGE = 40e-18           # F/um, CJSW of cmim_core, which the MIM corners leave alone

CSV_FIGURES = ("t_r_ps", "a_start_v", "a_end_v", "supply_conventional_ua", "supply_recycling_ua", "saving_pct",
               "vneg_conventional_v", "vneg_recycling_v", "vneg_difference_mv", "ripple_recycling_mv")
CONSTANT_FIGURES = ("vneg_v", "r_s3_ohm", "r_share_ohm", "c_buffer_ff", "c_pump_ff", "c_a_ff", "r_mp_ohm",
                    "r_mn_ohm", "c1_pf", "c2_pf", "c_reservoir_pf", "c_series_pf", "tau_share_ps", "tau_reversion_ps")
DELAY_FIGURES = ("t_r_ps", "a_end_v", "saving_pct", "vneg_difference_mv", "tau_share_ps", "tau_reversion_ps")


# NETLIST OF THE RECYCLING BUFFER
def cell_span(lines, cell):
    """First and last line index of cell's subcircuit, and its pins as written."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            start = index
        elif head == ".ends" and start is not None:
            pins = [word for word in lines[start].split()[2:] if "=" not in word]
            return start, index, pins
    raise BenchError(f"netlist: no subcircuit {cell}")


def devices(lines, start, end):
    for index in range(start + 1, end):
        words = lines[index].split()
        if words[0].lower().startswith(("x", "m")):
            name, nodes, model = instance_parts(words)
            expected = 4 if model in MOS_MODELS else 3 if model == "rppd" else None
            if expected and len(nodes) != expected:
                raise BenchError(f"netlist: {model} {words[0]} has {len(nodes)} nodes, {expected} expected")
            yield index, (name, nodes, model)


def delay_resistors(lines, cell=bench.RECYCLING):
    start, end, _ = cell_span(lines, cell)
    found = {net: [] for net in DELAY_NETS}
    for index, (_, nodes, model) in devices(lines, start, end):
        if model != "rppd":
            continue
        for net in DELAY_NETS:
            if net in nodes[:2]:
                found[net].append(index)
    count = sum(len(indices) for indices in found.values())
    if any(len(indices) != 1 for indices in found.values()):
        raise BenchError(f"{cell}: {count} rppd resistors on nets ADC and BDC, one on each expected")
    return [found[net][0] for net in DELAY_NETS]


def between(lines, cell, ends, what):
    """The MOS devices whose drain and source are the two nets of ends, as {kind: (line indices, gate net)}."""
    start, end, _ = cell_span(lines, cell)
    found = {"nmos": [], "pmos": []}
    for index, (_, nodes, model) in devices(lines, start, end):
        if model in MOS_MODELS and {nodes[0], nodes[2]} == set(ends):
            found[MOS_MODELS[model]].append((index, nodes[1]))
    shown = " and ".join(net.upper() if net in OUTPUTS else net for net in ends)
    result = {}
    for kind, entries in found.items():
        if not entries:
            raise BenchError(f"{cell}: no {kind.upper()} device between {shown}, {what} not found")
        gates = sorted({gate for _, gate in entries})
        if len(gates) != 1:
            raise BenchError(f"{cell}: the {kind.upper()} devices of {what} have gates {', '.join(gates)}, "
                             f"one expected")
        result[kind] = ([index for index, _ in entries], gates[0])
    if result["nmos"][1] == result["pmos"][1]:
        raise BenchError(f"{cell}: both halves of {what} are gated by {result['nmos'][1]}")
    return result


def last_stages(lines, cell=bench.RECYCLING):
    """{output: (soft-start resistor indices, last-stage output, {kind: last-stage gate net})}."""
    start, end, _ = cell_span(lines, cell)
    listed = list(devices(lines, start, end))
    result = {}
    for output in OUTPUTS:
        resistors = [(index, nodes) for index, (_, nodes, model) in listed if model == "rppd" and output in nodes[:2]]
        if not resistors:
            raise BenchError(f"{cell}: no rppd resistor on {output.upper()}, soft-start resistor not found")
        far = sorted({node for _, nodes in resistors for node in nodes[:2] if node != output})
        if len(far) != 1 or far[0] in OUTPUTS or far[0] in OFF_RAILS.values():
            raise BenchError(f"{cell}: the rppd resistors on {output.upper()} lead to {', '.join(far) or 'itself'}, "
                             f"one last-stage output expected")
        drain = far[0]
        gates = {}
        for kind, source in OFF_RAILS.items():
            found = sorted({nodes[1] for _, (_, nodes, model) in listed
                            if MOS_MODELS.get(model) == kind and {nodes[0], nodes[2]} == {drain, source}})
            if len(found) != 1:
                raise BenchError(f"{cell}: {drain} behind {output.upper()} has {len(found)} {kind.upper()} gate "
                                 f"nets from {source.upper()}, one last stage expected")
            gates[kind] = found[0]
        result[output] = ([index for index, _ in resistors], drain, gates)
    if result["a"][1] == result["b"][1]:
        raise BenchError(f"{cell}: A and B have the same last-stage output {result['a'][1]}")
    return result


def switches(lines, cell=bench.RECYCLING):
    """S3, every MOS device whose drain and source are the two last-stage outputs."""
    stages = last_stages(lines, cell)
    return between(lines, cell, [stages[output][1] for output in OUTPUTS], "S3")


def pass_gates(lines, cell=bench.RECYCLING):
    """The soft-start pass gate across each soft-start resistor, as {output: {kind: (line indices, gate net)}}."""
    stages = last_stages(lines, cell)
    result = {output: between(lines, cell, [output, stages[output][1]], "the soft-start pass gate")
              for output in OUTPUTS}
    for kind in ("nmos", "pmos"):
        gates = {result[output][kind][1] for output in OUTPUTS}
        if len(gates) != 1:
            raise BenchError(f"{cell}: the {kind.upper()} soft-start pass gates have gates "
                             f"{', '.join(sorted(gates))}, one expected")
    if result["a"]["nmos"][1] != RELEASE:
        raise BenchError(f"{cell}: the NMOS soft-start pass gates are gated by {result['a']['nmos'][1]}, not RELEASE")
    return result


def parameter_position(words, key):
    positions = [i for i, word in enumerate(words) if word.lower().startswith(key + "=")]
    if len(positions) != 1:
        raise BenchError(f"netlist: {words[0]} has {len(positions)} {key}= parameters, one expected")
    return positions[0]


def design_length(text, cell=bench.RECYCLING):
    """The l of both delay resistors in um; they must agree."""
    lines = logical_lines(text)
    lengths = set()
    for index in delay_resistors(lines, cell):
        words = lines[index].split()
        lengths.add(round(number(words[parameter_position(words, "l")].split("=", 1)[1]) * 1e6, 6))
    if len(lengths) != 1:
        raise BenchError(f"{cell}: the delay resistors differ in length ({', '.join(map(str, sorted(lengths)))} um)")
    return lengths.pop()


def rail(pins, name, cell):
    for pin in pins:
        if pin.lower() == name:
            return pin
    raise BenchError(f"{cell}: no pin {name.upper()}")


def with_length(text, length, cell=bench.RECYCLING):
    lines = logical_lines(text)
    for index in delay_resistors(lines, cell):
        words = lines[index].split()
        words[parameter_position(words, "l")] = f"l={length:g}u"
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def with_switch_open(text, cell=bench.RECYCLING):
    lines = logical_lines(text)
    _, _, pins = cell_span(lines, cell)
    for kind, (indices, gate) in switches(lines, cell).items():
        for index in indices:
            words = lines[index].split()
            # the gate is the second node, written before any parameter
            if words[2].lower() != gate:
                raise BenchError(f"{cell}: {words[0]} does not give its gate as its second word")
            words[2] = rail(pins, OFF_RAILS[kind], cell)
            lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def with_last_stages_off(text, cell=bench.RECYCLING):
    """S3 open and both last stages held off by sources on their gate nets."""
    lines = logical_lines(with_switch_open(text, cell))
    _, end, pins = cell_span(lines, cell)
    forced = []
    for output, (_, _, gates) in last_stages(lines, cell).items():
        forced += [f"VFORCE{gates[kind].upper()} {gates[kind]} {rail(pins, OFF_RAILS[kind], cell)} 0"
                   for kind in ("pmos", "nmos")]
    lines[end:end] = forced
    return "\n".join(lines) + "\n"


def on_deck_nets(lines, indices, nets, cell, what):
    result = []
    for index in indices:
        words = lines[index].split()
        _, nodes, _ = instance_parts(words)
        for position in range(1, len(nodes) + 1):
            net = words[position].lower()
            if net not in nets:
                raise BenchError(f"{cell}: {words[0]} of {what} is tied to {words[position]}, outside "
                                 f"{', '.join(sorted(nets))}")
            words[position] = nets[net]
        result.append(" ".join(words))
    return result


def switch_lines(text, cell=bench.RECYCLING):
    """The instance lines of S3 alone, its two ends on the deck's nets a and b."""
    lines = logical_lines(text)
    stages = last_stages(lines, cell)
    found = switches(lines, cell)
    nets = {stages["a"][1]: "a", stages["b"][1]: "b", found["nmos"][1]: "en", found["pmos"][1]: "enb",
            "vss": "0", "vdd": "vdd"}
    indices = found["nmos"][0] + found["pmos"][0]
    return on_deck_nets(lines, indices, nets, cell, "S3")


def sharing_lines(text, cell=bench.RECYCLING):
    """The instance lines of the whole path from A to B during EN: both soft-start resistors with their pass
    gates, and S3 between the last-stage outputs."""
    lines = logical_lines(text)
    stages = last_stages(lines, cell)
    found = switches(lines, cell)
    gates = pass_gates(lines, cell)
    nets = {"a": "a", "b": "b", stages["a"][1]: "a4", stages["b"][1]: "b4", found["nmos"][1]: "en",
            found["pmos"][1]: "enb", gates["a"]["nmos"][1]: "release", gates["a"]["pmos"][1]: "soft",
            "vss": "0", "vdd": "vdd"}
    if len(nets) != 10:
        raise BenchError(f"{cell}: S3, the soft-start pass gates and the rails share a net")
    indices = found["nmos"][0] + found["pmos"][0]
    for output in OUTPUTS:
        indices += stages[output][0] + gates[output]["nmos"][0] + gates[output]["pmos"][0]
    return on_deck_nets(lines, indices, nets, cell, "the path from A to B")


# NETLISTS OF THE PUMP AND RESERVOIR
def primitives(subcircuits, top, nodes=None, path=""):
    """Every device below top that is no subcircuit of the netlist, as (model, nodes, parameters)."""
    cell = subcircuits[top]
    mapping = dict(zip(cell.pins, nodes or cell.pins))

    def node(name):
        return mapping.get(name, f"{path}{name}")

    for words in cell.lines:
        head = words[0].lower()
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if head.startswith("x"):
            name, inner, model = instance_parts(words)
            mapped = [node(item) for item in inner]
            if model in subcircuits:
                yield from primitives(subcircuits, model, mapped, f"{path}{name}.")
            else:
                yield model, mapped, parameters
        elif head.startswith("c"):
            yield "c", [node(words[1].lower()), node(words[2].lower())], {"value": words[3]}


def mim(parameters, scale):
    w, l = (number(parameters[key]) * 1e6 for key in ("w", "l"))
    return w * l * MIM_AREA * scale + 2 * (w + l) * MIM_EDGE


def pump_capacitances(pump_path, reservoir_path, scale):
    """C1, C2 and the reservoir as the MIM corner scales them, and the wiring capacitance at A outside C1."""
    pump = read_netlist(pathlib.Path(pump_path).read_text())
    reservoir = read_netlist(pathlib.Path(reservoir_path).read_text())
    for name, subcircuits in (("pump_core", pump), ("reservoir", reservoir)):
        if name not in subcircuits:
            raise BenchError(f"netlist: no subcircuit {name}")
    c1 = c2 = wiring = 0.0
    for model, nodes, parameters in primitives(pump, "pump_core"):
        ends = set(nodes[:2])
        if model == "cap_cmim":
            if ends == {"n1", "a"}:
                c1 += mim(parameters, scale)
            elif ends == {"n2", "b"}:
                c2 += mim(parameters, scale)
        elif model == "c" and "a" in ends:
            value = number(parameters["value"])
            # wiring from A to N1 is in parallel with C1, and A to N2 lies in the same loop through MN2
            if ends == {"a", "n1"}:
                c1 += value
            elif ends != {"a", "n2"}:
                wiring += value
    tank = sum(mim(parameters, scale) for model, nodes, parameters in primitives(reservoir, "reservoir")
               if model == "cap_cmim" and set(nodes[:2]) == {"vneg", "vss"})
    if not (c1 and c2 and tank):
        raise BenchError("netlist: C1, C2 or the reservoir holds no cap_cmim")
    return {"c1": c1, "c2": c2, "c_reservoir": tank, "c_pump": wiring}


# DECKS OF THE TIME CONSTANTS
def resistance_deck(header, lines, vdd, name):
    """DC resistance of lines between a and b about VDD/2, with EN and RELEASE high, ENB and SOFT low."""
    return "\n".join([
        f"{name} between A and B about VDD/2, EN high and the soft start released",
        f".include {header}",
        f"VDD vdd 0 {vdd:g}",
        f"VA a 0 {vdd / 2 + STEP:g}",
        f"VB b 0 {vdd / 2 - STEP:g}",
        f"VEN en 0 {vdd:g}",
        "VENB enb 0 0",
        f"VRELEASE release 0 {vdd:g}",
        "VSOFT soft 0 0",
        *lines,
        ".control",
        "op",
        f"let {name} = {2 * STEP:g}/abs(i(va))",
        f'echo "value {name} = $&{name}"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def pump_deck(header, pump_path, pins, vdd, vneg):
    # MP1 conducts from VSS into N1 with N2 at VNEG as its gate, and MN2 from N2 into VNEG with N1 at ground
    switch_p = {"a": "0", "b": "0", "vneg": "vneg", "vdd": "vdd", "vss": "0", "n1": "drainp", "n2": "vneg"}
    switch_n = {"a": "0", "b": "0", "vneg": "vneg", "vdd": "vdd", "vss": "0", "n1": "0", "n2": "drainn"}
    return "\n".join([
        "MP1 and MN2 of pump_core on at the settled VNEG",
        f".include {header}",
        f".include {pump_path}",
        f"VDD vdd 0 {vdd:g}",
        f"VNEG vneg 0 {vneg:g}",
        f"VDRAINP drainp 0 {-2 * STEP:g}",
        f"VDRAINN drainn 0 {vneg + 2 * STEP:g}",
        f"XMP {' '.join(switch_p[pin] for pin in pins)} pump_core",
        f"XMN {' '.join(switch_n[pin] for pin in pins)} pump_core",
        ".control",
        "op",
        f"let r_mp = {2 * STEP:g}/abs(i(vdrainp))",
        f"let r_mn = {2 * STEP:g}/abs(i(vdrainn))",
        'echo "value r_mp = $&r_mp"',
        'echo "value r_mn = $&r_mn"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def buffer_deck(header, buffer_path, pins, vdd, vneg):
    nodes = {"clk": "0", "a": "a", "b": "b", "release": "release", "vneg": "vneg", "vdd": "vdd", "vss": "0"}
    missing = [pin.upper() for pin in pins if pin not in nodes]
    if missing:
        raise BenchError(f"{bench.RECYCLING} has pin {missing[0]}, which the AC run does not drive")
    return "\n".join([
        "capacitance at A with the last stages off, S3 open, RELEASE high and CLK low",
        f".include {header}",
        f".include {buffer_path}",
        f"VDD vdd 0 {vdd:g}",
        f"VRELEASE release 0 {vdd:g}",
        f"VNEG vneg 0 {vneg:g}",
        f"VA a 0 DC {vdd / 2:g} AC 1",
        f"VB b 0 {vdd / 2:g}",
        f"XBUFFER {' '.join(nodes[pin] for pin in pins)} {bench.RECYCLING}",
        ".control",
        f"ac lin 1 {PROBE:g} {PROBE:g}",
        f"let c_buffer = -imag(i(va))/(2*pi*{PROBE:g})",
        'echo "value c_buffer = $&c_buffer"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def time_constants(r_share, c_buffer, c_pump, r_mp, r_mn, c1, c2, c_reservoir):
    """tau_share = R_share C_A / 2 and tau_reversion = (R_share + R_MP + R_MN) (C1, C2, reservoir in series)."""
    given = dict(r_share=r_share, c_buffer=c_buffer, r_mp=r_mp, r_mn=r_mn, c1=c1, c2=c2, c_reservoir=c_reservoir)
    for name, value in given.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} is {value!r}, not a positive number")
    if not (math.isfinite(c_pump) and c_pump >= 0):
        raise BenchError(f"c_pump is {c_pump!r}")
    c_a = c_buffer + c_pump
    series = 1 / (1 / c1 + 1 / c2 + 1 / c_reservoir)
    return {"c_a": c_a, "c_series": series, "tau_share": r_share * c_a / 2,
            "tau_reversion": (r_share + r_mp + r_mn) * series}


def recycled_current(c_a, a_start, a_end, frequency=FREQUENCY):
    """The current that sharing saves: C_A times A's move during EN, at both outputs once a period."""
    return 2 * frequency * c_a * (a_end - a_start)


# BENCH LINES
PULSE = ("en_rise", "en_fall", "t_r", "a_start", "a_end")


def pulse_lines(vdd):
    # the EN pulse after the first rising CLK edge in the window's second half, while A rises
    start, stop = bench.window()
    middle = (start + stop) / 2
    return [
        f"meas tran en_rise WHEN v(xbufferr.en)={vdd / 2:g} RISE=1 TD={middle:g}",
        f"meas tran en_fall WHEN v(xbufferr.en)={vdd / 2:g} FALL=1 TD=$&en_rise",
        "let t_r = en_fall - en_rise",
        "meas tran a_start FIND v(ar) AT=$&en_rise",
        "meas tran a_end FIND v(ar) AT=$&en_fall",
        *(f'echo "value {name} = $&{name}"' for name in PULSE),
    ]


def pulse_figures(values):
    missing = [name for name in PULSE if name not in values]
    if missing:
        raise BenchError(f"missing {len(missing)} values of the EN pulse, first {missing[0]}")
    if values["t_r"] <= 0:
        raise BenchError(f"EN pulse of {values['t_r'] * 1e12:.1f} ps")
    return {"t_r_ps": values["t_r"] * 1e12, "a_start_v": values["a_start"], "a_end_v": values["a_end"]}


# WORKERS
# Each worker claims one run folder for all of its runs, and every run's log is kept under logs by its name.
WORKER = None
LOGS = None


def claim(folders, logs):
    global WORKER, LOGS
    WORKER = folders.get()
    LOGS = logs


def bench_job(name, netlists, header, vdd):
    try:
        results, _, values = bench.run(netlists, WORKER, header, vdd, ILOAD, pulse_lines(vdd))
    finally:
        log = WORKER / "buffers.log"
        if log.exists():
            shutil.copy(log, LOGS / f"{name}.log")
    return {**results, **pulse_figures(values)}


def deck_job(name, deck):
    folder = spice.run_folder(WORKER)
    (folder / f"{name}.sp").write_text(deck)
    result = spice.ngspice(folder, f"{name}.sp", merged=False)
    (LOGS / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}")
    problems = spice.trouble(result.stdout + "\n" + result.stderr)
    if problems:
        raise BenchError(f"{name}: {problems[0]}")
    return values_of(result.stdout)


def pool_run(jobs, workers):
    """Outcomes by job name, each a dict of figures or the error that stopped it."""
    RUNS.mkdir(parents=True, exist_ok=True)
    logs = RUNS / "logs"
    logs.mkdir(exist_ok=True)
    folders = multiprocessing.Queue()
    for index in range(workers):
        folders.put(RUNS / f"worker_{index}")
    outcomes = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, initializer=claim,
                                                initargs=(folders, logs)) as pool:
        futures = {pool.submit(function, name, *arguments): name for name, function, arguments in jobs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                outcomes[name] = future.result()
            except (BenchError, OSError) as error:
                outcomes[name] = error
                print(f"{name}: {error}", file=sys.stderr)
    return outcomes


# SETUP
def netlist_paths(folder, suffix):
    paths = {cell: pathlib.Path(folder).resolve() / f"{cell}{suffix}" for cell in bench.CELLS}
    for cell, path in paths.items():
        if not path.is_file():
            raise BenchError(f"{path}: netlist of {cell} not found")
    return paths


def source_of(suffix):
    return "schematic" if "schematic" in suffix else "extracted"


def header_for(corner):
    vdd = spice.corner(corner).vdd
    folder = RUNS / "headers"
    folder.mkdir(parents=True, exist_ok=True)
    return write_header(folder / f"{corner}.spice", corner, vdd).resolve(), vdd


def variant(paths, name, text):
    folder = RUNS / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench.RECYCLING}_{name}.spice"
    path.write_text(text)
    return {**paths, bench.RECYCLING: path.resolve()}


def label(length):
    return f"{length:g}".replace(".", "p")


def constant_jobs(corner, header, vdd, vneg, paths, text, forced_path):
    pump_pins = read_netlist(paths["pump_core"].read_text())["pump_core"].pins
    buffer_pins = read_netlist(forced_path.read_text())[bench.RECYCLING].pins
    return [
        (f"{corner}_s3", deck_job, (resistance_deck(header, switch_lines(text), vdd, "r_s3"),)),
        (f"{corner}_share", deck_job, (resistance_deck(header, sharing_lines(text), vdd, "r_share"),)),
        (f"{corner}_pump", deck_job, (pump_deck(header, paths["pump_core"], pump_pins, vdd, vneg),)),
        (f"{corner}_buffer", deck_job, (buffer_deck(header, forced_path, buffer_pins, vdd, vneg),)),
    ]


def constants_of(corner, vdd, vneg, outcomes, paths):
    parts = ("s3", "share", "pump", "buffer")
    for part in parts:
        if isinstance(outcomes[f"{corner}_{part}"], Exception):
            raise BenchError(f"{corner}: the {part} run failed")
    values = {name: value for part in parts for name, value in outcomes[f"{corner}_{part}"].items()}
    missing = [name for name in ("r_s3", "r_share", "r_mp", "r_mn", "c_buffer") if name not in values]
    if missing:
        raise BenchError(f"{corner}: missing value {missing[0]}")
    capacitances = pump_capacitances(paths["pump_core"], paths["reservoir"], spice.mim_scale(spice.corner(corner).cap))
    taus = time_constants(values["r_share"], values["c_buffer"], capacitances["c_pump"], values["r_mp"],
                          values["r_mn"], capacitances["c1"], capacitances["c2"], capacitances["c_reservoir"])
    return {
        "vneg_v": vneg, "r_s3_ohm": values["r_s3"], "r_share_ohm": values["r_share"],
        "c_buffer_ff": values["c_buffer"] * 1e15, "c_pump_ff": capacitances["c_pump"] * 1e15,
        "c_a_ff": taus["c_a"] * 1e15, "r_mp_ohm": values["r_mp"], "r_mn_ohm": values["r_mn"],
        "c1_pf": capacitances["c1"] * 1e12, "c2_pf": capacitances["c2"] * 1e12,
        "c_reservoir_pf": capacitances["c_reservoir"] * 1e12, "c_series_pf": taus["c_series"] * 1e12,
        "tau_share_ps": taus["tau_share"] * 1e12, "tau_reversion_ps": taus["tau_reversion"] * 1e12,
    }


def settled_vneg(outcome, corner, vdd):
    # a failed bench run still leaves the corner's time constants, taken 0.1 V above -VDD
    if isinstance(outcome, Exception):
        return -(vdd - 0.1)
    return outcome["vneg_recycling_v"]


# SWEEP
def sweep(paths, workers, source):
    text = paths[bench.RECYCLING].read_text()
    own = design_length(text)
    lengths = sorted(set(LENGTHS) | {own})
    switch_text = with_switch_open(text)
    forced = variant(paths, "forced", with_last_stages_off(text))[bench.RECYCLING]
    conditions = {corner: header_for(corner) for corner in CONDITIONS}

    jobs = []
    for corner, (header, vdd) in conditions.items():
        for length in lengths:
            netlists = variant(paths, f"l{label(length)}", with_length(text, length))
            jobs.append((f"{corner}_l{label(length)}", bench_job, (netlists, header, vdd)))
        netlists = variant(paths, "s3_open", switch_text)
        jobs.append((f"{corner}_s3_open", bench_job, (netlists, header, vdd)))
    runs = pool_run(jobs, workers)

    jobs = []
    for corner, (header, vdd) in conditions.items():
        vneg = settled_vneg(runs[f"{corner}_l{label(own)}"], corner, vdd)
        jobs += constant_jobs(corner, header, vdd, vneg, paths, text, forced)
    small = pool_run(jobs, workers)

    rows = []
    for corner, (header, vdd) in conditions.items():
        for length, switch in [(length, "closed") for length in lengths] + [(own, "open")]:
            name = f"{corner}_l{label(length)}" if switch == "closed" else f"{corner}_s3_open"
            rows.append((corner, vdd, length, switch, runs[name]))
    with RESULTS.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["netlists", "condition", "vdd", "l_um", "s3", *CSV_FIGURES, "note"])
        for corner, vdd, length, switch, outcome in rows:
            if isinstance(outcome, Exception):
                writer.writerow([source, corner, f"{vdd:g}", f"{length:g}", switch, *[""] * len(CSV_FIGURES),
                                 str(outcome).splitlines()[0]])
            else:
                writer.writerow([source, corner, f"{vdd:g}", f"{length:g}", switch,
                                 *(f"{outcome[name]:.5g}" for name in CSV_FIGURES), ""])

    constants = {}
    for corner, (header, vdd) in conditions.items():
        vneg = settled_vneg(runs[f"{corner}_l{label(own)}"], corner, vdd)
        constants[corner] = (vdd, constants_of(corner, vdd, vneg, small, paths))
    write_constants(CONSTANTS, source, constants)
    refuse_failures(runs)
    return own


def write_constants(path, source, constants):
    with path.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["netlists", "condition", "vdd", *CONSTANT_FIGURES])
        for corner, (vdd, figures) in constants.items():
            writer.writerow([source, corner, f"{vdd:g}", *(f"{figures[name]:.5g}" for name in CONSTANT_FIGURES)])


# DELAYS AT EVERY CORNER
def delays(paths, workers, source):
    text = paths[bench.RECYCLING].read_text()
    own = design_length(text)
    forced = variant(paths, "forced", with_last_stages_off(text))[bench.RECYCLING]
    corners = {corner: header_for(corner) for corner in CORNERS}
    runs = pool_run([(f"{corner}_own", bench_job, (paths, header, vdd))
                     for corner, (header, vdd) in corners.items()], workers)
    jobs = []
    for corner, (header, vdd) in corners.items():
        jobs += constant_jobs(corner, header, vdd, settled_vneg(runs[f"{corner}_own"], corner, vdd), paths, text,
                              forced)
    small = pool_run(jobs, workers)
    with DELAYS.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["netlists", "corner", "vdd", "l_um", *DELAY_FIGURES, "note"])
        for corner, (header, vdd) in corners.items():
            outcome = runs[f"{corner}_own"]
            constants = constants_of(corner, vdd, settled_vneg(outcome, corner, vdd), small, paths)
            if isinstance(outcome, Exception):
                figures = ["", "", "", ""]
                note = str(outcome).splitlines()[0]
            else:
                figures = [f"{outcome[name]:.5g}" for name in DELAY_FIGURES[:4]]
                note = ""
            writer.writerow([source, corner, f"{vdd:g}", f"{own:g}", *figures,
                             f"{constants['tau_share_ps']:.5g}", f"{constants['tau_reversion_ps']:.5g}", note])
    refuse_failures(runs)


def refuse_failures(outcomes):
    # the CSV files keep every failed run with its note, and the study still stops
    failed = sorted(name for name, outcome in outcomes.items() if isinstance(outcome, Exception))
    if failed:
        raise BenchError(f"{len(failed)} of {len(outcomes)} bench runs failed, first {failed[0]}: "
                         f"{str(outcomes[failed[0]]).splitlines()[0]}")


# PLOT
def plot(rows, constants, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(CONDITIONS, ("tab:blue", "tab:red", "tab:green")))
    figure, axes = plt.subplots(3, 1, figsize=(7, 9), sharex=True)
    panels = (("supply_recycling_ua", "supply_conventional_ua", "supply (uA)"),
              ("vneg_recycling_v", "vneg_conventional_v", "VNEG (V)"),
              ("ripple_recycling_mv", None, "ripple of the recycling copy (mV)"))
    for corner in CONDITIONS:
        colour = colours[corner]
        swept = sorted((row for row in rows if row["condition"] == corner and row["s3"] == "closed"
                        and row["t_r_ps"]), key=lambda row: float(row["t_r_ps"]))
        opened = [row for row in rows if row["condition"] == corner and row["s3"] == "open" and row["t_r_ps"]]
        times = [float(row["t_r_ps"]) for row in swept]
        for axis, (figure_name, reference, title) in zip(axes, panels):
            axis.plot(times, [float(row[figure_name]) for row in swept], "o-", color=colour,
                      label=f"{corner}, {swept[0]['vdd']} V" if swept else corner)
            if reference:
                axis.axhline(float(swept[0][reference]), color=colour, linestyle="--", linewidth=0.8)
            for row in opened:
                axis.plot(float(row["t_r_ps"]), float(row[figure_name]), "x", color=colour, markersize=9)
            axis.set_ylabel(title)
            if corner in constants:
                axis.axvline(constants[corner]["tau_share_ps"], color=colour, linestyle=":")
                axis.axvline(constants[corner]["tau_reversion_ps"], color=colour, linestyle="-.")
    axes[-1].legend(loc="upper left", fontsize=8, title="dashed: conventional, x: S3 open", title_fontsize=8)
    axes[-1].set_xscale("log")
    axes[-1].set_xlabel("t_r, EN width above VDD/2 (ps); dotted tau_share, dash-dot tau_reversion")
    source = rows[0]["netlists"] if rows else ""
    axes[0].set_title(f"Recycling time sweep, {source} netlists")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# REPORT
def read_csv(path):
    with path.open(newline="") as file:
        return list(csv.DictReader(file))


def cell(value, digits):
    return "" if value == "" else f"{float(value):.{digits}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def constants_table(constants):
    return table(["Condition", "VNEG (V)", "R_S3 (Ohm)", "R_share (Ohm)", "C_A buffer (fF)", "C_A pump (fF)",
                  "C_A (fF)", "tau_share (ps)", "R_MP (Ohm)", "R_MN (Ohm)", "C1, C2 (pF)", "reservoir (pF)",
                  "in series (pF)", "tau_reversion (ps)"],
                 [[f"{row['condition']}, {row['vdd']} V", cell(row["vneg_v"], 3), cell(row["r_s3_ohm"], 0),
                   cell(row["r_share_ohm"], 0),
                   cell(row["c_buffer_ff"], 0), cell(row["c_pump_ff"], 0), cell(row["c_a_ff"], 0),
                   cell(row["tau_share_ps"], 1), cell(row["r_mp_ohm"], 0), cell(row["r_mn_ohm"], 0),
                   f"{float(row['c1_pf']):.2f}, {float(row['c2_pf']):.2f}", cell(row["c_reservoir_pf"], 1),
                   cell(row["c_series_pf"], 2), cell(row["tau_reversion_ps"], 0)] for row in constants])


def sweep_table(rows):
    body = []
    for row in rows:
        label_text = f"{row['l_um']}" + (" (S3 open)" if row["s3"] == "open" else "")
        body.append([f"{row['condition']}, {row['vdd']} V", label_text, cell(row["t_r_ps"], 0),
                     cell(row["a_start_v"], 3), cell(row["a_end_v"], 3), cell(row["supply_conventional_ua"], 1),
                     cell(row["supply_recycling_ua"], 1), cell(row["saving_pct"], 1),
                     cell(row["vneg_conventional_v"], 4), cell(row["vneg_recycling_v"], 4),
                     cell(row["vneg_difference_mv"], 1), cell(row["ripple_recycling_mv"], 1), row["note"]])
    return table(["Condition", "l (um)", "t_r (ps)", "A at EN start (V)", "A at EN end (V)",
                  "supply conv. (uA)", "supply rec. (uA)", "saving (%)", "VNEG conv. (V)", "VNEG rec. (V)",
                  "VNEG diff. (mV)", "ripple rec. (mV)", "note"], body)


def optimum_table(rows, constants):
    body = []
    for constant in constants:
        corner = constant["condition"]
        swept = [row for row in rows if row["condition"] == corner and row["s3"] == "closed" and row["saving_pct"]]
        if not swept:
            continue
        best = max(swept, key=lambda row: float(row["saving_pct"]))
        t_r = float(best["t_r_ps"])
        body.append([f"{corner}, {constant['vdd']} V", best["l_um"], cell(best["t_r_ps"], 0),
                     cell(best["saving_pct"], 1), cell(best["vneg_difference_mv"], 1),
                     f"{t_r / float(constant['tau_share_ps']):.1f}",
                     f"{t_r / float(constant['tau_reversion_ps']):.2f}"])
    return table(["Condition", "l (um)", "t_r (ps)", "saving (%)", "VNEG diff. (mV)", "t_r / tau_share",
                  "t_r / tau_reversion"], body)


def hand_table(rows, constants):
    tt = [row for row in constants if row["condition"] == "tt"]
    own = [row for row in rows if row["condition"] == "tt" and row["s3"] == "open"]
    if not (tt and own):
        return "No tt runs."
    length = own[0]["l_um"]
    closed = [row for row in rows if row["condition"] == "tt" and row["s3"] == "closed" and row["l_um"] == length]
    if not closed or not closed[0]["t_r_ps"] or not own[0]["supply_recycling_ua"]:
        return "The tt runs at the design's own l failed."
    closed, opened = closed[0], own[0]
    c_a = float(tt[0]["c_a_ff"]) * 1e-15
    move = float(closed["a_end_v"]) - float(closed["a_start_v"])
    move_open = float(opened["a_end_v"]) - float(opened["a_start_v"])
    recycled = recycled_current(c_a, 0, move) * 1e6
    shared = recycled_current(c_a, 0, move - move_open) * 1e6
    measured = float(opened["supply_recycling_ua"]) - float(closed["supply_recycling_ua"])
    return table(["Quantity", "Value"], [
        ["C_A (fF)", cell(tt[0]["c_a_ff"], 0)],
        ["A's move during EN with S3 (V)", f"{move:.3f}"],
        ["A's move during EN with S3 open (V)", f"{move_open:.3f}"],
        ["recycled current, 2 f C_A times A's move with S3 (uA)", f"{recycled:.2f}"],
        ["the same, of the move that S3 adds (uA)", f"{shared:.2f}"],
        ["supply with S3 open less supply with S3 (uA)", f"{measured:.2f}"],
        ["ratio of the supply difference to the first estimate", f"{measured / recycled:.2f}" if recycled else ""],
        ["ratio of the supply difference to the second estimate", f"{measured / shared:.2f}" if shared else ""],
    ])


def delays_table(delays_rows):
    return table(["Corner", "VDD (V)", "t_r (ps)", "A at EN end (V)", "saving (%)", "VNEG diff. (mV)",
                  "tau_share (ps)", "t_r / tau_share", "tau_reversion (ps)", "t_r / tau_reversion", "note"],
                 [[row["corner"], row["vdd"], cell(row["t_r_ps"], 0), cell(row["a_end_v"], 3),
                   cell(row["saving_pct"], 1), cell(row["vneg_difference_mv"], 1), cell(row["tau_share_ps"], 1),
                   f"{float(row['t_r_ps']) / float(row['tau_share_ps']):.1f}" if row["t_r_ps"] else "",
                   cell(row["tau_reversion_ps"], 0),
                   f"{float(row['t_r_ps']) / float(row['tau_reversion_ps']):.2f}" if row["t_r_ps"] else "",
                   row["note"]] for row in delays_rows])


def commands(source):
    if source == "extracted":
        return ("`python3 studies/recycling_time/run.py --netlists FOLDER`",
                "`python3 studies/recycling_time/run.py --netlists FOLDER --delays`")
    return ("`python3 studies/recycling_time/run.py --netlists FOLDER --suffix .schematic.spice`",
            "`python3 studies/recycling_time/run.py --netlists FOLDER --suffix .schematic.spice --delays`")


def source_text(rows, delays_rows):
    source = rows[0]["netlists"] if rows else "?"
    delays_source = delays_rows[0]["netlists"] if delays_rows else "?"
    lines = [f"The sweep, the time constants and the hand check below come from the {source} netlists, "
             f"through {commands(source)[0]}, which wrote results.csv, time_constants.csv and recycling_time.png."]
    lines.append(f"The delays at every corner come from the {delays_source} netlists, through "
                 f"{commands(delays_source)[1]}, which wrote delays.csv.")
    if "extracted" in (source, delays_source):
        lines.append("FOLDER held copies of the four netlists that "
                     "`signoff run signoff/switch_driver.toml --only drc,lvs,pex` extracted.")
    if "schematic" in (source, delays_source):
        lines.append("FOLDER held the schematic netlists of the four cells (schematic, not extracted), so every "
                     "figure here is a schematic figure until the run is repeated on the extracted netlists.")
    lines.append("`python3 studies/recycling_time/run.py --report` rewrites these tables from the CSV files.")
    return " ".join(lines)


MARK = re.compile(r"(<!-- report: (\w+) -->\n)(?:(?!<!-- report).)*(<!-- report end -->)", re.DOTALL)


def fill(text, blocks):
    """text with the lines between each block's markers replaced by that block."""
    found = [match.group(2) for match in MARK.finditer(text)]
    missing = sorted(set(blocks) - set(found))
    if missing:
        raise BenchError(f"README.md has no block {', '.join(missing)}")
    unknown = sorted(set(found) - set(blocks))
    if unknown:
        raise BenchError(f"README.md has a block {unknown[0]} that the report does not write")
    return MARK.sub(lambda match: match.group(1) + blocks[match.group(2)] + "\n" + match.group(3), text)


def report():
    rows = read_csv(RESULTS)
    constants = read_csv(CONSTANTS)
    delays_rows = read_csv(DELAYS) if DELAYS.exists() else []
    blocks = {
        "source": source_text(rows, delays_rows),
        "constants": constants_table(constants),
        "sweep": sweep_table(rows),
        "optimum": optimum_table(rows, constants),
        "hand": hand_table(rows, constants),
        "delays": delays_table(delays_rows) if delays_rows else "No delays.csv yet.",
    }
    README.write_text(fill(README.read_text(), blocks))
    plot(rows, {row["condition"]: {key: float(row[key]) for key in ("tau_share_ps", "tau_reversion_ps")}
                for row in constants}, PLOT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/recycling_time/run.py")
    parser.add_argument("--netlists", type=pathlib.Path, default=NETLISTS)
    parser.add_argument("--suffix", default=".spice", help="of the four netlists, such as .schematic.spice")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--delays", action="store_true", help="EN width at the design's own l at all nine corners")
    parser.add_argument("--report", action="store_true", help="rewrite the README's tables and the plot from the CSVs")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.report:
            paths = netlist_paths(arguments.netlists, arguments.suffix)
            source = source_of(arguments.suffix)
            if arguments.delays:
                delays(paths, arguments.workers, source)
            else:
                sweep(paths, arguments.workers, source)
        report()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"recycling time: {error}", file=sys.stderr)
        return 1
    print(hand_summary())
    return 0


def hand_summary():
    rows, constants = read_csv(RESULTS), read_csv(CONSTANTS)
    return hand_table(rows, constants)


if __name__ == "__main__":
    sys.exit(main())
