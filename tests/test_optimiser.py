import math

import numpy as np
import pytest

from pauk import design, optimiser

BOUNDS = optimiser.constraint_bounds()
GOOD = {
    "settled": {"vneg_v": -1.0, "supply_ua": 90.0, "ripple_mv": 12.0, "stress_v": 1.4, "junction_v": 0.3,
                "skew_settled_ps": 5.0},
    "startup": {"startup_us": 0.5, "stress_v": 1.5, "junction_v": 0.45, "skew_first_ps": 10.0},
}
CANDIDATE = {"frequency": 20.0, "flying_kind": "mim", "flying_rows": 2, "flying_columns": 2, "reservoir_kind": "mim",
             "reservoir_rows": 4, "reservoir_columns": 4, "pmos_finger": 2.0, "pmos_fingers": 10,
             "nmos_finger": 2.0, "nmos_fingers": 5, "last_scale": 1.0, "chain_scale": 1.0, "s3_scale": 1.0,
             "delay_length": 10.0}


def outcomes(changes=None, error=None):
    found = {}
    for condition in optimiser.CONDITIONS:
        name = condition.name + "_" + condition.form
        results = dict(GOOD[condition.form])
        results.update((changes or {}).get(name, {}))
        found[name] = {"results": results, "error": (error or {}).get(name, "")}
    return found


# BOUNDS
def test_bounds_carry_the_margins_of_the_plan():
    assert BOUNDS["vneg_v"] == pytest.approx(-0.935)
    assert BOUNDS["supply_ua"] == pytest.approx(108.0)
    assert BOUNDS["ripple_mv"] == pytest.approx(18.0)
    assert BOUNDS["startup_us"] == pytest.approx(9.0)
    assert BOUNDS["stress_v"] == pytest.approx(1.63)
    assert BOUNDS["junction_v"] == pytest.approx(0.48)
    assert BOUNDS["skew_settled_ps"] == pytest.approx(25.0)
    assert BOUNDS["skew_first_ps"] == pytest.approx(30.0)


def test_a_minimum_bound_is_refused():
    rows = dict(optimiser.driver_bench.bounds())
    rows["vneg_v"] = ("min", -0.85)
    with pytest.raises(optimiser.OptimiserError, match="vneg_v: a min bound"):
        optimiser.constraint_bounds(rows)


# JUDGING A CANDIDATE
@pytest.mark.parametrize("figure, form, inside, outside", [
    ("vneg_v", "settled", -0.9351, -0.9349),
    ("supply_ua", "settled", 107.99, 108.01),
    ("ripple_mv", "settled", 17.99, 18.01),
    ("startup_us", "startup", 8.99, 9.01),
    ("stress_v", "startup", 1.6299, 1.6301),
    ("junction_v", "startup", 0.4799, 0.4801),
])
def test_a_candidate_just_past_each_constraint_is_infeasible(figure, form, inside, outside):
    condition = next(item for item in optimiser.CONDITIONS if item.form == form)
    name = condition.name + "_" + form
    for value, feasible in ((inside, True), (outside, False)):
        worst, places = optimiser.judge(outcomes({name: {figure: value}}))
        violation = optimiser.violations(worst, BOUNDS)
        assert bool(np.all(violation <= 0)) is feasible
        assert worst[figure] == value
        assert places[figure] == condition.name


@pytest.mark.parametrize("figure, form, value", [("skew_settled_ps", "settled", 60.0), ("skew_first_ps", "startup", 90.0)])
def test_skew_is_recorded_but_bounds_nothing(figure, form, value):
    condition = next(item for item in optimiser.CONDITIONS if item.form == form)
    worst, _ = optimiser.judge(outcomes({condition.name + "_" + form: {figure: value}}))
    assert worst[figure] == value
    assert np.all(optimiser.violations(worst, BOUNDS) <= 0)
    assert len(optimiser.violations(worst, BOUNDS)) == len(optimiser.FIGURES) - 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_conditions_in_both_orders(order):
    settled = [condition for condition in optimiser.CONDITIONS if condition.form == "settled"][::order]
    changes = {condition.name + "_settled": {"vneg_v": -1.0 + 0.01 * rank, "ripple_mv": 10.0 + rank}
               for rank, condition in enumerate(settled)}
    worst, places = optimiser.judge(outcomes(changes))
    assert worst["vneg_v"] == pytest.approx(-1.0 + 0.01 * (len(settled) - 1))
    assert worst["ripple_mv"] == pytest.approx(10.0 + len(settled) - 1)
    assert places["vneg_v"] == settled[-1].name
    assert places["ripple_mv"] == settled[-1].name


def test_a_failed_run_fails_the_candidate():
    name = optimiser.CONDITIONS[-1].name + "_startup"
    with pytest.raises(optimiser.CandidateFailed, match="timestep too small"):
        optimiser.judge(outcomes(error={name: "timestep too small"}))


def test_a_missing_condition_fails():
    found = outcomes()
    found.pop(next(iter(found)))
    with pytest.raises(optimiser.OptimiserError, match="no outcome for"):
        optimiser.judge(found)


@pytest.mark.parametrize("value", [None, math.nan, "-1.0"])
def test_a_missing_or_garbled_figure_fails(value):
    name = optimiser.CONDITIONS[0].name + "_settled"
    found = outcomes()
    if value is None:
        del found[name]["results"]["vneg_v"]
    else:
        found[name]["results"]["vneg_v"] = value
    with pytest.raises(optimiser.OptimiserError, match="vneg_v"):
        optimiser.judge(found)


class Simulator:
    """Stand-in for the driver bench: every run passes with the figures given, or fails."""

    def __init__(self, error="", changes=None):
        self.error = error
        self.changes = changes or {}
        self.runs = 0

    def __call__(self, jobs, done=None):
        self.runs += len(jobs)
        outcomes = [{"results": {**GOOD[job[3]], **self.changes.get(job[3], {})}, "error": self.error,
                     "seconds": 1.0} for job in jobs]
        for index, outcome in enumerate(outcomes):
            if done is not None:
                done(index, outcome)
        return outcomes


def test_a_failed_simulation_is_infeasible_never_a_pass(tmp_path):
    evaluation = optimiser.Evaluation("test", tmp_path, simulator=Simulator("ngspice exit 1"))
    objectives, violation = evaluation(np.array([optimiser.encode(CANDIDATE)]), 0)
    record = evaluation.records[0]
    assert record.status == "failed" and not record.feasible
    assert np.all(violation > 0)
    assert objectives[0][1] == optimiser.FAILED * 100
    assert evaluation.simulated == 1


def test_a_candidate_is_simulated_once(tmp_path):
    simulator = Simulator()
    evaluation = optimiser.Evaluation("test", tmp_path, simulator=simulator)
    coded = np.array([optimiser.encode(CANDIDATE)] * 2)
    objectives, violation = evaluation(coded, 0)
    assert simulator.runs == len(optimiser.CONDITIONS)
    assert evaluation.simulated == 1 and len(evaluation.records) == 1
    assert evaluation.records[0].feasible
    assert objectives[0][0] == objectives[1][0] > 0
    assert objectives[0][1] == GOOD["settled"]["supply_ua"]


STARTUP_RUNS = sum(condition.form == "startup" for condition in optimiser.CONDITIONS)


def test_a_failed_start_up_skips_the_settled_windows(tmp_path):
    simulator = Simulator("ngspice exit 1")
    evaluation = optimiser.Evaluation("test", tmp_path, simulator=simulator)
    evaluation(np.array([optimiser.encode(CANDIDATE)]), 0)
    assert simulator.runs == STARTUP_RUNS
    assert evaluation.records[0].status == "failed"


@pytest.mark.parametrize("figure, inside, outside", [("junction_v", 0.4799, 0.4801), ("stress_v", 1.6299, 1.6301)])
def test_a_start_up_just_past_a_constraint_stops_the_candidate(tmp_path, figure, inside, outside):
    for value, status in ((inside, "simulated"), (outside, "stopped")):
        simulator = Simulator(changes={"startup": {figure: value}})
        evaluation = optimiser.Evaluation("test", tmp_path / status, simulator=simulator)
        objectives, violation = evaluation(np.array([optimiser.encode(CANDIDATE)]), 0)
        record = evaluation.records[0]
        assert record.status == status
        if status == "stopped":
            assert simulator.runs == STARTUP_RUNS
            assert not record.feasible and evaluation.simulated == 1
            broken = [name for name, amount in zip(optimiser.CONSTRAINED, violation[0]) if amount > 0]
            assert broken == [figure]
            assert objectives[0][1] == optimiser.FAILED * 100
            assert figure in record.reason and "supply_ua" not in record.worst
        else:
            assert simulator.runs == len(optimiser.CONDITIONS) and record.feasible


# JOURNAL
def test_a_journal_replays_without_simulating(tmp_path):
    path = tmp_path / "journal.jsonl"
    first = optimiser.Evaluation("test", tmp_path / "a", simulator=Simulator(), journal=optimiser.Journal(path))
    expected = first(np.array([optimiser.encode(CANDIDATE)]), 0)
    assert len(path.read_text().splitlines()) == len(optimiser.CONDITIONS)
    simulator = Simulator()
    second = optimiser.Evaluation("test", tmp_path / "b", simulator=simulator, journal=optimiser.Journal(path))
    found = second(np.array([optimiser.encode(CANDIDATE)]), 0)
    assert simulator.runs == 0
    assert np.array_equal(found[0], expected[0]) and np.array_equal(found[1], expected[1])


def test_a_line_cut_short_is_run_again(tmp_path):
    path = tmp_path / "journal.jsonl"
    optimiser.Evaluation("test", tmp_path / "a", simulator=Simulator(), journal=optimiser.Journal(path))(
        np.array([optimiser.encode(CANDIDATE)]), 0)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]) + lines[-1][:20])
    journal = optimiser.Journal(path)
    assert journal.cut == lines[-1][:20]
    simulator = Simulator()
    optimiser.Evaluation("test", tmp_path / "b", simulator=simulator, journal=journal)(
        np.array([optimiser.encode(CANDIDATE)]), 0)
    assert simulator.runs == 1
    assert path.read_text().count("\n") == len(optimiser.CONDITIONS)


@pytest.mark.parametrize("line", [
    "not json",
    '{"candidate": {}, "condition": "tt_1v32_settled", "outcome": {"error": "", "results": {}}}',
    '{"candidate": CANDIDATE, "condition": "tt_1v32_settled", "outcome": {"error": "", "results": {"vneg_v": NaN}}}',
    '{"candidate": CANDIDATE, "condition": "tt_1v32_settled", "outcome": {"results": {}}}',
])
def test_a_garbled_journal_line_fails(tmp_path, line):
    import json
    path = tmp_path / "journal.jsonl"
    path.write_text(line.replace("CANDIDATE", json.dumps(CANDIDATE)) + "\n")
    with pytest.raises(optimiser.OptimiserError, match="line 1"):
        optimiser.Journal(path)


def test_a_stopped_run_resumes_to_the_same_sequence(tmp_path):
    whole = stand_in(tmp_path / "whole")
    optimiser.optimise(whole, seed=5, budget=12, population=4)
    path = tmp_path / "journal.jsonl"
    first = optimiser.Evaluation("test", tmp_path / "first", simulator=Simulator(), journal=optimiser.Journal(path))
    optimiser.optimise(first, seed=5, budget=5, population=4)
    simulator = Simulator()
    again = optimiser.Evaluation("test", tmp_path / "again", simulator=simulator, journal=optimiser.Journal(path))
    optimiser.optimise(again, seed=5, budget=12, population=4)
    assert [optimiser.key(record.candidate) for record in again.records] == \
           [optimiser.key(record.candidate) for record in whole.records]
    assert simulator.runs == (again.simulated - first.simulated) * len(optimiser.CONDITIONS)


# SCREENING
def prediction(vneg, floor, domain=()):
    return {"ss_cold_1v08": {"domain": list(domain), "vneg": vneg, "supply": floor + 40, "supply_floor": floor}}


@pytest.mark.parametrize("vneg, floor, count", [
    (-0.80, 50.0, 0),              # inside the margin
    (-0.79, 50.0, 1),              # VNEG past -0.935 V by more than the margin
    (-1.0, 124.0, 0),
    (-1.0, 124.3, 1),              # supply floor past 108 uA by more than the margin
])
def test_screen_at_its_edges(vneg, floor, count):
    assert len(optimiser.screened(prediction(vneg, floor), BOUNDS, 0.15)) == count


def test_a_condition_outside_the_domain_is_never_screened():
    assert optimiser.screened(prediction(0.5, 500.0, ["overloaded"]), BOUNDS, 0.15) == []


# CODING
def test_every_variable_codes_and_decodes():
    candidate = optimiser.decode(optimiser.encode(CANDIDATE))
    assert candidate == CANDIDATE


def test_box_ends_decode_to_the_bounds():
    low, high = optimiser.decode(np.zeros(len(optimiser.BOX))), optimiser.decode(np.ones(len(optimiser.BOX)))
    assert low["frequency"] == 5.0 and high["frequency"] == 40.0
    assert low["flying_kind"] == "mim" and high["flying_kind"] == "mos_mim"
    assert low["reservoir_rows"] == 1 and high["reservoir_rows"] == 6
    assert isinstance(high["pmos_fingers"], int)


@pytest.mark.parametrize("value", [-0.01, 1.01, math.nan])
def test_a_coded_value_outside_the_box_fails(value):
    coded = np.full(len(optimiser.BOX), 0.5)
    coded[0] = value
    with pytest.raises(optimiser.OptimiserError, match="frequency"):
        optimiser.decode(coded)


def test_a_garbled_candidate_row_fails():
    texts = {name: str(value) for name, value in CANDIDATE.items()}
    assert optimiser.parse_candidate(texts) == CANDIDATE
    for name, text in (("frequency", "fast"), ("flying_kind", "paper"), ("pmos_fingers", "2.5"),
                       ("frequency", "45")):
        with pytest.raises((ValueError, optimiser.OptimiserError)):
            optimiser.parse_candidate({**texts, name: text})


# SIZES
def test_sizes_write_every_variable():
    result = optimiser.sizes(CANDIDATE)
    assert design.frequency(result) == 20e6
    assert result["pump_core"]["flying"] == {"kind": "mim", "unit": 40.8, "rows": 2, "columns": 2}
    assert result["reservoir"]["capacitor"] == {"kind": "mim", "unit": 40.8, "rows": 4, "columns": 4}
    assert result["pump_core"]["transfer_pmos"] == {"w": 20.0, "l": 0.13, "fingers": 10}
    buffer = result["clock_buffer_recycling"]
    assert buffer["last"] == {"n": 40.0, "p": 120.0, "n_fingers": 8, "p_fingers": 12}
    assert buffer["soft_gate"] == buffer["last"]
    assert buffer["s3"] == {"n": 10.0, "p": 30.0, "n_fingers": 2, "p_fingers": 6}
    assert buffer["delay_resistor"] == {"w": 0.5, "l": 10.0}


def test_scaled_widths_stay_legal():
    low = optimiser.sizes({**CANDIDATE, "last_scale": 0.25, "chain_scale": 0.25, "s3_scale": 0.25})
    stage = low["clock_buffer_recycling"]["stages"][0]
    assert stage == {"n": 0.75, "p": 2.0, "n_fingers": 1, "p_fingers": 1}
    assert low["clock_buffer_recycling"]["last"] == {"n": 10.0, "p": 30.0, "n_fingers": 2, "p_fingers": 3}


# NSGA-II
def stand_in(tmp_path):
    return optimiser.Evaluation("test", tmp_path, simulator=Simulator())


def test_the_run_stops_at_its_budget_and_repeats_with_its_seed(tmp_path):
    first = stand_in(tmp_path / "first")
    optimiser.optimise(first, seed=3, budget=8, population=4)
    second = stand_in(tmp_path / "second")
    optimiser.optimise(second, seed=3, budget=8, population=4)
    assert 8 <= first.simulated < 12
    assert [optimiser.key(record.candidate) for record in first.records] == \
           [optimiser.key(record.candidate) for record in second.records]


# RESULTS
def record(area, supply, feasible=True, status="simulated"):
    found = optimiser.Record("test", 0, 0, status, CANDIDATE, area_um2=area, supply_ua=supply)
    found.violation = np.full(len(optimiser.FIGURES), -1.0 if feasible else 1.0)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_front_in_both_orders(order):
    records = [record(100, 50), record(200, 40), record(150, 60), record(50, 90, feasible=False)][::order]
    assert [(item.area_um2, item.supply_ua) for item in optimiser.front(records)] == [(100, 50), (200, 40)]


def test_first_feasible_counts_simulated_candidates_only():
    records = [record(1, 1, status="screened"), record(1, 1, feasible=False), record(1, 1, status="failed"),
               record(2, 2)]
    assert optimiser.first_feasible(records) == 3
    assert optimiser.first_feasible(records[:3]) is None


def test_hypervolume_against_a_hand_figure():
    records = [record(30000, 100), record(40000, 90), record(70000, 50)]
    # (60,000 - 30,000) x (120 - 100) + (60,000 - 40,000) x (100 - 90); the third lies past the reference
    assert optimiser.hypervolume(records, (60000, 120)) == pytest.approx(600000 + 200000)


def test_finalists_span_the_front():
    records = [record(100 + index, 200 - index) for index in range(9)]
    chosen = optimiser.finalists(records, 5)
    assert [item.area_um2 for item in chosen] == [100, 102, 104, 106, 108]


# SIZING FILE
def test_rewrite_keeps_comments_and_other_entries():
    import tomllib
    text = design.DEFAULT.read_text()
    base = tomllib.loads(text)
    new = optimiser.sizes({**CANDIDATE, "frequency": 12.5, "chain_scale": 1.5, "last_scale": 0.5}, base)
    changes = optimiser.changes_of(base, new)
    assert ("clock", "frequency") in changes and ("clock_buffer_recycling", "stages") in changes
    result = optimiser.rewrite_sizes(text, changes)
    assert tomllib.loads(result) == new
    comments = [line for line in text.splitlines() if line.lstrip().startswith("#")]
    assert all(line in result.splitlines() for line in comments)
    assert len(result.splitlines()) == len(text.splitlines())


def test_rewrite_adds_a_missing_key_to_its_section():
    text = "[clock]\nfrequency = 20.0   # MHz\n\n[other]\nx = 1\n"
    result = optimiser.rewrite_sizes(text, {("clock", "phase"): 0.25, ("clock", "frequency"): 10.0})
    assert result == "[clock]\nfrequency = 10.0  # MHz\nphase = 0.25\n\n[other]\nx = 1\n"


def test_rewrite_of_a_missing_section_or_a_dropped_key_fails():
    with pytest.raises(optimiser.OptimiserError, match="no section"):
        optimiser.rewrite_sizes("[clock]\nfrequency = 20.0\n", {("pump", "w"): 1.0})
    with pytest.raises(optimiser.OptimiserError, match="loses"):
        optimiser.changes_of({"clock": {"frequency": 20.0, "phase": 1}}, {"clock": {"frequency": 20.0}})


def test_frequency_of_the_sizing_file():
    assert design.frequency({"clock": {"frequency": 5.0}}) == 5e6
    for clock, message in (({}, "missing"), ({"frequency": "fast"}, "not a number"), ({"frequency": True}, "not a number"),
                           ({"frequency": 4.99}, "outside"), ({"frequency": 40.01}, "outside")):
        with pytest.raises(design.SizingError, match=message):
            design.frequency({"clock": clock})


def test_iload_comes_from_the_corners(tmp_path):
    assert optimiser.ILOAD == 20e-6
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nparams = {iload = 2e-05}\n[[corner]]\nname = "b"\nparams = {iload = 1e-05}\n')
    with pytest.raises(optimiser.OptimiserError, match="do not share one iload"):
        optimiser.load_iload(limits)
    limits.write_text('[[corner]]\nname = "a"\nparams = {cload = 2e-12}\n')
    with pytest.raises(optimiser.OptimiserError, match="do not share one iload"):
        optimiser.load_iload(limits)
