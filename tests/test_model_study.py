import pathlib
import re
import subprocess
import sys

import pytest

from pauk import model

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


def test_runner_agrees_with_signoff_sim(start_points):
    # the same bench at ss_cold on the schematic netlist, run by the sign-off command's own simulation
    run = subprocess.run(["signoff", "sim", "signoff/studies.toml", "pump_point", "--corner", "ss_cold", "--schematic"],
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
