import argparse
import csv
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk.driver_bench import BenchError, bounds  # noqa: E402

COMMAND = ["signoff", "sim", "signoff/pump_bench.toml", "driver", "--schematic", "--at", "vdd=1.08,1.32"]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
SUPPLIES = (1.08, 1.32)
FIGURES = ("vneg_v", "supply_ua", "ripple_mv", "startup_us", "stress_v", "junction_v", "skew_first_ps",
           "skew_settled_ps")
LINE = re.compile(r"^driver (\w+) vdd=([0-9.]+): (.*)$")


class ReportError(RuntimeError):
    pass


def parse(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, vdd, rest = match.group(1), float(match.group(2)), match.group(3)
        values = {}
        for item in rest.split(", "):
            name, _, number = item.partition("=")
            try:
                values[name] = float(number)
            except ValueError:
                raise ReportError(f"{corner} at {vdd:g} V: {item!r} is not a figure") from None
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise ReportError(f"{corner} at {vdd:g} V: missing {', '.join(missing)}")
        if (corner, vdd) in found:
            raise ReportError(f"{corner} at {vdd:g} V printed twice")
        found[(corner, vdd)] = values
    absent = [f"{corner} at {vdd:g} V" for vdd in SUPPLIES for corner in CORNERS if (corner, vdd) not in found]
    if absent:
        raise ReportError(f"no figures for {', '.join(absent)}")
    return found


def worst(found, figure, kind):
    # the worst is the one nearest its limit: the greatest against a max, the least against a min
    pick = max if kind == "max" else min
    return pick(found.items(), key=lambda item: item[1][figure])


def summary(found):
    lines = []
    for figure in FIGURES:
        kind, limit = bounds()[figure]
        (corner, vdd), values = worst(found, figure, kind)
        value = values[figure]
        margin = limit - value if kind == "max" else value - limit
        lines.append((figure, corner, vdd, value, kind, limit, margin))
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", type=pathlib.Path, help="parse a saved signoff sim output instead of running it")
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "results.csv")
    arguments = parser.parse_args()

    if arguments.log:
        text = arguments.log.read_text()
    else:
        run = subprocess.run(COMMAND, cwd=REPOSITORY, capture_output=True, text=True)
        text = run.stdout + run.stderr
        (REPOSITORY / "build").mkdir(exist_ok=True)
        (REPOSITORY / "build" / "pump_bench.log").write_text(text)
        # signoff sim exits 1 here because the locked rows name switch_driver, which is not built, so a
        # failed run is told by a condition that printed no figures
        print(f"signoff sim exited {run.returncode}")
    try:
        found = parse(text)
        lines = summary(found)
    except (ReportError, BenchError) as error:
        raise SystemExit(f"pump bench: {error}")

    with arguments.csv.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vdd", *FIGURES])
        for vdd in SUPPLIES:
            for corner in CORNERS:
                writer.writerow([corner, f"{vdd:g}", *(f"{found[(corner, vdd)][name]:.5g}" for name in FIGURES)])
    for figure, corner, vdd, value, kind, limit, margin in lines:
        print(f"{figure}: worst {value:.5g} at {corner}, {vdd:g} V, {kind} {limit:g}, margin {margin:.5g}")
    return 0 if all(line[-1] >= 0 for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
