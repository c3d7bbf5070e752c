import argparse
import pathlib
import sys
import time

from pauk import spice
from pauk.driver_bench import PAIRS, TIME, BenchError, command_environment, describe, flatten, read_netlist
from pauk.driver_bench import run_deck, stress_lines, values_of, worst

PINS = ("con", "pg", "pb", "sg", "sb", "vdd", "vss", "vneg")
OUTPUTS = ("pg", "pb", "sg", "sb")

# OUTPUT RAILS BY CON
RAILS = {
    0: {"pg": "vneg", "pb": "vss", "sg": "vdd", "sb": "vneg"},
    1: {"pg": "vdd", "pb": "vneg", "sg": "vneg", "sb": "vss"},
}

# LATCH NETS
# Levels of a gate's inner nets while its output is at VNEG. While it is at VDD every net takes the
# other level of its own domain. PG is at VNEG with CON at 0, SG with CON at 1.
AT_VNEG = {"x1": "vss", "x2": "vneg", "m": "vneg", "nok": "vss",
           "z1": "vss", "z2": "vdd", "u": "vss", "rdy": "vss", "req": "vdd"}
OTHER = {"vss": {"low": "vneg", "high": "vdd"}, "vneg": {"low": "vss"}, "vdd": {"high": "vss"}}
LOW_DOMAIN = ("x1", "x2", "m", "nok")
RESOLVED = 0.2              # of the domain's span, the farthest a latch net may end from its level

# SUPPLIES
VNEG_HELD = -0.85
VNEG_RAMP = 1e-6

# PHASES
EDGE = 50e-12
POWERUP = 1.6e-6            # CON held, from VDD on to the first measurement
TOGGLE = 600e-9             # each CON edge to the measurement after it; PG takes over 300 ns at ss_cold on extraction
DRIFT_WINDOW = 50e-9        # an output is settled when it moves less than DRIFT_LIMIT over this
DRIFT_LIMIT = 1e-3
CURRENT_WINDOW = 50e-9      # the settled VNEG current, at the end of each toggle window
STEP = 3e-9
# The default time-step control steps over the 100 ps spike that a rising U couples onto ULOW
# through its detector's long gate, so the schematic's stress at tt and 1.08 V read 1.33 V at a 1 ns
# step against 1.52 V at 10 ps. With these options the 3 ns step reads the 10 ps figures within 1 mV
# and the charges within 0.1 %.
OPTIONS = "trtol=1 reltol=1e-4"
END_MARGIN = 1e-9           # simulated past the last measurement, which FIND AT cannot take at the stop time
STEP_LIMIT = 200_000        # accepted time points of one run

STATES = ("powerup0", "rise", "fall", "powerup1")
STATE_NAMES = {"powerup0": "power-up with CON held at 0", "rise": "CON rise", "fall": "CON fall",
               "powerup1": "power-up with CON held at 1"}
STATE_CON = {"powerup0": 0, "rise": 1, "fall": 0, "powerup1": 1}


def latch_levels(con):
    levels = {}
    for gate, at_vneg in (("pg", con == 0), ("sg", con == 1)):
        for net, level in AT_VNEG.items():
            domain = "low" if net in LOW_DOMAIN else "high"
            levels[f"{gate}_{net}"] = level if at_vneg else OTHER[level][domain]
    return levels


def preset(con, vdd):
    """Start values for a power-up with CON held at con: the latches as the other CON would leave them."""
    other = {**latch_levels(1 - con), **RAILS[1 - con]}
    return {net: vdd if level == "vdd" else 0.0 for net, level in other.items()}


def rail_voltage(level, vdd, vneg):
    return {"vdd": vdd, "vss": 0.0, "vneg": vneg}[level]


# DECK
def node_of(net):
    return net if net in OUTPUTS else f"xdut.{net}"


def point_lines(state, at, nets):
    # outputs are read against their rail node, so that a small rail error keeps its digits
    rails = RAILS[STATE_CON[state]]
    lines = []
    for net in nets:
        label = f"{state}_{net}"
        probe = f"{net}_from_{rails[net]}" if net in OUTPUTS else f"v({node_of(net)})"
        lines.append(f"meas tran {label} FIND {probe} AT={at:g}")
        lines.append(f'echo "value {label} = $&{label}"')
    return lines


def difference_lines():
    # meas takes no v(a,b), so the distances from each rail are vectors of the run's plot
    return [f"let {net}_from_{rail} = v({net})-v({rail})" for net in OUTPUTS for rail in ("vdd", "vss", "vneg")]


def drift_lines(state, at):
    rails = RAILS[STATE_CON[state]]
    lines = []
    for net in OUTPUTS:
        label = f"{state}_{net}_before"
        lines.append(f"meas tran {label} FIND {net}_from_{rails[net]} AT={at - DRIFT_WINDOW:g}")
        lines.append(f'echo "value {label} = $&{label}"')
    return lines


def charge_lines(edge, start):
    end = start + TOGGLE
    return [f"meas tran charge_{edge} INTEG i(vneg) FROM={start:g} TO={end:g}",
            f"meas tran current_{edge} AVG i(vneg) FROM={end - CURRENT_WINDOW:g} TO={end:g}",
            f'echo "value charge_{edge} = $&charge_{edge}"',
            f'echo "value current_{edge} = $&current_{edge}"']


def deck(cell, pins, devices, vdd, vneg, header, netlist):
    rise = POWERUP
    fall = POWERUP + TOGGLE
    stop = POWERUP + 2 * TOGGLE + END_MARGIN
    # Nothing before the last drift window of the power-up is kept, so the stress covers the toggles
    # and the settled state that they start from and return to.
    kept = POWERUP - 2 * DRIFT_WINDOW
    latches = list(latch_levels(0))
    nets = [*OUTPUTS, *latches]
    first, second = preset(0, vdd), preset(1, vdd)
    control = [
        f"stop after {STEP_LIMIT}",

        "* POWER-UP WITH CON AT 0, THEN BOTH TOGGLES",
        f"tran {STEP:g} {stop:g} {kept:g}",
        "rusage time",
        *difference_lines(),
        *point_lines("powerup0", rise, nets),
        *drift_lines("powerup0", rise),
        *point_lines("rise", fall, OUTPUTS),
        *drift_lines("rise", fall),
        *point_lines("fall", fall + TOGGLE, OUTPUTS),
        *drift_lines("fall", fall + TOGGLE),
        *charge_lines("rise", rise),
        *charge_lines("fall", fall),
        *stress_lines(devices, "toggles"),

        "* POWER-UP WITH CON AT 1",
        f"alterparam con_held={vdd:g}",
        *(f"alterparam preset_{net}={second[net]:g}" for net in nets),
        "reset",
        f"tran {STEP:g} {POWERUP + END_MARGIN:g} {kept:g}",
        "rusage time",
        *difference_lines(),
        *point_lines("powerup1", POWERUP, nets),
        *drift_lines("powerup1", POWERUP),
    ]
    parameters = " ".join(f"preset_{net}={first[net]:g}" for net in nets)
    con = (f"PWL(0 {{con_held}} {rise:g} {{con_held}} {rise + EDGE:g} {{con_toggled}} "
           f"{fall:g} {{con_toggled}} {fall + EDGE:g} {{con_held}})")
    loads = [line for net in OUTPUTS for line in (f"C{net} {net} vss {{cload}}", f"R{net} {net} vss {{rload}}")]
    return "\n".join([
        f"latch bench on {cell}",
        f".include {header}",
        f".include {netlist}",
        f".option {OPTIONS}",
        f".param con_held=0 con_toggled={vdd:g} {parameters}",
        f"VDD vdd 0 {vdd:g}",
        "VSS vss 0 0",
        f"VNEG vneg 0 PWL(0 0 {VNEG_RAMP:g} {vneg:g})",
        f"VCON con vss {con}",
        f"XDUT {' '.join(pins)} {cell}",
        *loads,
        ".ic " + " ".join(f"v({node_of(net)})={{preset_{net}}}" for net in nets),
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


# RESULTS
def expected():
    latches = list(latch_levels(0))
    names = []
    for state in STATES:
        nets = [*OUTPUTS, *latches] if state.startswith("powerup") else OUTPUTS
        names += [f"{state}_{net}" for net in nets]
        names += [f"{state}_{net}_before" for net in OUTPUTS]
    names += [f"{kind}_{edge}" for kind in ("charge", "current") for edge in ("rise", "fall")]
    return names


def figures(values, devices, vdd, vneg):
    names = expected()
    for number, _ in enumerate(devices):
        names += [f"stress_toggles_{number}_{first}{second}" for first, second in PAIRS]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"missing {len(missing)} values, first {missing[0]}")

    # PRESETS
    for state in ("powerup0", "powerup1"):
        for net, level in latch_levels(STATE_CON[state]).items():
            target = rail_voltage(level, vdd, vneg)
            span = abs(vneg) if net.split("_", 1)[1] in LOW_DOMAIN else vdd
            found = values[f"{state}_{net}"]
            if abs(found - target) > RESOLVED * span:
                raise BenchError(f"{STATE_NAMES[state]}: the preset of {net.upper()} never resolves, it ends at "
                                 f"{found:.3f} V against {target:.3f} V")

    # SETTLING
    for state in STATES:
        for net in OUTPUTS:
            drift = abs(values[f"{state}_{net}"] - values[f"{state}_{net}_before"])
            if drift > DRIFT_LIMIT:
                raise BenchError(f"{STATE_NAMES[state]}: {net.upper()} still moves by {drift * 1e3:.2f} mV over the "
                                 f"last {DRIFT_WINDOW * 1e9:g} ns of its window, more than {DRIFT_LIMIT * 1e3:g} mV")

    errors = {f"{state}_{net}": abs(values[f"{state}_{net}"]) for state in STATES for net in OUTPUTS}
    error, error_name = worst(errors, "")
    stress, stress_name = worst(values, "stress_")
    # i(vneg) flows from the VNEG node into the source, so a positive charge is what the circuit
    # pushes into VNEG, a load on the pump
    charges = {edge: values[f"charge_{edge}"] - values[f"current_{edge}"] * TOGGLE for edge in ("rise", "fall")}
    results = {
        "rail_error_mv": error * 1e3,
        "stress_v": stress,
        "vneg_charge_rise_pc": charges["rise"] * 1e12,
        "vneg_charge_fall_pc": charges["fall"] * 1e12,
    }
    state, net = error_name.split("_")
    places = {"rail_error": f"{net.upper()} after the {STATE_NAMES[state]}", "rail_errors": errors,
              "stress": describe(stress_name, devices)}
    return results, places


# RUN
def circuit(cell, text):
    """The pins and MOS devices of the cell, once it is known to hold every net that the bench presets."""
    subcircuits = read_netlist(text)
    if cell not in subcircuits:
        raise BenchError(f"netlist: no subcircuit {cell}")
    pins = subcircuits[cell].pins
    for pin in PINS:
        if pin not in pins:
            raise BenchError(f"{cell} has no pin {pin.upper()}")
    words = {word.lower() for line in subcircuits[cell].lines for word in line[1:]}
    for net in latch_levels(0):
        if net not in words:
            raise BenchError(f"{cell} has no net {net.upper()} to preset")
    devices, _ = flatten(subcircuits, cell, pins)
    if not devices:
        raise BenchError(f"{cell} holds no MOS device")
    return pins, devices


def run(cell, folder, header, netlist, vdd, vneg=VNEG_HELD):
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: netlist not found")
    pins, devices = circuit(cell, netlist.read_text())

    folder = spice.run_folder(pathlib.Path(folder))
    cells = folder / "cells.spice"
    cells.write_text(netlist.read_text())
    header = pathlib.Path(header).resolve()
    if not header.is_file():
        raise BenchError(f"{header}: header not found")
    (folder / "latch.sp").write_text(deck(cell, pins, devices, vdd, vneg, header, cells.name))
    start = time.monotonic()
    log = run_deck(folder, "latch.sp")
    seconds = time.monotonic() - start
    results, places = figures(values_of(log), devices, vdd, vneg)
    places["seconds"] = [float(value) for value in TIME.findall(log)]
    places["wall_seconds"] = seconds
    places["devices"] = len(devices)
    return results, places


def corner_loads(corner, limits=spice.LIMITS):
    _, data = spice.read_limits(limits)
    for entry in data.get("corner", []):
        if entry.get("name") == corner:
            parameters = entry.get("params", {})
            if "cload" not in parameters or "rload" not in parameters:
                raise BenchError(f"corner {corner} sets no cload or rload")
            return float(parameters["cload"]), float(parameters["rload"])
    raise BenchError(f"corner {corner} is not in {limits}")


def write_header(path, corner, vdd, cload, rload):
    """The models, temperature and output loads of a corner, as signoff writes them, for runs outside signoff."""
    path = pathlib.Path(path)
    path.write_text(spice.corner(corner).header(vdd, resistor=True, cload=f"{cload:g}", rload=f"{rload:g}"))
    return path


def study(netlist, folder, corner="tt", vdd=None, vneg=VNEG_HELD, cell="level_shifter"):
    """The bench's figures for any netlist, corner, VDD and held VNEG, with the places of the worst."""
    vdd = spice.corner(corner).vdd if vdd is None else vdd
    cload, rload = corner_loads(corner)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder / "header.spice", corner, vdd, cload, rload)
    return run(cell, folder / "run", header, netlist, vdd, vneg)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/latch.py")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        # the deck takes the loads from the header by name
        netlist, header, folder, vdd = command_environment("latch")
        results, places = run(arguments.cell.lower(), folder, header, netlist, vdd)
    except (BenchError, OSError) as error:
        print(f"latch: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"* worst rail error at {places['rail_error']}, worst stress at {places['stress']}")
    print("* run seconds: " + ", ".join(f"{phase} {seconds:.1f}" for phase, seconds
                                       in zip(("power-up at 0 and toggles", "power-up at 1"), places["seconds"])))
    return 0
