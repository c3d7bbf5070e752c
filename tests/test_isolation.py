import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pauk.checks import isolation
from pauk.layers import DRAWING

ROOT = Path(__file__).resolve().parents[1]


# LAYOUT HELPERS
def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def rect(cell, name, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*DRAWING[name])).insert(db.DBox(left, bottom, right, top))


def nmos(cell, x, y):
    rect(cell, "Activ", x, y, x + 1.0, y + 0.5)
    rect(cell, "GatPoly", x + 0.435, y - 0.18, x + 0.565, y + 0.68)


def isolated(cell, x, y, width, inside=1.6, buried=None, device=True):
    """NMOS in a square NWell ring whose hole is `inside` wide, with nBuLay reaching `buried` into the ring."""
    left, bottom = x - inside / 2, y - inside / 2
    right, top = x + inside / 2, y + inside / 2
    rect(cell, "NWell", left - width, bottom - width, right + width, bottom)
    rect(cell, "NWell", left - width, top, right + width, top + width)
    rect(cell, "NWell", left - width, bottom, left, top)
    rect(cell, "NWell", right, bottom, right + width, top)
    reach = width if buried is None else buried
    rect(cell, "nBuLay", left - reach, bottom - reach, right + reach, top + reach)
    if device:
        nmos(cell, x - 0.5, y - 0.25)
    return (round(left - width, 3), round(bottom - width, 3), round(right + width, 3), round(top + width, 3))


def write(layout, path):
    layout.write(str(path))
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "pauk.checks.isolation", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


# RING WIDTH
@pytest.mark.parametrize("width, passed", [(0.62, True), (0.621, True), (0.619, False), (0.61, False)])
def test_ring_width_at_limit(tmp_path, width, passed):
    layout, top = new_layout()
    isolated(top, 0, 0, width)
    report = isolation.check(write(layout, tmp_path / "ring.gds"))

    assert len(report.isolated) == 1
    assert len(report.rings) == 1
    assert report.rings[0].width == pytest.approx(width)
    assert report.rings[0].width_dbu == round(width * 1000)
    assert report.passed is passed
    assert report.rings[0].status == ("PASS" if passed else "FAIL")


def test_broken_ring_fails(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    nwell = top.shapes(layout.layer(*DRAWING["NWell"]))
    region = db.Region(nwell) - db.Region(db.DBox(-0.1, 0.7, 0.1, 1.9).to_itype(layout.dbu))
    nwell.clear()
    nwell.insert(region)
    report = isolation.check(write(layout, tmp_path / "broken.gds"))

    assert report.rings == []
    assert len(report.open_gates) == 1
    assert not report.passed
    assert "inside no closed NWell-nBuLay ring, FAIL" in "\n".join(isolation.lines(report))


def test_nbulay_short_of_ring_fails(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0, buried=0.5)
    report = isolation.check(write(layout, tmp_path / "short.gds"))

    assert len(report.rings) == 1
    assert report.rings[0].width == pytest.approx(0.5)
    assert not report.passed


def test_nbulay_short_on_one_side_fails(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0, buried=0.0)
    rect(top, "nBuLay", -1.8, -1.8, 1.4, 1.8)
    report = isolation.check(write(layout, tmp_path / "side.gds"))

    assert len(report.rings) == 1
    assert report.rings[0].width == pytest.approx(0.6)
    assert not report.passed


# TWO RINGS
@pytest.mark.parametrize("left, right", [(0.70, 0.65), (0.65, 0.70), (0.70, 0.61), (0.61, 0.70)])
def test_narrower_of_two_rings_decides(tmp_path, left, right):
    layout, top = new_layout()
    boxes = {left: isolated(top, 0, 0, left), right: isolated(top, 10, 0, right)}
    path = write(layout, tmp_path / "pair.gds")
    report = isolation.check(path)
    narrow = min(left, right)

    assert sorted(ring.width for ring in report.rings) == pytest.approx(sorted([left, right]))
    assert all(len(ring.gates) == 1 for ring in report.rings)
    deciding = report.rings[report.deciding]
    assert deciding.width == pytest.approx(narrow)
    assert deciding.box == pytest.approx(boxes[narrow])
    assert report.passed is (narrow >= 0.62)

    summary = isolation.lines(report)[-1]
    box = "(" + ", ".join(f"{value:.3f}" for value in boxes[narrow]) + ")"
    assert f"deciding ring {box} um at {narrow:.3f} um" in summary
    assert summary.endswith("PASS" if narrow >= 0.62 else "FAIL")


@pytest.mark.parametrize("outer, inner", [(0.61, 0.70), (0.70, 0.61)])
def test_one_wide_ring_of_nested_rings_is_enough(tmp_path, outer, inner):
    layout, top = new_layout()
    isolated(top, 0, 0, inner)
    isolated(top, 0, 0, outer, inside=1.6 + 2 * inner + 2.0, device=False)
    report = isolation.check(write(layout, tmp_path / "nested.gds"))

    assert len(report.rings) == 2
    assert len(report.isolated) == 1
    assert len(report.isolated[0].rings) == 2
    assert report.passed
    assert report.rings[report.deciding].width == pytest.approx(0.70)
    assert sorted(ring.status for ring in report.rings) == ["IGNORED", "PASS"]


# DEVICES THAT ARE NOT ISOLATED
def test_nmos_outside_nbulay_passes(tmp_path):
    layout, top = new_layout()
    nmos(top, 0, 0)
    report = isolation.check(write(layout, tmp_path / "plain.gds"))

    assert report.gates == 1
    assert report.isolated == []
    assert report.passed
    assert isolation.lines(report) == [f"{report.path}: no isolated gate (1 NMOS gate outside nBuLay), PASS"]


def test_pmos_over_nbulay_is_not_counted(tmp_path):
    layout, top = new_layout()
    nmos(top, 0, 0)
    rect(top, "pSD", -0.2, -0.2, 1.2, 0.7)
    rect(top, "NWell", -0.5, -0.5, 1.5, 1.0)
    rect(top, "nBuLay", -1.0, -1.0, 2.0, 1.5)
    report = isolation.check(write(layout, tmp_path / "pmos.gds"))

    assert report.gates == 0
    assert report.isolated == []
    assert report.passed


# INPUTS THAT CANNOT BE CHECKED
def test_missing_file_raises(tmp_path):
    with pytest.raises(isolation.InputError, match="missing.gds: file not found"):
        isolation.check(tmp_path / "missing.gds")


def test_random_bytes_raise(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(2048))
    with pytest.raises(isolation.InputError, match="garbled.gds: (not a GDS stream|unreadable GDS)"):
        isolation.check(path)


def test_text_file_raises(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("ring 0.62 um around the isolated NMOS\n")
    with pytest.raises(isolation.InputError, match="notes.gds: not a GDS stream"):
        isolation.check(path)


def test_truncated_stream_raises(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    data = write(layout, tmp_path / "full.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(isolation.InputError, match="cut.gds: unreadable GDS"):
        isolation.check(path)


def test_empty_layout_raises(tmp_path):
    layout, _ = new_layout()
    with pytest.raises(isolation.InputError, match="empty.gds: no shapes in top cell top"):
        isolation.check(write(layout, tmp_path / "empty.gds"))


def test_layout_without_cells_raises(tmp_path):
    layout = db.Layout()
    with pytest.raises(isolation.InputError, match="bare.gds: no top cell"):
        isolation.check(write(layout, tmp_path / "bare.gds"))


def test_two_top_cells_raise(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    nmos(layout.create_cell("other"), 0, 0)
    with pytest.raises(isolation.InputError, match="two.gds: 2 top cells"):
        isolation.check(write(layout, tmp_path / "two.gds"))


def test_no_arguments_fail(capsys):
    assert isolation.main([]) == 2
    assert capsys.readouterr().err.strip() == "isolation: no GDS file given, FAIL"


# COMMAND LINE
def test_cli_exit_status_and_lines(tmp_path):
    good_layout, top = new_layout()
    isolated(top, 0, 0, 0.62)
    good = write(good_layout, tmp_path / "good.gds")
    bad_layout, top = new_layout()
    isolated(top, 0, 0, 0.61)
    bad = write(bad_layout, tmp_path / "bad.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(512))

    result = run_cli(good)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{good}: ring (-1.420, -1.420, 1.420, 1.420) um, 1 isolated gate, narrowest 0.620 um, PASS" in result.stdout
    assert result.stdout.strip().splitlines()[-1].endswith("PASS")

    result = run_cli(good, bad)
    assert result.returncode == 1
    assert f"{bad}: ring (-1.410, -1.410, 1.410, 1.410) um, 1 isolated gate, narrowest 0.610 um, FAIL" in result.stdout
    assert result.stdout.strip().splitlines()[-1].endswith(f"0.610 um in {bad} at (-1.410, -1.410, 1.410, 1.410), FAIL")

    result = run_cli(good, tmp_path / "missing.gds", garbled)
    assert result.returncode == 2
    errors = result.stderr.strip().splitlines()
    assert errors[0] == f"{tmp_path / 'missing.gds'}: file not found, FAIL"
    assert errors[1].startswith(f"{garbled}: ") and errors[1].endswith(", FAIL")
    assert "PASS" not in result.stdout.strip().splitlines()[-1]

    result = run_cli()
    assert result.returncode == 2
    assert result.stderr.strip() == "isolation: no GDS file given, FAIL"
