import csv
import importlib.util
import pathlib

import pytest

from pauk import design

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPECIFICATION = importlib.util.spec_from_file_location(
    "softstart_detector_run", ROOT / "studies" / "softstart_detector" / "run.py")
detector = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(detector)


def result(release, engage):
    return {"release_v": -release, "engage_v": -engage, "supply_idle_ua": 5.0, "vneg_idle_ua": -2.0}


@pytest.mark.parametrize("vdd, release, engage, expected", [
    (1.08, 0.60, 0.52, True),
    (1.08, 0.781, 0.52, False),     # just past the upper bound at 1.08 V
    (1.08, 0.60, 0.319, False),     # just past the lower bound
    (1.32, 0.85, 0.70, True),       # the upper bound holds at 1.08 V only
    (1.32, 0.73, 0.319, False),
])
def test_window(vdd, release, engage, expected):
    assert detector.level_row("tt", vdd, result(release, engage))["inside"] is expected


def test_engage_above_release_fails():
    with pytest.raises(ValueError, match="not below its release"):
        detector.level_row("tt", 1.08, result(0.5, 0.6))


def test_missing_measure_fails():
    with pytest.raises(KeyError):
        detector.level_row("tt", 1.08, {"release_v": -0.6})


def test_levels_against_hand_calculation():
    # the divider ratios alone, without the comparator's offset or the rppd heads
    sizes = design.load()["clock_buffer"]["detector"]
    rows = list(csv.DictReader((ROOT / "studies" / "softstart_detector" / "levels.csv").open()))
    assert len(rows) == 18
    for row in rows:
        release, engage = detector.hand_levels(sizes, float(row["vdd"]))
        assert float(row["release_v"]) == pytest.approx(release, rel=0.03)
        assert float(row["engage_v"]) == pytest.approx(engage, rel=0.03)
