import csv
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPECIFICATION = importlib.util.spec_from_file_location("buffer_comparison",
                                                       ROOT / "studies" / "buffer_comparison" / "run.py")
comparison = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(comparison)


def rows(changes=None):
    found = {}
    for vdd in comparison.SUPPLIES:
        for corner in comparison.CORNERS:
            found[(corner, vdd)] = {name: 1.0 for name in comparison.FIGURES}
            found[(corner, vdd)]["saving_pct"] = 5.0
            found[(corner, vdd)]["vneg_difference_mv"] = 10.0
            found[(corner, vdd)]["seconds"] = 1.0
    for key, values in (changes or {}).items():
        found[key].update(values)
    return found


def written(tmp_path, found):
    path = tmp_path / "results.csv"
    comparison.write(path, found)
    return path


def test_written_table_reads_back(tmp_path):
    found = rows()
    back = comparison.read(written(tmp_path, found))
    assert back[("tt", 1.08)]["saving_pct"] == 5.0
    assert len(comparison.table(back)) == 2 + 18


@pytest.mark.parametrize("first, second", [(-3.0, 12.0), (12.0, -3.0)])
def test_least_and_greatest_saving_in_both_orders(first, second):
    found = rows({("ss_cold", 1.08): {"saving_pct": first}, ("ff_hot", 1.32): {"saving_pct": second}})
    text = " ".join(comparison.summary(found))
    least = ("ss_cold, 1.08" if first < second else "ff_hot, 1.32")
    greatest = ("ff_hot, 1.32" if first < second else "ss_cold, 1.08")
    assert f"from {min(first, second):.1f} % ({least} V)" in text
    assert f"to {max(first, second):.1f} % ({greatest} V)" in text


@pytest.mark.parametrize("first, second", [(-30.0, 20.0), (20.0, -30.0)])
def test_largest_vneg_difference_by_size_in_both_orders(first, second):
    found = rows({("tt", 1.08): {"vneg_difference_mv": first}, ("fs_hot", 1.08): {"vneg_difference_mv": second}})
    assert "up to -30.0 mV" in comparison.summary(found)[1]


def test_missing_condition_fails(tmp_path):
    found = rows()
    del found[("sf_hot", 1.32)]
    path = tmp_path / "results.csv"
    with path.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vdd", *comparison.FIGURES])
        for (corner, vdd), row in found.items():
            writer.writerow([corner, vdd, *(row[name] for name in comparison.FIGURES)])
    with pytest.raises(comparison.ReportError, match="no figures for sf_hot at 1.32 V"):
        comparison.read(path)


def test_garbled_figure_fails(tmp_path):
    path = written(tmp_path, rows())
    text = path.read_text().splitlines()
    text[1] = text[1].replace("5,", "five,", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(comparison.ReportError):
        comparison.read(path)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    with pytest.raises(comparison.ReportError, match="no table markers"):
        comparison.rewrite(readme, rows())
