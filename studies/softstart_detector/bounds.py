import argparse
import csv
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import spice  # noqa: E402

SUPPLIES = (1.08, 1.32)
RESTART_CORNERS = ("ss_cold", "ss_hot", "ff_cold", "sf_cold")
RESTART_LEVELS = (0.50, 0.52, 0.55, 0.60, 0.635, 0.65)   # |VNEG| at a full-strength restart
STEPS = 20 * 1000

# The comparator's X input is tied to VSS, which holds the soft start released, so every restart
# runs at full strength from the VNEG it starts at. Every device stays in place, the dividers included.
PAIR = re.compile(r"^(XMPAIR \S+ \S+ )X( .*)$", re.MULTILINE)

BENCH = """{title}
{header}VDD vdd 0 {vdd:g}
VSS vss 0 0
VCLK clk vss PULSE(0 {vdd:g} 12.5n 100p 100p 24.9n 50n)
XPUMP clk a b n1 n2 release vneg vdd vss charge_pump_conventional
BLOAD vss vneg I={{20u*tanh(-v(vneg)/5m)}}
.ic v(vneg)={start:g} v(n1)={start:g} v(n2)=0
.tran {step:g} {stop:g} 0 {step:g}
{measures}
.end
"""
STRONG = "\n".join([
    ".meas tran pplus_v MAX par('max(v(n1),v(n2))')",
    ".meas tran nplus_v MAX par('max(v(vneg)-v(n1),v(vneg)-v(n2))')",
    ".meas tran stress_v MAX par('abs(v(n1)-v(n2))')",
])


def netlist():
    text = (REPOSITORY / "build" / "spice" / "charge_pump_conventional.spice").read_text()
    held, count = PAIR.subn(r"\g<1>VSS\g<2>", text)
    if count != 1:
        raise SystemExit(f"found {count} comparator pairs with gate X in clock_buffer, one expected")
    return held


def job(corner, vdd, level):
    condition = spice.corner(corner)
    name = f"strong_{corner}_{vdd:g}_{level:g}"
    deck = BENCH.format(title=name, header=condition.header(vdd, ["cells.spice"], resistor=True), vdd=vdd,
                        start=-level, stop=1e-6, measures=STRONG, step=1e-9)
    return spice.Job(name.replace(".", "p"), deck, ("pplus_v", "nplus_v", "stress_v"), {"cells.spice": netlist()},
                     STEPS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    points = [(corner, vdd, level) for vdd in SUPPLIES for corner in RESTART_CORNERS for level in RESTART_LEVELS]
    results = spice.batch([job(*point) for point in points], REPOSITORY / "build" / "detector_bounds",
                          arguments.workers)
    with (HERE / "strong_restart.csv").open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vdd", "vneg_v", "pplus_v", "nplus_v", "junction_v", "stress_v"])
        for (corner, vdd, level), result in zip(points, results):
            junction = max(result["pplus_v"], result["nplus_v"])
            writer.writerow([corner, f"{vdd:g}", f"{-level:g}", f"{result['pplus_v']:.4f}",
                             f"{result['nplus_v']:.4f}", f"{junction:.4f}", f"{result['stress_v']:.4f}"])
    for vdd in SUPPLIES:
        for level in RESTART_LEVELS:
            worst = max(max(result["pplus_v"], result["nplus_v"])
                        for (_, supply, start), result in zip(points, results) if (supply, start) == (vdd, level))
            print(f"{vdd:g} V, full-strength restart from {-level:g} V: largest junction forward bias {worst:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
