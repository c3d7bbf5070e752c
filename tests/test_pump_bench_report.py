import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPECIFICATION = importlib.util.spec_from_file_location("pump_bench_run", ROOT / "studies" / "pump_bench" / "run.py")
report = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(report)

FIGURES = {"vneg_v": -1.0, "supply_ua": 70.0, "ripple_mv": 12.0, "startup_us": 0.5, "stress_v": 1.3,
           "junction_v": 0.4, "skew_first_ps": 1.0, "skew_settled_ps": 2.0}


def line(corner, vdd, **changes):
    values = {**FIGURES, **changes}
    return f"driver {corner} vdd={vdd:g}: " + ", ".join(f"{name}={value:g}" for name, value in values.items())


def full(special=None):
    special = special or {}
    lines = []
    for vdd in report.SUPPLIES:
        for corner in report.CORNERS:
            lines.append(line(corner, vdd, **special.get((corner, vdd), {})))
    return "\n".join(lines) + "\n"


def test_every_condition_is_read():
    found = report.parse(full())
    assert len(found) == 18
    assert found[("ff_hot", 1.32)]["supply_ua"] == 70.0


@pytest.mark.parametrize("first, second", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_worst_against_a_max_and_a_min_in_both_orders(first, second):
    found = report.parse(full({(first, 1.08): {"vneg_v": -0.9, "supply_ua": 110.0},
                               (second, 1.32): {"vneg_v": -0.95, "supply_ua": 100.0}}))
    # vneg_v is a max met by a negative value, so its worst is the greatest
    assert report.worst(found, "vneg_v", "max")[0] == (first, 1.08)
    assert report.worst(found, "supply_ua", "max")[0] == (first, 1.08)
    assert report.worst(found, "supply_ua", "min")[1]["supply_ua"] == 70.0


def test_margin_just_past_a_limit():
    lines = report.summary(report.parse(full({("tt", 1.08): {"junction_v": 0.501}})))
    junction = next(item for item in lines if item[0] == "junction_v")
    assert junction[1:3] == ("tt", 1.08)
    assert junction[-1] == pytest.approx(-0.001)


def test_missing_condition_fails():
    text = "\n".join(item for item in full().splitlines() if not item.startswith("driver fs_hot vdd=1.32"))
    with pytest.raises(report.ReportError, match="no figures for fs_hot at 1.32 V"):
        report.parse(text)


def test_missing_figure_fails():
    text = full().replace(", ripple_mv=12", "", 1)
    with pytest.raises(report.ReportError, match="missing ripple_mv"):
        report.parse(text)


def test_garbled_figure_fails():
    text = full().replace("ripple_mv=12", "ripple_mv=12x", 1)
    with pytest.raises(report.ReportError, match="is not a figure"):
        report.parse(text)


def test_repeated_condition_fails():
    with pytest.raises(report.ReportError, match="printed twice"):
        report.parse(full() + line("tt", 1.08))
