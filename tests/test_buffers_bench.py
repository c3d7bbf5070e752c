import concurrent.futures
import pathlib
import re

import pytest

from pauk import buffers_bench as buffers
from pauk import design
from pauk.driver_bench import BenchError, values_of, write_header

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "buffers" / "fake_cells.spice"

VDD = 1.2
FREQUENCY = design.frequency(design.load())   # the bench runs at the design frequency
# name: parameter changes of the stand-in cells
VARIANTS = {
    "base": {},
    "matched": {"cx_conventional": "0"},
    "b_late": {"cx_conventional": "0", "delay_b": "20k"},
    "a_late": {"cx_conventional": "0", "delay_a": "20k"},
    "dead": {"flying": "1e-18"},
    "slow": {"tank": "400p"},
}


def fake(name, folder):
    text = CELLS.read_text()
    for key, value in VARIANTS[name].items():
        text = re.sub(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    header = write_header(folder / "header.spice", "tt", VDD)
    try:
        return buffers.run({cell: netlist for cell in buffers.CELLS}, folder / "run", header, VDD, 20e-6)[0]
    except BenchError as error:
        return str(error)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("buffers")
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = pool.map(fake, VARIANTS, [root / name for name in VARIANTS])
        return dict(zip(VARIANTS, outcomes))


# RUNS ON THE STAND-INS
def test_supply_difference_against_hand_calculation(runs):
    # 1 pF more at A and at B, each charged to VDD once a period
    result = runs["base"]
    hand = 2 * 1e-12 * VDD * FREQUENCY * 1e6
    difference = result["supply_conventional_ua"] - result["supply_recycling_ua"]
    assert difference == pytest.approx(hand, rel=0.03)
    assert result["saving_pct"] == pytest.approx(100 * difference / result["supply_conventional_ua"])


def test_equal_buffers_save_nothing(runs):
    result = runs["matched"]
    assert abs(result["saving_pct"]) < 1
    assert abs(result["vneg_difference_mv"]) < 1


@pytest.mark.parametrize("name, sign", [("b_late", -1), ("a_late", 1)])
def test_deliberate_skew_shows_both_ways(runs, name, sign):
    # 20 kOhm into 20 fF and the next gate delay one side by some 500 ps
    skew = runs[name]["skew_recycling_ps"]
    assert sign * skew > 150
    assert abs(runs[name]["skew_conventional_ps"]) < abs(skew) / 3


def test_dead_pump_fails(runs):
    assert "pump dead" in runs["dead"]


def test_unsettled_pump_fails(runs):
    assert "not settled" in runs["slow"]


# FIGURES
def settled_values(**changes):
    values = {}
    for copy in buffers.COPIES:
        values.update({f"vneg_{copy}": -1.0, f"early_{copy}": -1.0, f"late_{copy}": -1.0,
                       f"supply_{copy}": -80e-6, f"ripple_{copy}": 0.012,
                       f"skew_{copy}_rise": 5e-12, f"skew_{copy}_fall": -3e-12})
    values.update(changes)
    return values


def test_saving_by_hand():
    result = buffers.figures(settled_values(supply_recycling=-60e-6, vneg_recycling=-0.99))
    assert result["saving_pct"] == pytest.approx(25.0)
    assert result["supply_conventional_ua"] == pytest.approx(80.0)
    assert result["vneg_difference_mv"] == pytest.approx(10.0)


def test_recycling_that_costs_current_reads_negative():
    assert buffers.figures(settled_values(supply_recycling=-88e-6))["saving_pct"] == pytest.approx(-10.0)


@pytest.mark.parametrize("copy", list(buffers.COPIES))
@pytest.mark.parametrize("drift, settled", [(1.9e-3, True), (2.1e-3, False)])
def test_drift_just_either_side_of_the_limit(copy, drift, settled):
    values = settled_values(**{f"late_{copy}": -1.0 + drift})
    if settled:
        buffers.figures(values)
    else:
        with pytest.raises(BenchError, match="not settled"):
            buffers.figures(values)


@pytest.mark.parametrize("copy", list(buffers.COPIES))
@pytest.mark.parametrize("vneg, alive", [(-0.101, True), (-0.099, False)])
def test_dead_level_just_either_side(copy, vneg, alive):
    values = settled_values(**{f"vneg_{copy}": vneg, f"early_{copy}": vneg, f"late_{copy}": vneg})
    if alive:
        buffers.figures(values)
    else:
        with pytest.raises(BenchError, match="pump dead"):
            buffers.figures(values)


@pytest.mark.parametrize("rise, fall", [(10e-12, -30e-12), (-30e-12, 10e-12), (30e-12, -10e-12), (-10e-12, 30e-12)])
def test_worst_skew_of_unequal_edges_in_both_orders(rise, fall):
    result = buffers.figures(settled_values(skew_recycling_rise=rise, skew_recycling_fall=fall))
    worst = rise if abs(rise) > abs(fall) else fall
    assert result["skew_recycling_ps"] == pytest.approx(worst * 1e12)


def test_conventional_without_current_fails():
    with pytest.raises(BenchError, match="no current to save"):
        buffers.figures(settled_values(supply_conventional=1e-9))


def test_missing_value_fails():
    values = settled_values()
    del values["supply_recycling"]
    with pytest.raises(BenchError, match="missing 1 values, first supply_recycling"):
        buffers.figures(values)


@pytest.mark.parametrize("line", ["value supply_recycling = nan", "value supply_recycling = garbled"])
def test_garbled_value_fails(line):
    with pytest.raises(BenchError):
        values_of(line)


# NETLISTS
def test_missing_netlist_fails(tmp_path):
    paths = {cell: CELLS for cell in buffers.CELLS}
    paths["reservoir"] = tmp_path / "reservoir.spice"
    with pytest.raises(BenchError, match="netlist of reservoir not found"):
        buffers.merged_cells(paths)


def test_netlist_without_its_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt something A\nR1 A 0 1k\n.ends something\n")
    paths = {cell: CELLS for cell in buffers.CELLS}
    paths["pump_core"] = other
    with pytest.raises(BenchError, match="no subcircuit pump_core"):
        buffers.merged_cells(paths)


def test_subcircuit_defined_twice_differently_fails(tmp_path):
    other = tmp_path / "reservoir.spice"
    other.write_text(".subckt reservoir VNEG VSS\nC1 VNEG VSS 8p\n.ends reservoir\n")
    paths = {cell: CELLS for cell in buffers.CELLS}
    paths["reservoir"] = other
    with pytest.raises(BenchError, match="reservoir is defined twice"):
        buffers.merged_cells(paths)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert buffers.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffers.main([]) == 1
    assert "no log of the deck" in capsys.readouterr().err


def test_garbled_log_fails(monkeypatch, capsys, tmp_path):
    lines = [f"value {name} = -1e-05" for name in buffers.expected()]
    lines[3] = "value supply_conventional = garbled"
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffers.main([]) == 1
    assert "garbled" in capsys.readouterr().err


def test_log_without_a_copy_fails(monkeypatch, capsys, tmp_path):
    lines = [f"value {name} = -0.5" for name in buffers.expected() if not name.endswith("recycling")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffers.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_post_reads_the_figures_of_a_run(monkeypatch, capsys, tmp_path):
    values = {name: -1.0 for name in buffers.expected()}
    values.update(supply_conventional=-80e-6, supply_recycling=-60e-6, ripple_conventional=4e-3,
                  ripple_recycling=6e-3, skew_conventional_rise=5e-12, skew_conventional_fall=-7e-12,
                  skew_recycling_rise=3e-12, skew_recycling_fall=2e-12, vneg_recycling=-0.99)
    (tmp_path / "run.log").write_text("".join(f"value {name} = {value:g}\n" for name, value in values.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffers.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["saving_pct"]) == pytest.approx(25.0)
    assert float(printed["vneg_difference_mv"]) == pytest.approx(10.0)
    assert float(printed["skew_conventional_ps"]) == pytest.approx(-7.0)
    assert float(printed["ripple_recycling_mv"]) == pytest.approx(6.0)


def test_committed_deck_is_the_generated_one():
    netlists = {cell: buffers.SCHEMATICS / f"{cell}.spice" for cell in buffers.CELLS}
    if not all(path.is_file() for path in netlists.values()):
        pytest.fail("build/spice holds no netlists; run make spice first")
    committed = (buffers.REPOSITORY / "benches" / "buffers.sp").read_text()
    assert committed == buffers.signoff_deck(netlists)
