import argparse
import csv
import pathlib
import string
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))
PUMP_CORE = REPO / "build" / "spice" / "pump_core.spice"

from pauk import spice  # noqa: E402

FAST = {"wn_last": "40u", "wp_last": "120u", "ngn_last": 8, "ngp_last": 12}
SLOW = {"wn_last": "7u", "wp_last": "21u", "ngn_last": 1, "ngp_last": 3}

CASES = {
    "ff_cold_fast": {"mos": "mos_ff", "cap": "cap_bcs", "temp": -40, "vdd": 1.32, **FAST},
    "ff_cold_slow": {"mos": "mos_ff", "cap": "cap_bcs", "temp": -40, "vdd": 1.32, **SLOW},
    "tt_fast": {"mos": "mos_tt", "cap": "cap_typ", "temp": 27, "vdd": 1.20, **FAST},
    "ff_hot_slow": {"mos": "mos_ff", "cap": "cap_wcs", "temp": 125, "vdd": 1.32, **SLOW},
}

# a node that never crosses 0.5 V leaves its WHEN or TRIG measure empty, which is a result
CROSSINGS = ["n1_first_above_0p5", "n1_last_above_0p5", "n2_last_above_0p5",
             "n2_first_below_0p5", "n1_last_below_0p5", "n2_last_below_0p5"]
REQUIRED = ["n1_above_vss", "n2_above_vss", "n1_above_vss_settled", "n2_above_vss_settled",
            "n1_below_vneg", "n2_below_vneg", "n1_below_vneg_settled", "n2_below_vneg_settled",
            "mp1_junction_peak", "mp2_junction_peak", "mn1_junction_peak", "mn2_junction_peak",
            "mp1_junction_charge", "mp2_junction_charge", "mn1_junction_charge", "mn2_junction_charge",
            "n1_over_n2", "n2_over_n1", "n1_over_n2_settled", "n2_over_n1_settled", "vneg_final",
            "a_rise_first", "b_fall_first", "a_rise", "a_fall", "b_rise", "b_fall", "skew_first", "skew"]


def simulate(case, step, iload):
    deck = string.Template((HERE / "startup.sp").read_text()).substitute(
        case=case, pump_core="pump_core.spice", step=step, iload=iload, **CASES[case])
    with tempfile.TemporaryDirectory(prefix=f"startup_{case}_") as folder:
        try:
            values = spice.simulate(deck, pathlib.Path(folder) / case, REQUIRED,
                                    files={"pump_core.spice": PUMP_CORE.read_text()}, may_fail=CROSSINGS)
        except spice.SimulationError as error:
            sys.exit(f"{case}: {error}")
    values["case"] = case
    values["run_s"] = round(values["run_s"], 1)
    return values


def summary(values):
    def larger(first, second):
        return max(values[first], values[second])

    def last_crossing(first, second):
        # a WHEN measure fails when the node never crosses, which is a result here, not an error
        found = [values[name] for name in (first, second) if name in values]
        return max(found) * 1e9 if found else None

    def peak_time(first, second):
        return values[f"{first}_at"] if values[first] >= values[second] else values[f"{second}_at"]

    def scaled(name, scale):
        return values[name] * scale if name in values else None

    return {
        "case": values["case"],
        "n1_above_vss_v": values["n1_above_vss"],
        "n2_above_vss_v": values["n2_above_vss"],
        "p_peak_ns": peak_time("n1_above_vss", "n2_above_vss") * 1e9,
        "p_over_0p5_first_edge_ns": scaled("n1_first_above_0p5", 1e9),
        "p_over_0p5_last_ns": last_crossing("n1_last_above_0p5", "n2_last_above_0p5"),
        "p_settled_v": larger("n1_above_vss_settled", "n2_above_vss_settled"),
        "p_current_ma": larger("mp1_junction_peak", "mp2_junction_peak") * 1e3,
        "p_charge_pc": (values["mp1_junction_charge"] + values["mp2_junction_charge"]) * 1e12,
        "n1_below_vneg_v": values["n1_below_vneg"],
        "n2_below_vneg_v": values["n2_below_vneg"],
        "n_peak_ns": peak_time("n1_below_vneg", "n2_below_vneg") * 1e9,
        "n_over_0p5_first_edge_ns": scaled("n2_first_below_0p5", 1e9),
        "n_over_0p5_last_ns": last_crossing("n1_last_below_0p5", "n2_last_below_0p5"),
        "n_settled_v": larger("n1_below_vneg_settled", "n2_below_vneg_settled"),
        "n_current_ma": larger("mn1_junction_peak", "mn2_junction_peak") * 1e3,
        "n_charge_pc": (values["mn1_junction_charge"] + values["mn2_junction_charge"]) * 1e12,
        "n1_n2_v": larger("n1_over_n2", "n2_over_n1"),
        "n1_n2_peak_ns": peak_time("n1_over_n2", "n2_over_n1") * 1e9,
        "n1_n2_settled_v": larger("n1_over_n2_settled", "n2_over_n1_settled"),
        "vneg_final_v": values["vneg_final"],
        "a_rise_first_ns": values["a_rise_first"] * 1e9,
        "b_fall_first_ns": values["b_fall_first"] * 1e9,
        "a_rise_ns": values["a_rise"] * 1e9,
        "a_fall_ns": values["a_fall"] * 1e9,
        "b_rise_ns": values["b_rise"] * 1e9,
        "b_fall_ns": values["b_fall"] * 1e9,
        "skew_first_ps": values["skew_first"] * 1e12,
        "skew_ps": values["skew"] * 1e12,
        "run_s": values["run_s"],
    }


def text(value):
    if value is None:
        return ""
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", help=", ".join(CASES))
    parser.add_argument("--step", default="50p", help="maximum time step")
    parser.add_argument("--iload", default="20u", help="current from VSS into VNEG")
    parser.add_argument("--csv", type=pathlib.Path, default=HERE / "results.csv")
    arguments = parser.parse_args()
    unknown = set(arguments.cases) - set(CASES)
    if unknown:
        parser.error(f"unknown case {', '.join(sorted(unknown))}")
    if not PUMP_CORE.exists():
        sys.exit(f"missing {PUMP_CORE}: run .venv/bin/python -m pauk.build build from {REPO}")

    rows = []
    for case in arguments.cases or list(CASES):
        rows.append(summary(simulate(case, arguments.step, arguments.iload)))
        print(", ".join(f"{key} {text(value)}" for key, value in rows[-1].items()), flush=True)

    with arguments.csv.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: text(value) for key, value in row.items()})


if __name__ == "__main__":
    main()
