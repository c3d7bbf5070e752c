import klayout.db as db
import pytest
import tomllib

from pauk import grid, pcell
from pauk.abutment import abut
from pauk.cell import ParameterError
from pauk.primitives.cap_array import cap_array
from pauk.primitives.guard_ring import guard_ring, ringed
from pauk.primitives.matched_pair import matched_pair
from pauk.primitives.mos import mos

# KIT MINIMA THE GRID MUST HOLD
MAIN = {
    "mos": {"w": 0.15, "l": 0.13, "fingers": 1},
    "switch_pair": {"w": 0.15, "l": 0.13, "fingers": 1},
    "isolated_nmos": {"w": 0.15, "l": 0.13, "fingers": 1, "ring_width": 0.78},
    "isolated_switch_pair": {"w": 0.15, "l": 0.13, "fingers": 1, "ring_width": 0.78},
    "cap_array": {"unit": 1.64, "rows": 1, "columns": 1},
    "guard_ring": {"width": 1.0, "height": 1.0, "ring": 0.3},
    "resistor": {"w": 0.5, "l": 0.5, "segments": 1},
    "matched_pair": {"w": 0.15, "l": 0.13, "fingers": 1, "dummies": 0},
    "current_mirror": {"w": 0.15, "l": 0.13, "fingers": 1, "ratio": 1, "dummies": 0},
    "mos_capacitor": {"w": 0.15, "l": 0.13, "fingers": 1, "rows": 1, "columns": 1},
}


@pytest.mark.parametrize("primitive", sorted(MAIN))
def test_grid_covers_each_parameter(primitive):
    points = grid.load()[primitive]
    for parameter, minimum in MAIN[primitive].items():
        values = {point[parameter] for point in points}
        assert len(values) >= 3, f"{primitive}.{parameter} takes {sorted(values)}"
        assert minimum in values, f"{primitive}.{parameter} misses the minimum {minimum}"


def test_generated_list_is_current():
    assert grid.main(["--check"]) == 0


def test_generated_list_follows_the_grid(tmp_path):
    points = grid.load()
    points["mos"] = points["mos"][:-1]
    assert grid.text(points) != grid.GENERATED.read_text()


def test_missing_grid(tmp_path):
    with pytest.raises(FileNotFoundError):
        grid.load(tmp_path / "grid.toml")


def test_garbled_grid(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[[mos]\nw = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        grid.load(path)


def test_unknown_primitive(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("[[nokit]]\nw = 1.0\n")
    with pytest.raises(ValueError, match="nokit"):
        grid.load(path)


def test_neighbour_index_outside_grid():
    points = grid.load()
    with pytest.raises(ValueError, match="no point 9"):
        grid.point(points, "mos", 9)


# ABUTMENT
def test_self_abutment_touches_boundaries():
    layout = pcell.new_layout()
    device = mos(layout, "pmos", 1.0, 0.13, 2)
    for direction in ("x", "y"):
        cell = abut(layout, device, device, direction, f"abut_{direction}")
        first, second = (instance.dbbox() for instance in cell.cell.each_inst())
        pitch = device.boundary.width() if direction == "x" else device.boundary.height()
        shift = second.left - first.left if direction == "x" else second.bottom - first.bottom
        assert shift == pytest.approx(pitch)


def test_substrate_bodies_join_and_signals_stay_apart():
    layout = pcell.new_layout()
    device = mos(layout, "nmos", 1.0, 0.13, 2)
    cell = abut(layout, device, device, "x", "abut")
    assert cell.pins == ["LEFT_D", "LEFT_G", "LEFT_S", "SUB", "RIGHT_D", "RIGHT_G", "RIGHT_S"]


def test_rings_share_an_edge():
    layout = pcell.new_layout()
    ring = guard_ring(layout, "substrate", 2.0, 1.0, 0.5)
    cell = abut(layout, ring, ring, "x", "abut")
    shift = [instance.dcplx_trans.disp.x for instance in cell.cell.each_inst()]
    assert sorted(shift) == [0, pytest.approx(2.5)]
    assert cell.pins == ["SUB"]


def test_direction_refused():
    layout = pcell.new_layout()
    device = mos(layout, "nmos", 1.0)
    with pytest.raises(ValueError, match="direction"):
        abut(layout, device, device, "z", "abut")


# NEIGHBOURS ON OTHER NETS
def test_nwell_ring_beside_pmos_keeps_well_space():
    layout = pcell.new_layout()
    ring = guard_ring(layout, "nwell", 1.1, 1.1, 0.3)
    device = mos(layout, "pmos", 0.15, 0.13, 1)
    cell = abut(layout, ring, device, "x", "abut")
    wells = db.Region(cell.cell.begin_shapes_rec(layout.layer(31, 0))).merged()
    assert wells.count() == 2
    assert wells.isolated_check(1800).is_empty()


def test_pmos_row_beside_mos_keeps_well_space():
    layout = pcell.new_layout()
    device = mos(layout, "pmos", 0.15, 0.13, 1)
    row = matched_pair(layout, "pmos", 4.0, 0.5, 4, "common_centroid", 1)
    cell = abut(layout, device, row, "x", "abut")
    wells = db.Region(cell.cell.begin_shapes_rec(layout.layer(31, 0))).merged()
    assert wells.isolated_check(1800).is_empty()


def test_ring_refuses_a_body_of_another_kind():
    layout = pcell.new_layout()
    with pytest.raises(ParameterError, match="body"):
        ringed(layout, mos(layout, "nmos", 1.0, 0.5, 2), "nwell")
    with pytest.raises(ParameterError, match="body"):
        ringed(layout, cap_array(layout, 10.0, 1, 1), "substrate")
    ringed(layout, mos(layout, "pmos", 1.0, 0.5, 2), "nwell")


@pytest.mark.parametrize("index", [True, 1.0, "1"])
def test_neighbour_index_that_is_no_whole_number(index):
    with pytest.raises(ValueError, match="no point"):
        grid.point(grid.load(), "mos", index)


def test_capacitor_grid_holds_the_optimisers_unit_alone_and_stacked():
    points = grid.load()["mos_capacitor"]
    unit = [point["mim"] for point in points if (point["w"], point["l"], point["fingers"]) == (70.0, 3.0, 7)
            and point["rows"] == point["columns"] == 1]
    assert sorted(unit) == [False, True]
