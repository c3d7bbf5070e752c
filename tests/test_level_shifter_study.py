import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("level_shifter_study", ROOT / "studies" / "level_shifter" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def rows(stress=None, rail=None):
    found = {}
    for vdd, vneg in study.CONDITIONS:
        for corner in study.CORNERS:
            found[(corner, vdd)] = {"rail_error_mv": 1.0, "stress_v": 1.2, "vneg_charge_rise_pc": 4.0,
                                    "vneg_charge_fall_pc": 4.0, "vneg": vneg, "stress_place": "xdut.xm1 ds",
                                    "rail_place": "PG"}
    for key, value in (stress or {}).items():
        found[key]["stress_v"] = value
    for key, value in (rail or {}).items():
        found[key]["rail_error_mv"] = value
    return found


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "results.csv"
    study.write(path, rows())
    assert study.read(path)[("ss_hot", 1.32)]["stress_v"] == pytest.approx(1.2)


def test_missing_condition_fails(tmp_path):
    path = tmp_path / "results.csv"
    study.write(path, rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("fs_hot,1.32")) + "\n")
    with pytest.raises(study.ReportError, match="fs_hot at 1.32 V"):
        study.read(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "results.csv"
    study.write(path, rows())
    path.write_text(path.read_text().replace("1.2,", "high,", 1))
    with pytest.raises(study.ReportError):
        study.read(path)


@pytest.mark.parametrize("first, second", [(1.61, 1.58), (1.58, 1.61)])
def test_worst_stress_in_both_orders(first, second):
    found = rows(stress={("tt", 1.32): first, ("ff_cold", 1.32): second})
    key, row = study.worst(found, "stress_v")
    assert row["stress_v"] == pytest.approx(max(first, second))
    assert key == (("tt", 1.32) if first > second else ("ff_cold", 1.32))


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_worst_rail_error_in_both_orders(first, second):
    found = rows(rail={("ss_cold", 1.08): first, ("sf_hot", 1.32): second})
    assert "3.00 mV" in study.summary(found)[0]


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Level shifter\n")
    with pytest.raises(study.ReportError, match="no table markers"):
        study.rewrite(readme, rows())
