import argparse
import csv
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import spice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
SUPPLIES = (1.08, 1.32)
MEASURES = ("release_v", "engage_v", "supply_idle_ua", "vneg_idle_ua")
STEPS = 20 * 4100          # accepted time points, about 20 a tmax step

# WINDOW OF THE RELEASE LEVEL (PAUK switch driver architecture, section Budgets)
LOWEST = 0.32              # V, |VNEG| at release with the last stage weak until then
HIGHEST = 0.78             # V, |VNEG| at ss_cold, 1.08 V less a CON droop


def inside(vdd, release, engage):
    """The release level below the ss_cold, 1.08 V bound and the engage level above the weak-stage one."""
    if engage < LOWEST:
        return False
    return release <= HIGHEST if vdd <= min(SUPPLIES) else True


def level_row(corner, vdd, result):
    release, engage = -result["release_v"], -result["engage_v"]
    if engage >= release:
        raise ValueError(f"{corner} at {vdd:g} V: engages at {engage:.3f} V, not below its release at {release:.3f} V")
    return {"corner": corner, "vdd": vdd, "release_v": release, "engage_v": engage, "release_ratio": release / vdd,
            "hysteresis_v": release - engage, "supply_idle_ua": result["supply_idle_ua"],
            "vneg_idle_ua": result["vneg_idle_ua"], "inside": inside(vdd, release, engage)}


def hand_levels(detector, vdd):
    """Release and engage levels from the divider ratios alone: X falls to Y at |VNEG| = VDD (p - m) / (1 - p)."""
    top, bottom = detector["divider_vneg"]
    above, middle, shorted = detector["divider_vdd"]
    ratio = bottom / (top + bottom)
    engaged = middle / (above + middle)
    released = (middle + shorted) / (above + middle + shorted)
    return vdd * (ratio - engaged) / (1 - ratio), vdd * (ratio - released) / (1 - ratio)


def job(corner, vdd, netlist):
    condition = spice.corner(corner)
    deck = (HERE / "detector.sp").read_text()
    title, rest = deck.split("\n", 1)
    header = condition.header(vdd, ["clock_buffer.spice"], resistor=True)
    name = f"{corner}_{vdd:g}".replace(".", "v")
    return spice.Job(name, f"{title}\n{header}{rest}", MEASURES, {"clock_buffer.spice": netlist}, STEPS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=pathlib.Path, default=REPOSITORY / "build" / "spice" / "clock_buffer.spice")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "levels.csv")
    arguments = parser.parse_args()
    netlist = arguments.netlist.read_text()

    points = [(corner, vdd) for vdd in SUPPLIES for corner in CORNERS]
    results = spice.batch([job(corner, vdd, netlist) for corner, vdd in points],
                          REPOSITORY / "build" / "detector", arguments.workers)

    rows = [level_row(corner, vdd, result) for (corner, vdd), result in zip(points, results)]
    with arguments.csv.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})

    for vdd in SUPPLIES:
        chosen = [row for row in rows if row["vdd"] == vdd]
        releases = [row["release_v"] for row in chosen]
        engages = [row["engage_v"] for row in chosen]
        print(f"{vdd:g} V: release {min(releases):.3f} to {max(releases):.3f} V "
              f"(spread {1e3 * (max(releases) - min(releases)):.1f} mV), "
              f"engage {min(engages):.3f} to {max(engages):.3f} V")
    outside = [row for row in rows if not row["inside"]]
    for row in outside:
        print(f"outside the window: {row['corner']} at {row['vdd']:g} V")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
