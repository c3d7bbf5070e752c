import csv
import json
import os
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from pauk import fit, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

HEADER = ("sweep,condition,corner,process,temp,vdd,c_pf,w_um,wn_um,iout_ua,alpha,beta,f_mhz,"
          "creservoir_pf,vneg_v,supply_ua,vneg_drift_mv,run_s,status").split(",")
BASE = {"c_pf": 10.0, "w_um": 4.0, "iout_ua": 20.0, "alpha": 0.05, "beta": 0.01, "f_mhz": 20.0}
SWEEPS = {
    "C": ("c_pf", [2, 4, 6, 10, 20, 40]),
    "W": ("w_um", [0.5, 1, 2, 4, 8, 16, 32]),
    "iout": ("iout_ua", [0, 5, 10, 20, 40, 80]),
    "alpha": ("alpha", [0, 0.05, 0.1, 0.2, 0.4]),
    "beta": ("beta", [0, 0.01, 0.05, 0.15]),
    "f": ("f_mhz", [5, 10, 20, 40]),
}
KNOWN = {
    "ss_cold_1v08": (1.08, model.Constants(k1=0.3, k2=1e4, r_unit=1e-2, c_unit=1.2e-9, c_buffer=1.5e-12, i_leak=0.4e-6)),
    "ff_hot_1v32": (1.32, model.Constants(k1=0.1, k2=3e3, r_unit=5e-3, c_unit=2e-9, c_buffer=3e-12, i_leak=2e-6)),
}


# SYNTHETIC SWEEPS
def synthetic_rows():
    rows = []
    for condition, (vdd, constants) in KNOWN.items():
        for sweep, (column, values) in SWEEPS.items():
            for value in values:
                inputs = dict(BASE, **{column: value})
                arguments = (inputs["c_pf"] * 1e-12, inputs["w_um"] * 1e-6, inputs["iout_ua"] * 1e-6,
                             inputs["f_mhz"] * 1e6, vdd, inputs["alpha"], inputs["beta"], constants)
                rows.append({
                    "sweep": sweep, "condition": condition, "corner": condition[:-5], "process": "",
                    "temp": "", "vdd": vdd, "wn_um": inputs["w_um"] / 2, "creservoir_pf": 40,
                    "vneg_v": repr(float(model.vneg(*arguments))),
                    "supply_ua": repr(float(model.supply(*arguments)) * 1e6),
                    "vneg_drift_mv": 0.1, "run_s": 2.0, "status": "ok", **inputs})
    return rows


def write_sweeps(path, rows, header=HEADER):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=header, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "pauk.fit", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


# RECOVERY
def test_fit_recovers_known_constants(tmp_path):
    rows = fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", synthetic_rows()))
    fitted = fit.fit(rows)

    assert list(fitted) == list(KNOWN)
    for condition, (_, known) in KNOWN.items():
        for name, value in asdict(known).items():
            assert getattr(fitted[condition], name) == pytest.approx(value, rel=1e-3), (condition, name)


def test_fit_is_deterministic(tmp_path):
    rows = fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", synthetic_rows()))
    assert fit.fit(rows) == fit.fit(rows)


def test_table_of_exact_data_passes(tmp_path):
    rows = fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", synthetic_rows()))
    entries = fit.table(rows, {condition: constants for condition, (_, constants) in KNOWN.items()})

    assert len(entries) == len(rows)
    assert all(entry["passed"] for entry in entries)
    assert max(abs(entry["vneg_error_pct"]) for entry in entries) < 1e-9


def test_table_flags_a_miss_at_the_limit(tmp_path):
    rows = synthetic_rows()[:4]
    rows[1]["supply_ua"] = repr(float(rows[1]["supply_ua"]) / 1.099)
    rows[2]["supply_ua"] = repr(float(rows[2]["supply_ua"]) / 1.101)
    points = fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", rows))
    entries = fit.table(points, {"ss_cold_1v08": KNOWN["ss_cold_1v08"][1]})

    assert [entry["passed"] for entry in entries] == [True, True, False, True]
    assert entries[2]["supply_error_pct"] == pytest.approx(10.1)


# CASE FILES
def test_failed_row_is_skipped_and_listed():
    rows = fit.read_sweeps(CASES / "sweeps_failed_row.csv")
    failed = [point for point in rows if not point.good]

    assert len(rows) == 16
    assert [point.line for point in failed] == [8]
    assert failed[0].status == "no convergence, timestep too small"
    assert failed[0].vneg is None and failed[0].supply is None

    fitted = fit.fit(rows)
    assert fitted == fit.fit([point for point in rows if point.good])

    entries = fit.table(rows, fitted)
    listed = [entry for entry in entries if entry["status"] != "ok"]
    assert [entry["line"] for entry in listed] == [8]
    assert listed[0]["passed"] is None
    assert listed[0]["vneg_sim_v"] is None and listed[0]["supply_sim_ua"] is None
    assert listed[0]["vneg_error_pct"] is None and listed[0]["supply_error_pct"] is None
    assert fit.worst(entries)[0]["line"] != 8


def test_garbled_number_fails():
    with pytest.raises(fit.SweepError, match=r"sweeps_garbled\.csv: line 4: column iout_ua: not a number: '2O'"):
        fit.read_sweeps(CASES / "sweeps_garbled.csv")


def test_missing_column_fails():
    with pytest.raises(fit.SweepError, match=r"sweeps_missing_column\.csv: line 1: column supply_ua: missing"):
        fit.read_sweeps(CASES / "sweeps_missing_column.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(fit.SweepError, match="absent.csv: file not found"):
        fit.read_sweeps(tmp_path / "absent.csv")


@pytest.mark.parametrize("column, text", [("vneg_v", ""), ("supply_ua", "nan"), ("c_pf", "0"),
                                          ("alpha", "-0.1"), ("vneg_v", "0")])
def test_bad_value_in_a_good_row_fails(tmp_path, column, text):
    rows = synthetic_rows()[:3]
    rows[2][column] = text
    with pytest.raises(fit.SweepError, match=rf"line 4: column {column}: "):
        fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", rows))


def test_short_row_fails(tmp_path):
    path = write_sweeps(tmp_path / "sweeps.csv", synthetic_rows()[:3])
    lines = path.read_text().splitlines()
    lines[2] = lines[2].rsplit(",", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.SweepError, match="line 3: 19 fields expected"):
        fit.read_sweeps(path)


def test_condition_with_too_few_good_rows_fails(tmp_path):
    rows = synthetic_rows()[:3]
    rows[2]["status"] = "ngspice exit 1"
    with pytest.raises(ValueError, match="condition ss_cold_1v08: 2 good rows"):
        fit.fit(fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", rows)))


# WORST POINT
def entry(line, vneg, supply):
    return {"line": line, "vneg_error_pct": vneg, "supply_error_pct": supply, "passed": None}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_rows_in_both_orders(order):
    rows = [entry(1, -4.0, 2.0), entry(2, 3.0, -12.5)]
    found, figure = fit.worst([rows[i] for i in order])
    assert (found["line"], figure) == (2, "supply")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_figure_in_both_orders(order):
    rows = [entry(1, -15.0, 2.0), entry(2, 3.0, 14.0)]
    found, figure = fit.worst([rows[i] for i in order])
    assert (found["line"], figure) == (1, "vneg")


def test_worst_tie_goes_to_the_first():
    found, figure = fit.worst([entry(1, 1.0, -7.0), entry(2, 7.0, 1.0)])
    assert (found["line"], figure) == (1, "supply")
    found, figure = fit.worst([entry(2, 7.0, 1.0), entry(1, 1.0, -7.0)])
    assert (found["line"], figure) == (2, "vneg")


def test_worst_skips_failed_rows():
    found, figure = fit.worst([entry(1, None, None), entry(2, 0.5, -0.2)])
    assert (found["line"], figure) == (2, "vneg")
    with pytest.raises(ValueError, match="no good rows"):
        fit.worst([entry(1, None, None)])


# COMMAND LINE
def test_cli_writes_fit_and_table(tmp_path):
    run = run_cli(CASES / "sweeps_failed_row.csv", "--out", tmp_path / "model")
    assert run.returncode == 0, run.stderr

    fitted = model.load_fit(tmp_path / "model" / "fit.json")
    assert list(fitted) == ["ss_cold_1v08"]
    with open(tmp_path / "model" / "error_table.csv", newline="") as stream:
        table = list(csv.DictReader(stream))
    assert len(table) == 16
    assert tuple(table[0]) == fit.COLUMNS
    assert [row["status"] for row in table].count("ok") == 15
    assert table[6]["passed"] == "" and table[6]["vneg_sim_v"] == ""

    assert "failed: line 8 (W sweep, ss_cold_1v08): no convergence, timestep too small" in run.stdout
    assert "worst: " in run.stdout
    assert "0 of 15 points outside 10 %, 1 failed rows" in run.stdout


def test_cli_refuses_a_garbled_file(tmp_path):
    run = run_cli(CASES / "sweeps_garbled.csv", "--out", tmp_path)
    assert run.returncode == 1
    assert "line 4: column iout_ua" in run.stderr
    assert not (tmp_path / "fit.json").exists()


def test_fit_json_holds_every_constant(tmp_path):
    run_cli(CASES / "sweeps_failed_row.csv", "--out", tmp_path)
    data = json.loads((tmp_path / "fit.json").read_text())
    assert set(data["ss_cold_1v08"]) == {"k1", "k2", "r_unit", "c_unit", "c_buffer", "i_leak"}


def test_cli_compares_against_given_constants(tmp_path):
    fitted = {"ss_cold_1v08": model.Constants(k1=0.3, k2=1e4, r_unit=1e-2, c_unit=1.2e-9, c_buffer=1.5e-12, i_leak=0.4e-6)}
    model.save_fit(tmp_path / "given.json", fitted)
    run = run_cli(CASES / "sweeps_failed_row.csv", "--out", tmp_path / "check", "--constants", tmp_path / "given.json")

    assert run.returncode == 0, run.stderr
    assert not (tmp_path / "check" / "fit.json").exists()
    assert (tmp_path / "check" / "error_table.csv").exists()
    assert "0 of 15 points outside 10 %, 1 failed rows" in run.stdout


def test_cli_refuses_a_condition_without_constants(tmp_path):
    model.save_fit(tmp_path / "given.json", {"ff_hot_1v32": KNOWN["ff_hot_1v32"][1]})
    run = run_cli(CASES / "sweeps_failed_row.csv", "--out", tmp_path, "--constants", tmp_path / "given.json")

    assert run.returncode == 1
    assert "line 2: no constants for condition ss_cold_1v08" in run.stderr


# CONDITION NAMES
@pytest.mark.parametrize("condition, corner, vdd", [("tt_1v08", "tt", 1.20), ("ss_cold_1v08", "ss_hot", 1.08),
                                                     ("ss_cold_1v32", "ss_cold", 1.08)])
def test_condition_must_name_its_corner_and_supply(tmp_path, condition, corner, vdd):
    rows = synthetic_rows()
    rows[3].update(condition=condition, corner=corner, vdd=vdd)
    with pytest.raises(fit.SweepError, match=f"line 5: column condition: '{condition}'"):
        fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", rows))


def test_condition_name():
    assert fit.condition_name("tt", 1.2) == "tt_1v20"
    assert fit.condition_name("ss_cold", 1.08) == "ss_cold_1v08"


# OVERLOADED ROWS
def test_overloaded_good_row_fails(tmp_path):
    # 80 uA at 2 pF and 5 MHz takes 4 V per half period against 1.08 V
    rows = synthetic_rows()[:3]
    rows[2].update(c_pf=2.0, iout_ua=80.0, f_mhz=5.0)
    with pytest.raises(fit.SweepError, match=r"line 4: outside the model's domain, overloaded, Iout/\(2 C f\) = 4 V"):
        fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", rows))


def test_overloaded_failed_row_is_listed_without_a_model(tmp_path):
    rows = synthetic_rows()[:4]
    rows[3].update(c_pf=2.0, iout_ua=80.0, f_mhz=5.0, status="drift 9 mV", vneg_v="", supply_ua="")
    points = fit.read_sweeps(write_sweeps(tmp_path / "sweeps.csv", rows))
    entries = fit.table(points, {"ss_cold_1v08": KNOWN["ss_cold_1v08"][1]})
    assert entries[3]["passed"] is None and entries[3]["status"] == "drift 9 mV"
    assert entries[3]["vneg_model_v"] is None and entries[3]["supply_model_ua"] is None
    assert all(entry["passed"] for entry in entries[:3])
