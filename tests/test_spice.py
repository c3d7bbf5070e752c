import pathlib
import tomllib

import pytest

from pauk import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "spice"


def deck(name):
    return (CASES / name).read_text()


# CORNERS
def test_corner_from_limits():
    found = spice.corner("ss_cold")
    assert (found.process, found.temp, found.vdd, found.res, found.cap) == ("ss", -40, 1.08, "wcs", "bcs")
    assert found.libraries(resistor=True).splitlines() == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_bcs", ".lib cornerRES.lib res_wcs"]


def test_corner_passives_default_to_typical():
    found = spice.corner("sf_hot")
    assert (found.process, found.res, found.cap) == ("sf", "typ", "typ")


def test_unknown_corner():
    with pytest.raises(KeyError, match="nokit_corner"):
        spice.corner("nokit_corner")


# PARSER
HEADING = "  Measurements for Transient Analysis\n\n"


def test_parser_reads_results():
    text = HEADING + "vneg_v              =  -1.023037e+00 from=  3.0e-06 to=  4.0e-06\n\n\nTotal analysis time (seconds) = 7.3\n"
    assert spice.measures_of(text) == {"vneg_v": -1.023037}


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "failed"])
def test_parser_refuses_garbled_value(value):
    with pytest.raises(spice.SimulationError, match="vneg"):
        spice.measures_of(HEADING + f"vneg = {value}\n")


def test_parser_refuses_repeated_measure():
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.measures_of(HEADING + "vneg = -1.0\n" + HEADING + "vneg = -1.1\n")


# RUNS
def test_divider_matches_hand_calculation(tmp_path):
    values = spice.simulate(deck("divider.sp"), tmp_path / "divider", ["vout"])
    assert values["vout"] == pytest.approx(1.2 * 20e3 / (10e3 + 20e3), abs=1e-6)
    assert values["run_s"] > 0


def test_missing_measure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing_measure.sp"):
        spice.simulate(deck("missing_measure.sp"), tmp_path / "missing_measure", ["vout", "crossing"])


def test_measure_not_in_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing measure vneg"):
        spice.simulate(deck("divider.sp"), tmp_path / "divider", ["vout", "vneg"])


def test_syntax_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="syntax_error.sp"):
        spice.simulate(deck("syntax_error.sp"), tmp_path / "syntax_error", ["vout"])


def test_dropped_line_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ignored"):
        spice.simulate(deck("dropped_line.sp"), tmp_path / "dropped_line", ["vout"])


def test_step_limit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="long_run.sp: step limit of 1000"):
        spice.simulate(deck("long_run.sp"), tmp_path / "long_run", ["vout"], steps=1000)


def test_foreign_folder_kept(tmp_path):
    (tmp_path / "notes.txt").write_text("kept")
    with pytest.raises(FileExistsError):
        spice.simulate(deck("divider.sp"), tmp_path, ["vout"])
    assert (tmp_path / "notes.txt").exists()


# BATCH
def test_batch_keeps_job_order(tmp_path):
    jobs = [(f"divider_{index}", deck("divider.sp").replace("20k", f"{index}0k"), ["vout"]) for index in (1, 2, 3)]
    results = spice.batch(jobs, tmp_path, workers=2)
    expected = [1.2 * index * 10e3 / (10e3 + index * 10e3) for index in (1, 2, 3)]
    assert [result["vout"] for result in results] == pytest.approx(expected, abs=1e-6)


def test_batch_names_failed_job(tmp_path):
    jobs = [("good", deck("divider.sp"), ["vout"]), ("broken", deck("syntax_error.sp"), ["vout"]),
            ("also_good", deck("divider.sp"), ["vout"])]
    with pytest.raises(spice.BatchError, match="broken") as caught:
        spice.batch(jobs, tmp_path, workers=2)
    assert list(caught.value.failures) == ["broken"]
    assert caught.value.results[0]["vout"] == pytest.approx(0.8, abs=1e-6)
    assert caught.value.results[1] is None
    assert caught.value.results[2]["vout"] == pytest.approx(0.8, abs=1e-6)


def test_peak_time_is_read(tmp_path):
    values = spice.simulate(deck("peak.sp"), tmp_path / "peak", ["peak"], may_fail=["never"])
    assert values["peak"] == pytest.approx(1.0, abs=1e-6)
    assert values["peak_at"] == pytest.approx(5e-9, abs=1e-12)
    assert "never" not in values


def test_crossing_that_never_comes_fails_unless_named(tmp_path):
    with pytest.raises(spice.SimulationError, match="never"):
        spice.simulate(deck("peak.sp"), tmp_path / "peak", ["peak"])


def test_named_failure_excuses_no_other_measure(tmp_path):
    with pytest.raises(spice.SimulationError, match="never"):
        spice.simulate(deck("peak.sp"), tmp_path / "peak", ["peak"], may_fail=["nev"])


def test_row_bound_from_limits():
    assert spice.row_bound("vneg") == ("max", -0.85)
    assert spice.row_bound("recycling_saving") == ("min", 15.0)


def test_unknown_row():
    with pytest.raises(KeyError, match="nokit_row"):
        spice.row_bound("nokit_row")


def test_row_with_two_bounds(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vneg"\nmax = -0.85\nmin = -2.0\n')
    with pytest.raises(ValueError, match="2 bounds"):
        spice.row_bound("vneg", path)


def test_garbled_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]\nname = ')
    with pytest.raises(tomllib.TOMLDecodeError):
        spice.row_bound("vneg", path)


def test_batch_runs_in_one_folder_a_worker(tmp_path):
    jobs = [(f"divider_{index}", deck("divider.sp"), ["vout"]) for index in range(5)]
    spice.batch(jobs, tmp_path, workers=2)
    folders = sorted(path.name for path in tmp_path.iterdir() if path.name != "logs")
    assert folders == ["worker_0", "worker_1"] or folders in (["worker_0"], ["worker_1"])
    assert sorted(path.stem for path in (tmp_path / "logs").iterdir()) == [f"divider_{index}" for index in range(5)]


def test_batch_keeps_a_foreign_logs_folder(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "notes.txt").write_text("kept")
    with pytest.raises(FileExistsError, match="notes.txt"):
        spice.batch([("divider", deck("divider.sp"), ["vout"])], tmp_path, workers=1)


# MIM CORNERS
def test_mim_scale_from_the_kit():
    assert spice.mim_scale("typ") == pytest.approx(1.0)
    assert spice.mim_scale("bcs") == pytest.approx(0.9)
    assert spice.mim_scale("wcs") == pytest.approx(1.1)


def test_mim_scale_of_an_unknown_section():
    with pytest.raises(ValueError, match="no section cap_nokit"):
        spice.mim_scale("nokit")


def test_mim_scale_without_the_kit(tmp_path):
    with pytest.raises(ValueError, match="file not found"):
        spice.mim_scale("typ", kit_root=tmp_path)


def test_mim_scale_of_a_garbled_section(tmp_path):
    library = tmp_path / spice.CAP_CORNERS
    library.parent.mkdir(parents=True)
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_carea = 0.9*x\n.ENDL cap_bcs\n")
    with pytest.raises(ValueError, match="cap_carea reads"):
        spice.mim_scale("bcs", kit_root=tmp_path)


def test_timestep_too_small_is_trouble():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 3.21365e-06, timestep = 1.25e-21: trouble with node "xbuf.a1"'
    assert spice.trouble(f"No. of Data Rows : 6464\n{line}\n") == [line]


def test_corner_header():
    assert spice.corner("ss_cold").header(1.32, ["cells.spice"], resistor=True, iload="2e-05").splitlines() == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_bcs", ".lib cornerRES.lib res_wcs",
        ".include cells.spice", ".temp -40", ".param vdd=1.32 iload=2e-05"]
