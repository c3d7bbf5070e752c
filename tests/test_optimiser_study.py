import csv
import importlib.util
import pathlib
import sys

import pytest

from pauk import optimiser
from pauk.batch import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPECIFICATION = importlib.util.spec_from_file_location("optimiser_study", ROOT / "studies" / "optimiser" / "run.py")
study = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(study)

sys.path.insert(0, str(ROOT / "tests"))
from test_optimiser import CANDIDATE, GOOD  # noqa: E402

BOUNDS = optimiser.constraint_bounds()
FIGURES = {**GOOD["settled"], **GOOD["startup"]}


# FINALISTS
def finalist_rows(index, changes=None, error=None):
    rows = []
    for vdd in study.SUPPLIES:
        for corner in study.CORNERS:
            row = {"finalist": index, "run": "seeded", "generation": 1, "number": index, "corner": corner,
                   "vdd": f"{vdd:g}", "seconds": "1.0", "error": ""}
            row.update({figure: f"{value:g}" for figure, value in FIGURES.items()})
            row.update((changes or {}).get((corner, vdd), {}))
            if error and (corner, vdd) == error[0]:
                row["error"] = error[1]
            rows.append(row)
    return rows


def write(path, rows, columns=study.FINALIST_COLUMNS):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_finalists_read_back(tmp_path):
    entries = study.read_finalists(write(tmp_path / "f.csv", finalist_rows(0) + finalist_rows(1)))
    assert sorted(entries) == [0, 1]
    assert entries[1]["source"] == ("seeded", 1, 1)
    assert entries[0]["conditions"][("ss_cold", 1.08)]["vneg_v"] == -1.0


@pytest.mark.parametrize("damage, message", [
    (lambda rows: rows[:-1], "no figures for fs_hot at 1.32 V"),
    (lambda rows: rows + rows[:1], "given twice"),
    (lambda rows: [dict(rows[0], vneg_v="-1.0x")] + rows[1:], "line 2"),
    (lambda rows: [dict(rows[0], vdd="")] + rows[1:], "line 2"),
])
def test_a_garbled_or_missing_finalist_row_fails(tmp_path, damage, message):
    with pytest.raises(ReportError, match=message):
        study.read_finalists(write(tmp_path / "f.csv", damage(finalist_rows(0))))


def test_a_missing_column_or_file_fails(tmp_path):
    columns = [column for column in study.FINALIST_COLUMNS if column != "ripple_mv"]
    rows = [{key: value for key, value in row.items() if key != "ripple_mv"} for row in finalist_rows(0)]
    with pytest.raises(ReportError, match="missing columns ripple_mv"):
        study.read_finalists(write(tmp_path / "f.csv", rows, columns))
    with pytest.raises(ReportError, match="file not found"):
        study.read_finalists(tmp_path / "none.csv")


@pytest.mark.parametrize("figure, inside, outside", [
    ("vneg_v", "-0.9351", "-0.9349"), ("junction_v", "0.4799", "0.4801"), ("stress_v", "1.6299", "1.6301"),
])
def test_a_finalist_just_past_a_constraint_does_not_qualify(tmp_path, figure, inside, outside):
    for value, qualifies in ((inside, True), (outside, False)):
        entry = study.read_finalists(write(tmp_path / "f.csv", finalist_rows(0, {("sf_hot", 1.32): {figure: value}})))[0]
        worst, places, broken = study.qualification(entry, BOUNDS)
        assert (broken == []) is qualifies
        assert worst[figure] == float(value) and places[figure] == "sf_hot at 1.32 V"


def test_skew_alone_never_disqualifies(tmp_path):
    entry = study.read_finalists(write(tmp_path / "f.csv", finalist_rows(0, {("sf_hot", 1.32): {"skew_first_ps": "90"}})))[0]
    worst, _, broken = study.qualification(entry, BOUNDS)
    assert broken == [] and worst["skew_first_ps"] == 90.0


def test_a_failed_run_disqualifies(tmp_path):
    entry = study.read_finalists(write(tmp_path / "f.csv", finalist_rows(0, error=(("tt", 1.08), "ngspice exit 1"))))[0]
    _, _, broken = study.qualification(entry, BOUNDS)
    assert broken == ["tt at 1.08 V: ngspice exit 1"]


# PICK RULE
def entries_of(tmp_path, supplies):
    rows = []
    for index, supply in enumerate(supplies):
        changes = {("ff_hot", 1.32): {"supply_ua": f"{supply:g}"}} if supply is not None else \
            {("ff_hot", 1.32): {"ripple_mv": "19"}}
        rows += finalist_rows(index, changes)
    return study.read_finalists(write(tmp_path / "f.csv", rows))


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_supply_under_the_area_limit_in_both_orders(tmp_path, order):
    entries = entries_of(tmp_path, [95.0, 90.0, 85.0, None])
    areas = {0: 30000.0, 1: 48000.0, 2: 48000.1, 3: 20000.0}
    ordered = dict(list(entries.items())[::order])
    # 2 has the least supply but lies just past the limit, and 3 breaks the ripple constraint
    assert study.choose(ordered, areas, BOUNDS) == 1


def test_pick_falls_back_to_the_least_area(tmp_path):
    entries = entries_of(tmp_path, [95.0, 90.0])
    assert study.choose(entries, {0: 52000.0, 1: 50000.0}, BOUNDS) == 1


def test_nothing_is_picked_when_no_finalist_qualifies(tmp_path):
    entries = entries_of(tmp_path, [None, 120.0])
    assert study.choose(entries, {0: 30000.0, 1: 30000.0}, BOUNDS) is None


# CANDIDATES
def candidate_row(**changes):
    record = optimiser.Record("seeded", 0, 0, "simulated", CANDIDATE, area_um2=40000.0, supply_ua=90.0)
    record.worst = dict(FIGURES)
    record.places = {figure: "tt_1v32" for figure in optimiser.FIGURES}
    record.violation = optimiser.violations(record.worst, BOUNDS)
    row = next(optimiser.rows([record]))
    row.update(changes)
    return row


def test_candidates_read_back(tmp_path):
    path = write(tmp_path / "c.csv", [candidate_row()], optimiser.COLUMNS)
    record = study.read_records(path)[0]
    assert record.feasible and record.candidate == CANDIDATE and record.area_um2 == 40000.0


@pytest.mark.parametrize("changes, message", [
    ({"feasible": "no"}, "feasible reads"),
    ({"status": "done"}, "status"),
    ({"vneg_v": "x"}, "line 2"),
    ({"flying_kind": "paper"}, "line 2"),
])
def test_a_garbled_candidate_row_fails(tmp_path, changes, message):
    with pytest.raises(ReportError, match=message):
        study.read_records(write(tmp_path / "c.csv", [candidate_row(**changes)], optimiser.COLUMNS))


def test_convergence_counts_simulated_candidates_only():
    first = optimiser.Record("t", 0, 0, "screened", CANDIDATE, area_um2=1.0, supply_ua=1.0)
    second = optimiser.Record("t", 0, 1, "simulated", CANDIDATE, area_um2=30000.0, supply_ua=100.0)
    second.violation = -abs(optimiser.violations(FIGURES, BOUNDS))
    assert study.convergence([first, second]) == [pytest.approx(30000.0 * 20.0)]


# RFMODE
NETLIST = """.subckt mos_capacitor_w70_l3_f7_r1_c2 T B
XM1 B T B B sg13_lv_pmos w=70u l=3u ng=7
XM2 B T B B sg13_lv_pmos w=70u l=3u ng=7
XC1 T B cap_cmim w=23.76u l=10.165u
.ends mos_capacitor_w70_l3_f7_r1_c2
.subckt mos_pmos_w1_l0p13_f1 D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1
.ends mos_pmos_w1_l0p13_f1
"""


def test_rfmode_only_on_capacitor_devices():
    text, count = study.with_rfmode(NETLIST)
    assert count == 2
    lines = text.splitlines()
    assert lines[1].endswith("ng=7 rfmode=1") and lines[2].endswith("ng=7 rfmode=1")
    assert "rfmode" not in lines[3] and "rfmode" not in lines[6]


def test_rfmode_without_a_capacitor_or_set_twice_fails():
    with pytest.raises(ReportError, match="no mos_capacitor device"):
        study.with_rfmode(NETLIST.split(".subckt mos_pmos")[0].replace("mos_capacitor", "cap_array"))
    with pytest.raises(ReportError, match="already sets rfmode"):
        study.with_rfmode(NETLIST.replace("ng=7\nXM2", "ng=7 rfmode=0\nXM2"))


# BUDGET
def test_budget_table_against_hand_figures(tmp_path):
    from pauk import model
    entry = entries_of(tmp_path, [95.0])[0]
    table = study.budget_table(CANDIDATE, entry, 50000.0, model.load_fit(optimiser.FIT), BOUNDS)
    # 16 units of 2.504 pF at 0.9 of typical MIM: 20 uA / (2 x 20 MHz x 36.05 pF) = 13.9 mV
    assert "Iout / (2 f C_reservoir) = 13.9 mV" in table
    # 10 pF a phase at low MIM takes 20 uA / (2 x 9.01 pF x 20 MHz) = 55 mV of load loss
    assert "load loss 55 mV" in table
    assert "95.0 uA worst (ff_hot at 1.32 V)" in table
    assert "-1.0000 V worst" in table


# SHORT FORM AGAINST THE FULL BENCH
def short_rows(index, vneg=-1.0, supply=90.0):
    rows = []
    for condition in optimiser.CONDITIONS:
        row = {column: "" for column in study.CONDITION_COLUMNS}
        row.update({"run": "seeded", "generation": 1, "number": index, "condition": f"{condition.name}_{condition.form}",
                    "seconds": "1.0"})
        if condition.form == "settled":
            row.update({"vneg_v": f"{vneg:g}", "supply_ua": f"{supply:g}", "ripple_mv": "12"})
        rows.append(row)
    return rows


def test_short_against_full_by_hand(tmp_path):
    entries = study.read_finalists(write(tmp_path / "f.csv", finalist_rows(0)))
    # full bench -1.0 V and 90 uA; short -1.01 V and 91.8 uA are 1 % and 2 % off
    short = study.read_conditions(write(tmp_path / "c.csv", short_rows(0, -1.01, 91.8), study.CONDITION_COLUMNS))
    table, worst = study.short_against_full(entries, short)
    assert worst["vneg_v"] == pytest.approx(1.0) and worst["supply_ua"] == pytest.approx(2.0)
    assert "| 0 | ss_cold, 1.08 V | -1 / -1.01 (-1.00 %) | 90 / 91.8 (+2.00 %) |" in table


def test_short_against_full_needs_every_settled_condition(tmp_path):
    entries = study.read_finalists(write(tmp_path / "f.csv", finalist_rows(0)))
    rows = [row for row in short_rows(0) if row["condition"] != "tt_1v32_settled"]
    short = study.read_conditions(write(tmp_path / "c.csv", rows, study.CONDITION_COLUMNS))
    with pytest.raises(ReportError, match="no short-form figures at tt_1v32"):
        study.short_against_full(entries, short)


def test_a_garbled_conditions_row_fails(tmp_path):
    rows = short_rows(0)
    rows[0]["supply_ua"] = "90uA"
    with pytest.raises(ReportError, match="line 2"):
        study.read_conditions(write(tmp_path / "c.csv", rows, study.CONDITION_COLUMNS))
    with pytest.raises(ReportError, match="file not found"):
        study.read_conditions(tmp_path / "none.csv")


def test_a_garbled_candidate_source_fails():
    for source in ("seeded", "seeded:1", "seeded:one:2"):
        with pytest.raises(ReportError, match="is not run:generation:number"):
            study.hand(1, "unused.csv", source)
