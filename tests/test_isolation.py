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


def cut(cell, name, left, bottom, right, top):
    shapes = cell.shapes(cell.layout().layer(*DRAWING[name]))
    rest = db.Region(shapes) - db.Region(db.DBox(left, bottom, right, top).to_itype(cell.layout().dbu))
    shapes.clear()
    shapes.insert(rest)


def rotated(cell, angle, width, inside=2.0, overlap=0.2):
    """NMOS in a square NWell ring turned by `angle` degrees, its sides T-joined and overlapping, on an nBuLay floor."""
    half = inside / 2
    turn = db.DCplxTrans(1, angle, False, 0, 0)
    for box in (db.DBox(-half - width, -half - width, -half, half + width),
                db.DBox(half, -half - width, half + width, half + width),
                db.DBox(-half - overlap, -half - width, half + overlap, -half),
                db.DBox(-half - overlap, half, half + overlap, half + width)):
        cell.shapes(cell.layout().layer(*DRAWING["NWell"])).insert(db.DPolygon(box).transformed(turn))
    rect(cell, "nBuLay", -3, -3, 3, 3)
    nmos(cell, -0.5, -0.25)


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
    assert len(report.open_devices) == 1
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


# RINGS OFF THE AXES
# merging turned rectangles leaves 1 nm slivers, and snapping leaves corners a hair under 90 degrees; at 30 and 45
# degrees the snapped edges lie up to 2 nm inside the drawn ones, so the limit is tried at atan(3/4), where the grid
# holds every corner exactly
@pytest.mark.parametrize("angle, width, passed", [(30, 0.70, True), (30, 0.60, False), (45, 0.70, True),
                                                  (45, 0.60, False), (36.8698976458, 0.62, True),
                                                  (36.8698976458, 0.615, False)])
def test_rotated_ring_width(tmp_path, angle, width, passed):
    layout, top = new_layout()
    rotated(top, angle, width)
    report = isolation.check(write(layout, tmp_path / "rotated.gds"))

    assert len(report.rings) == 1
    assert report.rings[0].devices == [0]
    exact = angle not in (30, 45)
    assert report.rings[0].width == pytest.approx(width, abs=0 if exact else 0.002)
    assert report.rings[0].width <= width
    assert report.passed is passed


def test_spur_on_ring_does_not_narrow_it(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 0.70)
    rect(top, "NWell", 1.5, -0.15, 2.5, 0.15)
    rect(top, "nBuLay", 1.5, -0.15, 2.5, 0.15)
    report = isolation.check(write(layout, tmp_path / "spur.gds"))

    assert report.rings[0].width == pytest.approx(0.70)
    assert report.passed


# TWO RINGS
@pytest.mark.parametrize("left, right", [(0.70, 0.65), (0.65, 0.70), (0.70, 0.61), (0.61, 0.70)])
def test_narrower_of_two_rings_decides(tmp_path, left, right):
    layout, top = new_layout()
    boxes = {left: isolated(top, 0, 0, left), right: isolated(top, 10, 0, right)}
    path = write(layout, tmp_path / "pair.gds")
    report = isolation.check(path)
    narrow = min(left, right)

    assert sorted(ring.width for ring in report.rings) == pytest.approx(sorted([left, right]))
    assert all(ring.gates == 1 for ring in report.rings)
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


@pytest.mark.parametrize("bar, passed", [(0.62, True), (0.61, False)])
def test_bar_between_two_holes_of_one_ring_counts(tmp_path, bar, passed):
    layout, top = new_layout()
    for box in ((-1.5, -1.5, 3.7, -0.8), (-1.5, 0.8, 3.7, 1.5), (-1.5, -0.8, -0.8, 0.8), (3.0, -0.8, 3.7, 0.8),
                (0.8, -0.8, 0.8 + bar, 0.8)):
        rect(top, "NWell", *box)
    rect(top, "nBuLay", -1.5, -1.5, 3.7, 1.5)
    nmos(top, -0.5, -0.25)
    nmos(top, 1.6, -0.25)
    report = isolation.check(write(layout, tmp_path / "two_holes.gds"))

    assert [ring.gates for ring in report.rings] == [1, 1]
    assert [ring.width_dbu for ring in report.rings] == [round(bar * 1000)] * 2
    assert report.passed is passed
    where = "ring (-1.500, -1.500, 3.700, 1.500) um around hole (-0.800, -0.800, 0.800, 0.800) um, 1 isolated gate"
    assert where in "\n".join(isolation.lines(report))

# NBULAY FLOOR UNDER THE RING HOLE
HOLE = "(-0.800, -0.800, 0.800, 0.800)"


@pytest.mark.parametrize("gap, uncovered", [(None, 0.0), ((0.0, -0.3, 0.2, 0.3), 0.12),
                                            ((0.3, 0.5, 0.301, 0.501), 0.000001)])
def test_nbulay_gap_in_ring_hole(tmp_path, gap, uncovered):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    if gap:
        cut(top, "nBuLay", *gap)
    report = isolation.check(write(layout, tmp_path / "gap.gds"))

    assert report.rings[0].uncovered == pytest.approx(uncovered)
    assert report.passed is (gap is None)
    if gap:
        box = "(" + ", ".join(f"{value:.3f}" for value in gap) + ")"
        assert (f"{report.path}: ring hole {HOLE} um holds NMOS diffusion but is not wholly over nBuLay "
                f"({uncovered:.6f} um2 uncovered within {box} um), FAIL") in isolation.lines(report)


@pytest.mark.parametrize("device", [True, False])
def test_nbulay_hole_under_whole_device(tmp_path, device):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0, device=device)
    cut(top, "nBuLay", -0.6, -0.5, 0.6, 0.5)
    path = write(layout, tmp_path / "device.gds")
    report = isolation.check(path)

    assert report.rings[0].uncovered == pytest.approx(1.2)
    assert report.passed is not device
    assert isolation.main([str(path)]) == (1 if device else 0)
    if device:
        assert len(report.isolated) == 1 and not report.isolated[0].over
        assert report.rings[0].status == "FAIL"
        assert isolation.lines(report)[-1].endswith(
            "1 in no ring hole wholly over nBuLay, deciding ring (-1.800, -1.800, 1.800, 1.800) um at 1.000 um, FAIL")
    else:
        assert report.isolated == []


@pytest.mark.parametrize("gap, passed", [(0.0, True), (0.001, False), (0.2, False)])
def test_nbulay_island_in_ring_hole(tmp_path, gap, passed):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    cut(top, "nBuLay", -0.8, -0.8, 0.8, 0.8)
    rect(top, "nBuLay", -0.8 + gap, -0.8 + gap, 0.8 - gap, 0.8 - gap)
    report = isolation.check(write(layout, tmp_path / "island.gds"))

    assert report.rings[0].uncovered == pytest.approx(1.6 ** 2 - (1.6 - 2 * gap) ** 2)
    assert report.passed is passed


@pytest.mark.parametrize("x, passed", [(2.0, False), (2.299, False), (2.301, True)])
def test_nmos_diffusion_over_nbulay_outside_ring(tmp_path, x, passed):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0, buried=1.5)
    nmos(top, x, -0.25)
    report = isolation.check(write(layout, tmp_path / "second.gds"))

    assert report.gates == 2
    assert report.passed is passed
    if not passed:
        assert len(report.open_devices) == 1
        box = f"({x:.3f}, -0.250, {x + 1.0:.3f}, 0.250)"
        assert (f"{report.path}: NMOS diffusion {box} um is over nBuLay but inside no closed NWell-nBuLay ring, FAIL"
                in isolation.lines(report))


@pytest.mark.parametrize("left, right", [(0.70, 0.65), (0.65, 0.70)])
def test_failed_ring_decides_before_narrower_ring(tmp_path, left, right):
    layout, top = new_layout()
    boxes = {left: isolated(top, 0, 0, left), right: isolated(top, 10, 0, right)}
    x = 0 if left == 0.70 else 10
    cut(top, "nBuLay", x - 0.6, -0.5, x + 0.6, 0.5)
    report = isolation.check(write(layout, tmp_path / "decide.gds"))

    assert not report.passed
    deciding = report.rings[report.deciding]
    assert not deciding.covered
    assert deciding.box == pytest.approx(boxes[0.70])
    box = "(" + ", ".join(f"{value:.3f}" for value in boxes[0.70]) + ")"
    assert isolation.lines(report)[-1].endswith(f"deciding ring {box} um at 0.700 um, FAIL")


@pytest.mark.parametrize("left, right", [(0.1, 0.2), (0.2, 0.1)])
def test_larger_gap_decides_between_equal_rings(tmp_path, left, right):
    layout, top = new_layout()
    boxes = {left: isolated(top, 0, 0, 0.70), right: isolated(top, 10, 0, 0.70)}
    cut(top, "nBuLay", 0.3, 0.3, 0.3 + left, 0.3 + left)
    cut(top, "nBuLay", 10.3, 0.3, 10.3 + right, 0.3 + right)
    report = isolation.check(write(layout, tmp_path / "gaps.gds"))

    deciding = report.rings[report.deciding]
    assert deciding.uncovered == pytest.approx(0.04)
    assert deciding.box == pytest.approx(boxes[0.2])


@pytest.mark.parametrize("inner, outer", [(0.70, 0.65), (0.65, 0.70)])
def test_covered_inner_ring_is_enough(tmp_path, inner, outer):
    layout, top = new_layout()
    isolated(top, 0, 0, inner)
    isolated(top, 0, 0, outer, inside=1.6 + 2 * inner + 2.0, device=False)
    cut(top, "nBuLay", 1.8, -0.1, 2.2, 0.1)
    report = isolation.check(write(layout, tmp_path / "nested.gds"))

    small, large = sorted(report.rings, key=lambda ring: ring.box[2])
    assert report.passed
    assert (small.covered, small.status) == (True, "PASS")
    assert (large.covered, large.status) == (False, "IGNORED")
    assert "(hole not wholly over nBuLay, its diffusions sit in a better ring)" in "\n".join(isolation.lines(report))


# NWELL ACROSS AN NMOS DIFFUSION
DIFFUSION = "(-0.500, -0.250, 0.500, 0.250)"


@pytest.mark.parametrize("bar", [(0.2, -0.4, 0.3, 0.4), (-0.31, -0.8, 0.31, 0.8)], ids=["floating", "wall_to_wall"])
def test_nwell_bar_across_nmos_diffusion_fails(tmp_path, bar):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    rect(top, "NWell", *bar)
    path = write(layout, tmp_path / "bar.gds")
    report = isolation.check(path)

    assert len(report.isolated) == 1
    assert report.isolated[0].box == pytest.approx((-0.5, -0.25, 0.5, 0.25))
    assert not report.passed
    crossing = "(" + ", ".join(f"{value:.3f}" for value in (bar[0], -0.25, bar[2], 0.25)) + ")"
    assert (f"{path}: NMOS diffusion {DIFFUSION} um lies partly under NWell (within {crossing} um), FAIL"
            in isolation.lines(report))
    assert isolation.main([str(path)]) == 1


@pytest.mark.parametrize("left, crossing", [(0.499, (0.499, -0.25, 0.5, 0.25)), (0.5, None), (0.501, None)],
                         ids=["one_step_over", "touching", "one_step_clear"])
def test_nwell_bar_at_diffusion_edge(tmp_path, left, crossing):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    rect(top, "NWell", left, -0.4, 0.6, 0.4)
    report = isolation.check(write(layout, tmp_path / "edge.gds"))

    assert len(report.isolated) == 1
    assert report.isolated[0].box == pytest.approx((-0.5, -0.25, 0.5, 0.25))
    assert report.isolated[0].crossing == (None if crossing is None else pytest.approx(crossing))
    assert report.passed is (crossing is None)
    assert isolation.lines(report)[-1].endswith(", FAIL" if crossing else ", PASS")


def test_nwell_bar_across_pmos_diffusion_passes(tmp_path):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0, buried=4.0)
    nmos(top, 3.0, -0.25)
    rect(top, "pSD", 2.8, -0.45, 4.2, 0.45)
    rect(top, "NWell", 2.5, -0.75, 4.5, 0.75)
    rect(top, "NWell", 3.2, -1.5, 3.3, 1.5)
    report = isolation.check(write(layout, tmp_path / "pmos_bar.gds"))

    assert len(report.isolated) == 1
    assert report.crossed_devices == []
    assert report.passed


@pytest.mark.parametrize("reach, passed", [(0.0, True), (0.001, False)])
def test_ring_tie_out_of_nwell(tmp_path, reach, passed):
    layout, top = new_layout()
    isolated(top, 0, 0, 1.0)
    rect(top, "Activ", 0.8 - reach, -0.5, 1.6, 0.5)
    report = isolation.check(write(layout, tmp_path / "tie.gds"))

    assert len(report.isolated) == (1 if passed else 2)
    assert report.passed is passed
    if not passed:
        assert report.crossed_devices[0].box == pytest.approx((0.799, -0.5, 1.6, 0.5))
        assert report.open_devices == report.crossed_devices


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
