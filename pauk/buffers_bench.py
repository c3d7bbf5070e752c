import argparse
import os
import pathlib
import sys

from pauk import spice
from pauk.driver_bench import (EDGE, LOAD_KNEE, PERIOD, STEP_MARGIN, TIME, BenchError,
                               logical_lines, read_netlist, run_deck, values_of)

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
SCHEMATICS = REPOSITORY / "build" / "spice"
RECYCLING = "clock_buffer_recycling"
CONVENTIONAL = "clock_buffer"
CELLS = (CONVENTIONAL, RECYCLING, "pump_core", "reservoir")
COPIES = {"conventional": CONVENTIONAL, "recycling": RECYCLING}
TITLE = "buffers bench, the conventional and the recycling clock buffer, each on its own pump"

# CLOCK AND WINDOW
# Both copies start from an estimate of the settled VNEG. The pump's output time constant is about
# 0.2 us (5 kOhm into the 40 pF reservoir), so 0.8 us of settling leaves under 1 mV of a 20 mV error.
FIRST_EDGE = PERIOD / 4
SETTLE_PERIODS = 16
WINDOW_PERIODS = 10
STEP = 100e-12              # the driver bench's fine step, from studies/pump_bench/convergence.py
VNEG_DROP = 0.075           # V, the start of both VNEG below VDD
DRIFT_LIMIT = 2e-3          # V, between the window's halves; above it the pump has not settled
DEAD_LEVEL = 0.1            # V, a VNEG above -0.1 V is a dead pump
SKEW_FRACTION = 0.1         # skew is timed at the end of each swing, 10 % of VDD from the rail


def window():
    start = FIRST_EDGE + SETTLE_PERIODS * PERIOD - PERIOD / 4
    return start, start + WINDOW_PERIODS * PERIOD


# NETLISTS
def merged_cells(paths):
    """One text holding every subcircuit once, with the lines outside them; a name defined twice must be
    defined alike."""
    bodies, outside = {}, []
    for cell, path in paths.items():
        path = pathlib.Path(path)
        if not path.is_file():
            raise BenchError(f"{path}: netlist of {cell} not found")
        text = path.read_text()
        subcircuits = read_netlist(text)
        if cell not in subcircuits:
            raise BenchError(f"{path}: no subcircuit {cell}")
        for name, subcircuit in subcircuits.items():
            if name in bodies and (bodies[name].lines, bodies[name].pins) != (subcircuit.lines, subcircuit.pins):
                raise BenchError(f"subcircuit {name} is defined twice, differently")
            bodies.setdefault(name, subcircuit)
        inside = False
        for line in logical_lines(text):
            head = line.split()[0].lower()
            if head == ".subckt":
                inside = True
            elif head == ".ends":
                inside = False
            elif not inside and head != ".end" and line not in outside:
                outside.append(line)
    lines = list(outside)
    for name, subcircuit in bodies.items():
        lines.append(f".subckt {name} {' '.join(subcircuit.pins)}")
        lines += [" ".join(words) for words in subcircuit.lines]
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", bodies


def instance(name, subcircuit, nodes):
    missing = [pin for pin in subcircuit.pins if pin not in nodes]
    if missing:
        raise BenchError(f"{subcircuit.name} has pin {missing[0].upper()}, which the bench does not drive")
    return f"{name} {' '.join(nodes[pin] for pin in subcircuit.pins)} {subcircuit.name}"


# DECK
def copy_lines(copy, subcircuits):
    tag = copy[0]
    nodes = {"clk": "clk", "a": f"a{tag}", "b": f"b{tag}", "release": f"release{tag}", "vneg": f"vneg{tag}",
             "vdd": f"vdd{tag}", "vss": "vss", "n1": f"n1{tag}", "n2": f"n2{tag}"}
    return [
        instance(f"XBUFFER{tag}", subcircuits[COPIES[copy]], nodes),
        instance(f"XPUMP{tag}", subcircuits["pump_core"], nodes),
        instance(f"XRESERVOIR{tag}", subcircuits["reservoir"], nodes),
        f"VDD{tag} vdd{tag} 0 {{vdd}}",
        f"BLOAD{tag} vss vneg{tag} I={{iload*tanh(-v(vneg{tag})/{LOAD_KNEE:g})}}",
    ]


def measure_lines(copy):
    tag = copy[0]
    start, stop = window()
    middle = (start + stop) / 2
    lines = [
        f"meas tran vneg_{copy} AVG v(vneg{tag}) FROM={start:g} TO={stop:g}",
        f"meas tran early_{copy} AVG v(vneg{tag}) FROM={start:g} TO={middle:g}",
        f"meas tran late_{copy} AVG v(vneg{tag}) FROM={middle:g} TO={stop:g}",
        f"meas tran supply_{copy} AVG i(vdd{tag}) FROM={start:g} TO={stop:g}",
        f"meas tran ripple_{copy} PP v(vneg{tag}) FROM={start:g} TO={stop:g}",
        # A rising against B falling, and A falling against B rising
        f"meas tran skew_{copy}_rise TRIG v(b{tag}) VAL=$&skew_low FALL=1 TD={middle:g} "
        f"TARG v(a{tag}) VAL=$&skew_high RISE=1 TD={middle:g}",
        f"meas tran skew_{copy}_fall TRIG v(b{tag}) VAL=$&skew_high RISE=1 TD={middle:g} "
        f"TARG v(a{tag}) VAL=$&skew_low FALL=1 TD={middle:g}",
    ]
    names = [line.split()[2] for line in lines]
    return lines + [f'echo "value {name} = $&{name}"' for name in names]


def body(subcircuits, extra=()):
    """The deck below its title and includes; vdd and iload are parameters, as signoff gives them."""
    stop = window()[1]
    steps = int(stop / STEP) * STEP_MARGIN
    lines = [
        "VSS vss 0 0",
        f"VCLK clk vss PULSE(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
    ]
    for copy in COPIES:
        lines += copy_lines(copy, subcircuits)
    lines += [
        f".ic v(vnegc)={{{VNEG_DROP:g}-vdd}} v(vnegr)={{{VNEG_DROP:g}-vdd}}",
        ".control",
        f"stop after {steps}",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "rusage time",
        f"let skew_low = {SKEW_FRACTION:g}*vecmax(v(vddc))",
        f"let skew_high = {1 - SKEW_FRACTION:g}*vecmax(v(vddc))",
    ]
    for copy in COPIES:
        lines += measure_lines(copy)
    lines += list(extra)
    lines += ["quit", ".endc", ".end"]
    return lines


def deck(subcircuits, vdd, iload, header, netlist, extra=()):
    lines = [TITLE, f".include {header}", f".include {netlist}", f".param vdd={vdd:g} iload={iload:g}"]
    return "\n".join(lines + body(subcircuits, extra)) + "\n"


def signoff_deck(netlists):
    """benches/buffers.sp, for `signoff run`, which supplies the header, the cells and the parameters."""
    _, subcircuits = merged_cells(netlists)
    lines = [TITLE, "* generated by python3 -m pauk.buffers_bench --deck benches/buffers.sp, from the cells' pins"]
    return "\n".join(lines + body(subcircuits)) + "\n"


# FIGURES
def expected():
    return [f"{kind}_{copy}" for copy in COPIES for kind in ("vneg", "early", "late", "supply", "ripple")] + \
           [f"skew_{copy}_{edge}" for copy in COPIES for edge in ("rise", "fall")]


def worst_skew(values, copy):
    rise, fall = values[f"skew_{copy}_rise"], values[f"skew_{copy}_fall"]
    return rise if abs(rise) >= abs(fall) else fall


def figures(values):
    missing = [name for name in expected() if name not in values]
    if missing:
        raise BenchError(f"missing {len(missing)} values, first {missing[0]}")
    for copy in COPIES:
        vneg = values[f"vneg_{copy}"]
        if vneg > -DEAD_LEVEL:
            raise BenchError(f"{copy} pump dead: VNEG {vneg:.4f} V in the window")
        drift = abs(values[f"late_{copy}"] - values[f"early_{copy}"])
        if drift > DRIFT_LIMIT:
            raise BenchError(f"{copy} pump not settled: VNEG moves {drift * 1e3:.2f} mV across the window")
    supply = {copy: -values[f"supply_{copy}"] * 1e6 for copy in COPIES}
    if supply["conventional"] <= 0:
        raise BenchError(f"conventional buffer supply {supply['conventional']:.3f} uA, no current to save")
    results = {}
    for copy in COPIES:
        results[f"supply_{copy}_ua"] = supply[copy]
        results[f"vneg_{copy}_v"] = values[f"vneg_{copy}"]
        results[f"ripple_{copy}_mv"] = values[f"ripple_{copy}"] * 1e3
        results[f"skew_{copy}_ps"] = worst_skew(values, copy) * 1e12
    results["vneg_difference_mv"] = (values["vneg_recycling"] - values["vneg_conventional"]) * 1e3
    results["saving_pct"] = 100 * (supply["conventional"] - supply["recycling"]) / supply["conventional"]
    return results


# RUN
def run(netlists, folder, header, vdd, iload, extra=()):
    """Figures, ngspice seconds and every printed value; extra holds more control lines for studies."""
    folder = spice.run_folder(pathlib.Path(folder))
    text, subcircuits = merged_cells(netlists)
    (folder / "cells.spice").write_text(text)
    header = pathlib.Path(header).resolve()
    if not header.is_file():
        raise BenchError(f"{header}: header not found")
    (folder / "buffers.sp").write_text(deck(subcircuits, vdd, iload, header, "cells.spice", extra))
    log = run_deck(folder, "buffers.sp")
    seconds = [float(value) for value in TIME.findall(log)]
    values = values_of(log)
    return figures(values), seconds, values


def post(folder):
    """Figures of a run of benches/buffers.sp under signoff, from its log."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"{log}: no log of the deck")
    return figures(values_of(log.read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pauk.buffers_bench")
    parser.add_argument("--deck", type=pathlib.Path, help="write the signoff deck here from build/spice's netlists")
    arguments = parser.parse_args(argv)
    try:
        if arguments.deck:
            netlists = {cell: SCHEMATICS / f"{cell}.spice" for cell in CELLS}
            arguments.deck.write_text(signoff_deck(netlists))
            return 0
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("$SIGNOFF_DIR is not set")
        results = post(folder)
    except (BenchError, OSError) as error:
        print(f"buffers: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
