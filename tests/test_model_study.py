import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from pauk import model, pcell
from pauk.cells.pump_core import pump_core

ROOT = pathlib.Path(__file__).resolve().parents[1]
STUDY = ROOT / "studies" / "model"
sys.path.insert(0, str(STUDY))

import bench  # noqa: E402
import sweep  # noqa: E402

LIMIT_PCT = 10.0


@pytest.fixture(scope="module")
def start_points(tmp_path_factory):
    entries = []
    for condition, (corner, vdd) in sweep.CONDITIONS.items():
        start = sweep.START
        entry = bench.point(start["c_pf"], start["w_um"], start["iout_ua"], start["alpha"], start["beta"],
                            corner, vdd, start["f_mhz"])
        entry["condition"] = condition
        entries.append(entry)
    rows = bench.simulate_points(entries, 2, tmp_path_factory.mktemp("runs"))
    for entry, row in zip(entries, rows):
        row["condition"] = entry["condition"]
    return rows


def test_short_form_tracks_the_model(start_points):
    fitted = model.load_fit(STUDY / "fit.json")
    for row in start_points:
        assert row["status"] == "ok", row
        constants = fitted[row["condition"]]
        arguments = (row["c_pf"] * 1e-12, row["w_um"] * 1e-6, row["iout_ua"] * 1e-6, row["f_mhz"] * 1e6, row["vdd"],
                     row["alpha"], row["beta"], constants)
        vneg = model.vneg(*arguments)
        supply = model.supply(*arguments) * 1e6
        assert abs(vneg - row["vneg_v"]) / abs(row["vneg_v"]) * 100 < LIMIT_PCT, row
        assert abs(supply - row["supply_ua"]) / row["supply_ua"] * 100 < LIMIT_PCT, row


def test_runner_agrees_with_signoff_sim(start_points, tmp_path):
    # the same bench at ss_cold on the same pump_core, drawn at the sweeps' start, run by the sign-off
    # command's own simulation
    start = sweep.START
    sizes = bench.sizes_for(start["c_pf"], start["w_um"])
    (tmp_path / "spice").mkdir()
    (tmp_path / "gds").mkdir()
    cell = pump_core(pcell.new_layout(), sizes)
    (tmp_path / "spice" / "pump_core.spice").write_text(cell.netlist())
    cell.write_gds(tmp_path / "gds" / "pump_core.gds")
    run = subprocess.run(["signoff", "sim", "signoff/studies.toml", "pump_point", "--corner", "ss_cold", "--schematic",
                          "-D", f"folder={tmp_path}", "--out", str(tmp_path / "signoff")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"(vneg_v|supply_ua)=([-0-9.e+]+)", run.stdout))
    assert set(found) == {"vneg_v", "supply_ua"}, run.stdout
    ours = next(row for row in start_points if row["condition"] == "ss_cold_1v08")
    assert float(found["vneg_v"]) == pytest.approx(ours["vneg_v"], abs=2e-3)
    assert float(found["supply_ua"]) == pytest.approx(ours["supply_ua"], rel=0.02)


# ONE DECK
def test_study_sets_the_signoff_deck_by_name():
    text = bench.with_params(bench.DECK.read_text(), {"reservoir": "33p", "period": "25n"})
    assert ".param period=25n clock_edge=100p c_flying=10p alpha=0 beta=0 reservoir=33p" in text
    assert "settle_periods*period" in text


def test_unknown_deck_parameter_fails():
    with pytest.raises(ValueError, match="nokit_parameter is set on 0"):
        bench.with_params(bench.DECK.read_text(), {"nokit_parameter": "1"})


def test_corner_capacitance_in_the_deck():
    entry = bench.point(10, 20, 20, 0, 0, "ss_cold", 1.08)
    core = bench.sizes_for(10, 20)["pump_core"]
    unit = core["flying"]["unit"]
    typical = 4 * (unit ** 2 * 1.5e-3 + 4 * unit * 40e-6)
    assert entry["c_pf"] == pytest.approx(typical - 4 * 0.1 * unit ** 2 * 1.5e-3, rel=1e-6)
    assert f"c_flying={entry['c_pf']:.6g}p" in entry["deck"]
    assert entry["mim"] == "bcs" and entry["corner_vdd"] == 1.08


# JOINT VARIATION BOOKKEEPING
import joint  # noqa: E402

STAND_IN = model.Constants(k1=0.0, k2=0.0, r_unit=1e-3, c_unit=0.0, c_buffer=0.0, i_leak=0.0)


def stand_in(point, condition="ss_cold_1v08", vneg=-1.03, supply=20.0, status="ok", c_pf=10.0, iout_ua=20.0):
    # with STAND_IN the model gives -(1.08 - Iout / (2 C f)) and the load alone, -1.03 V and 20 uA here
    return {"point": point, "condition": condition, "corner": "ss_cold", "vdd": 1.08, "c_set_pf": c_pf,
            "c_pf": c_pf, "w_set_um": 20.0, "w_um": 20.0, "wn_um": 10.0, "iout_ua": iout_ua, "alpha": 0.0,
            "beta": 0.0, "f_mhz": 20.0, "vneg_v": vneg, "supply_ua": supply, "vneg_drift_mv": 0.01,
            "run_s": 5.0, "status": status}


def test_joint_compares_against_the_hand_calculation():
    entry = joint.compare(stand_in(1, vneg=-1.0, supply=25.0), STAND_IN)
    assert entry["vneg_model_v"] == pytest.approx(-1.03) and entry["supply_model_ua"] == pytest.approx(20.0)
    assert entry["vneg_error_pct"] == pytest.approx(-3.0) and entry["supply_error_pct"] == pytest.approx(-20.0)
    assert entry["in_domain"] and entry["passed"] is False


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_joint_worst_in_both_orders(order):
    entries = [joint.compare(stand_in(1, vneg=-0.98, supply=21.0), STAND_IN),
               joint.compare(stand_in(2, vneg=-1.08, supply=19.5), STAND_IN)]
    entries = [entries[i] for i in order]
    assert joint.worst(entries, "vneg")["point"] == 1      # +5.1 % against -4.6 %
    assert joint.worst(entries, "supply")["point"] == 1    # -4.8 % against +2.6 %
    entries[order.index(1)]["supply_error_pct"] = -30.0
    assert joint.worst(entries, "supply")["point"] == 2


def test_joint_failed_run_is_never_a_pass():
    entries = [joint.compare(stand_in(1), STAND_IN),
               joint.compare(stand_in(2, vneg=None, supply=None, status="failed: ngspice exit 1"), STAND_IN)]
    found = joint.summary(entries)
    assert entries[1]["passed"] is False and entries[1]["vneg_error_pct"] is None
    assert [entry["point"] for entry in found["failed"]] == [2]
    assert found["misses"] == [] and found["worst"]["domain"]["vneg"]["point"] == 1
    assert joint.worst(entries[1:], "vneg") is None


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_joint_worst_within_the_load_limit(order):
    # point 3 carries 0.5 V of load loss, past the domain's fitted loss and a limit of 0.3 V, so point 2
    # is the worst both inside the domain and within the limit
    entries = [joint.compare(stand_in(1, vneg=-1.02), STAND_IN),
               joint.compare(stand_in(2, vneg=-1.08), STAND_IN),
               joint.compare(stand_in(3, vneg=-0.3, c_pf=4.0, iout_ua=80.0), STAND_IN)]
    entries = [entries[i] for i in order]
    found = joint.summary(entries, load_limit=0.3)
    assert found["worst"]["domain"]["vneg"]["point"] == 2
    assert found["worst"]["load"]["vneg"]["point"] == 2
    assert found["conditions"]["load"]["ss_cold_1v08"]["vneg"]["point"] == 2
    assert "load" not in joint.summary(entries)["worst"]


def test_joint_fitted_load_of_the_sweeps():
    # the C sweep's 1.80133 pF at low MIM with 20 uA at 20 MHz
    assert joint.fitted_load() == pytest.approx(20e-6 / (2 * 1.80133e-12 * 20e6), rel=1e-9)


def test_joint_report_lists_misses_and_failures():
    entries = [joint.compare(stand_in(1, vneg=-1.02), STAND_IN),
               joint.compare(stand_in(2, vneg=-1.0, supply=30.0), STAND_IN),
               joint.compare(stand_in(3, vneg=None, supply=None, status="drift 9 mV over 1 % of |vneg_v|"), STAND_IN)]
    lines = joint.report(entries, load_limit=0.3)
    assert "| 2 | ss_cold_1v08 | 10 | 20 | 20 | 0 | 0 | 20 | 0.050 | -3.00 | -33.33 | yes |" in lines
    assert any(line.startswith("| 3 | ") and line.endswith("drift 9 mV over 1 % of \\|vneg_v\\| |") for line in lines)
    assert lines[-1] == "3 runs, 3 in the domain, 0 outside, 1 failed, 1 compared runs miss 10 %"


def test_joint_overloaded_point_is_kept_apart():
    # 80 uA at 20 MHz takes 1.053 V from 1.9 pF, under 1.08 V but past the fitted load loss, and 1.081 V
    # from 1.85 pF, over VDD
    entries = [joint.compare(stand_in(1, vneg=-1.02), STAND_IN),
               joint.compare(stand_in(2, vneg=-0.06, c_pf=1.9, iout_ua=80.0), STAND_IN),
               joint.compare(stand_in(3, vneg=0.2, c_pf=1.85, iout_ua=80.0), STAND_IN)]
    found = joint.summary(entries)
    assert [entry["in_domain"] for entry in entries] == [True, False, False]
    assert entries[1]["outside"] == "Iout/(2 C f) = 1.053 V is above the fitted 0.2776 V"
    assert entries[2]["outside"].startswith("overloaded, Iout/(2 C f) = 1.081 V exceeds VDD")
    assert entries[2]["vneg_model_v"] == pytest.approx(-(1.08 - 80e-6 / (2 * 1.85e-12 * 20e6)))
    assert [entry["point"] for entry in found["outside"]] == [2, 3]
    assert [entry["point"] for entry in found["misses"]] == [2, 3]
    assert found["worst"]["domain"]["vneg"]["point"] == 1


def test_domain_load_loss_is_the_sweeps_own():
    assert model.LOAD_LOSS_MAXIMUM == pytest.approx(joint.fitted_load(), rel=1e-5)


@pytest.mark.parametrize("column, value", [("vneg_v", None), ("supply_ua", "41.2"), ("vneg_v", math.nan),
                                           ("c_pf", None), ("status", "")])
def test_joint_garbled_result_fails(column, value):
    row = stand_in(1)
    row[column] = value
    with pytest.raises(joint.JointError, match=f"point 1 at ss_cold_1v08: "):
        joint.compare(row, STAND_IN)


def test_joint_table_round_trip(tmp_path):
    entries = [joint.compare(stand_in(1, vneg=-1.02, supply=20.5), STAND_IN),
               joint.compare(stand_in(2, vneg=None, supply=None, status="drift 2 mV"), STAND_IN)]
    joint.write_table(tmp_path / "joint.csv", entries)
    read = joint.read_table(tmp_path / "joint.csv")
    assert [entry["passed"] for entry in read] == [True, False]
    assert read[0]["vneg_error_pct"] == pytest.approx(entries[0]["vneg_error_pct"], rel=1e-5)
    assert read[1]["vneg_sim_v"] is None and read[1]["status"] == "drift 2 mV"


@pytest.mark.parametrize("old, new, message", [
    (",-1.02,", ",-1.O2,", "column vneg_sim_v: not a number: '-1.O2'"),
    (",yes,ok,", ",maybe,ok,", "column passed: 'maybe' is not yes or no"),
    (",no,drift 2 mV,", ",yes,drift 2 mV,", "a failed run marked as passed"),
    (",yes,ok,", ",no,ok,", "column passed does not match the errors"),
])
def test_joint_garbled_row_fails(tmp_path, old, new, message):
    entries = [joint.compare(stand_in(1, vneg=-1.02, supply=20.5), STAND_IN),
               joint.compare(stand_in(2, vneg=None, supply=None, status="drift 2 mV"), STAND_IN)]
    path = tmp_path / "joint.csv"
    joint.write_table(path, entries)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(joint.JointError, match=re.escape(message)):
        joint.read_table(path)


def test_joint_missing_table_or_column_fails(tmp_path):
    with pytest.raises(joint.JointError, match="file not found"):
        joint.read_table(tmp_path / "absent.csv")
    (tmp_path / "short.csv").write_text("point,condition\n1,ss_cold_1v08\n")
    with pytest.raises(joint.JointError, match="line 1: missing columns corner"):
        joint.read_table(tmp_path / "short.csv")


def test_joint_sample_is_fixed_and_inside_the_ranges():
    plan = joint.sample()
    assert plan == joint.sample() and len(plan) >= 30
    for column, (low, high, _, _) in joint.SPAN.items():
        values = sorted(point[column] for point in plan)
        assert low <= values[0] and values[-1] <= high, column


# FEASIBLE MAP
import feasible_map  # noqa: E402


def test_map_masks_overloaded_points():
    fitted = model.load_fit(STUDY / "fit.json")
    # 20 uA at 20 MHz overloads below 0.46 pF simulated at 1.08 V
    vneg, supply = feasible_map.evaluate(fitted, np.array([0.3e-12, 10e-12]), 20e-6)
    assert np.isnan(vneg[0]) and np.isnan(supply[0])
    assert vneg[1] == feasible_map.evaluate(fitted, 10e-12, 20e-6)[0] < -0.9


def test_joint_fails_only_on_a_failed_run_inside_the_domain():
    # a failed run past the fitted load loss is a listed result, one inside the domain fails the study
    outside = joint.compare(stand_in(1, status="drift 9 mV", c_pf=2.0, iout_ua=80.0), STAND_IN)
    inside = joint.compare(stand_in(2, status="drift 9 mV"), STAND_IN)
    assert not outside["in_domain"] and inside["in_domain"]
    assert joint.failed_inside([outside]) == []
    assert [entry["point"] for entry in joint.failed_inside([outside, inside])] == [2]
