import math
import re

import klayout.db as db
import numpy as np
import pytest

from pauk import design, grid, pcell
from pauk.build import cells
from pauk.cell import ParameterError
from pauk.cells.clock_buffer import read_sizes
from pauk.primitives import cap_array, current_mirror, guard_ring, isolated_nmos, matched_pair, mos, resistor
from pauk.primitives.switch_pair import isolated_switch_pair, switch_pair
from pauk.primitives.unit_row import unit_row


def inner(layout):
    return mos.mos(layout, "nmos", 1.0, 0.13, 1)


def ringed(layout, **parameters):
    return guard_ring.ringed(layout, inner(layout), **parameters)


# name: drawing, check alone, parameters within every limit
PRIMITIVES = {
    "mos": (mos.mos, mos.check, dict(kind="nmos", w=1.0, l=0.13, fingers=1)),
    "switch_pair": (switch_pair, mos.check, dict(kind="nmos", w=1.0, l=0.13, fingers=1)),
    "isolated_nmos": (isolated_nmos.isolated_nmos, isolated_nmos.check, dict(w=1.0, l=0.13, fingers=1, ring_width=1.0)),
    "isolated_switch_pair": (isolated_switch_pair, isolated_nmos.check, dict(w=1.0, l=0.13, fingers=1, ring_width=1.0)),
    "cap_array": (cap_array.cap_array, cap_array.check, dict(unit=10.0, rows=1, columns=1)),
    "guard_ring": (guard_ring.guard_ring, guard_ring.check, dict(kind="substrate", width=1.0, height=1.0, ring=0.3)),
    "guard_ring_pair": (guard_ring.guard_ring_pair, guard_ring.check,
                        dict(kind="substrate", width=1.0, height=1.0, ring=0.3)),
    "ringed": (ringed, None, dict(kind="substrate", ring=0.3, margin=1.0)),
    "resistor": (resistor.resistor, resistor.check, dict(w=0.5, l=0.5, segments=1)),
    "matched_pair": (matched_pair.matched_pair, matched_pair.check,
                     dict(kind="nmos", w=1.0, l=0.13, fingers=2, pattern="interdigitated", dummies=0)),
    "current_mirror": (current_mirror.current_mirror, current_mirror.check,
                       dict(kind="nmos", w=1.0, l=0.13, fingers=1, ratio=1, dummies=0)),
}

WIDEST = dict(w=1000.0, fingers=100)
PAST_WIDEST = dict(w=1000.005, fingers=100)
MOST_FINGERS = dict(w=15.0, fingers=100)
PAST_MOST_FINGERS = dict(w=15.15, fingers=101)

# primitive, at the bound, just past it, parameter named, whether the bound is drawn or only checked
CEILINGS = [
    ("mos", WIDEST, PAST_WIDEST, "w", False),
    ("mos", dict(w=10.0), dict(w=10.005), "w / fingers", True),
    ("mos", dict(l=10.0), dict(l=10.005), "l", True),
    ("mos", MOST_FINGERS, PAST_MOST_FINGERS, "fingers", True),
    ("switch_pair", WIDEST, PAST_WIDEST, "w", False),
    ("switch_pair", dict(l=10.0), dict(l=10.005), "l", True),
    ("switch_pair", MOST_FINGERS, PAST_MOST_FINGERS, "fingers", False),
    ("isolated_nmos", WIDEST, PAST_WIDEST, "w", False),
    ("isolated_nmos", dict(l=10.0), dict(l=10.005), "l", True),
    ("isolated_nmos", MOST_FINGERS, PAST_MOST_FINGERS, "fingers", False),
    ("isolated_nmos", dict(ring_width=12.64), dict(ring_width=12.645), "ring_width", True),
    ("isolated_switch_pair", WIDEST, PAST_WIDEST, "w", False),
    ("isolated_switch_pair", dict(l=10.0), dict(l=10.005), "l", False),
    ("isolated_switch_pair", MOST_FINGERS, PAST_MOST_FINGERS, "fingers", False),
    ("isolated_switch_pair", dict(ring_width=12.64), dict(ring_width=12.645), "ring_width", True),
    ("cap_array", dict(unit=75.0), dict(unit=75.005), "unit", True),
    ("cap_array", dict(rows=100), dict(rows=101), "rows", True),
    ("cap_array", dict(columns=100), dict(columns=101), "columns", True),
    ("guard_ring", dict(width=2000.0), dict(width=2000.005), "width", False),
    ("guard_ring", dict(height=2000.0), dict(height=2000.005), "height", False),
    ("guard_ring", dict(ring=12.16), dict(ring=12.165), "ring", True),
    ("guard_ring_pair", dict(width=2000.0), dict(width=2000.005), "width", False),
    ("guard_ring_pair", dict(height=2000.0), dict(height=2000.005), "height", False),
    ("guard_ring_pair", dict(ring=12.16), dict(ring=12.165), "ring", True),
    ("ringed", dict(ring=12.16), dict(ring=12.165), "ring", True),
    ("ringed", dict(margin=20.0), dict(margin=20.005), "margin", True),
    ("resistor", dict(w=1000.0), dict(w=1000.005), "w", True),
    ("resistor", dict(l=1000.0), dict(l=1000.005), "l", True),
    ("resistor", dict(segments=100), dict(segments=101), "segments", True),
    ("matched_pair", WIDEST, PAST_WIDEST, "w", False),
    ("matched_pair", dict(l=10.0), dict(l=10.005), "l", True),
    ("matched_pair", MOST_FINGERS, PAST_MOST_FINGERS, "fingers", False),
    ("matched_pair", dict(dummies=10), dict(dummies=11), "dummies", True),
    ("current_mirror", WIDEST, PAST_WIDEST, "w", False),
    ("current_mirror", dict(l=10.0), dict(l=10.005), "l", True),
    ("current_mirror", MOST_FINGERS, PAST_MOST_FINGERS, "fingers", False),
    ("current_mirror", dict(ratio=10), dict(ratio=11), "ratio", True),
    ("current_mirror", dict(ratio=[1, 1, 1, 1]), dict(ratio=[1, 1, 1, 1, 1]), "ratio", True),
    ("current_mirror", dict(dummies=10), dict(dummies=11), "dummies", True),
]

NUMBERS = sorted({(primitive, parameter) for primitive, _, _, parameter, _ in CEILINGS if "/" not in parameter})
NOT_NUMBERS = ["1", None, True, np.True_, math.nan, math.inf]
COUNT_CEILINGS = [row for row in CEILINGS if type(row[1].get(row[3])) is int]
COUNTS = sorted({(primitive, parameter) for primitive, _, _, parameter, _ in COUNT_CEILINGS})
NOT_COUNTS = [True, np.True_, 1.0, np.float64(1.0), np.float32(1.0), "1", None]
INTEGERS = [np.int64, np.int32, np.int16, np.uint8]

OFF_GRID = [
    ("isolated_nmos", "ring_width", 1.0025),
    ("isolated_nmos", "ring_width", 0.7825),
    ("isolated_switch_pair", "ring_width", 1.0025),
    ("guard_ring", "ring", 0.7825),
    ("cap_array", "unit", 10.0025),
    ("resistor", "w", 1.0025),
    ("ringed", "margin", 1.0025),
    ("mos", "w", 1.0025),
]


def refused(primitive, changes, parameter, limit=""):
    draw, _, base = PRIMITIVES[primitive]
    layout = pcell.new_layout()
    if primitive == "ringed":
        inner(layout)
    cells = layout.cells()
    with pytest.raises(ParameterError, match=rf"^{re.escape(parameter)} = .*{re.escape(limit)}"):
        draw(layout, **{**base, **changes})
    assert layout.cells() == cells


# CEILINGS
@pytest.mark.parametrize("primitive, inside, outside, parameter, drawn", CEILINGS)
def test_ceiling(primitive, inside, outside, parameter, drawn):
    draw, check, base = PRIMITIVES[primitive]
    if drawn:
        draw(pcell.new_layout(), **{**base, **inside})
    else:
        check(**{**base, **inside})
    refused(primitive, outside, parameter, "at most")


def test_unit_row_ceilings():
    pins = ["D", "G", "S", "B"]
    refused_row = pcell.new_layout()
    with pytest.raises(ParameterError, match="^fingers = 4101 "):
        unit_row(refused_row, "nmos", 0.15, 0.13, "row", pins, [("D", "G")] * 4101, ["D", "G"], 0)
    with pytest.raises(ParameterError, match="^dummies = 11 "):
        unit_row(refused_row, "nmos", 0.15, 0.13, "row", pins, [("D", "G")], ["D", "G"], 11)
    assert refused_row.cells() == 0


# TYPES
@pytest.mark.parametrize("primitive, parameter", NUMBERS)
@pytest.mark.parametrize("value", NOT_NUMBERS, ids=repr)
def test_not_a_number(primitive, parameter, value):
    refused(primitive, {parameter: value}, parameter)


# LAYOUT GRID
@pytest.mark.parametrize("primitive, parameter, value", OFF_GRID)
def test_off_grid(primitive, parameter, value):
    refused(primitive, {parameter: value}, parameter, "a multiple of 5 nm")


# NUMPY NUMBERS
def as_numpy(value, integer=np.int64, real=np.float32):
    if isinstance(value, dict):
        return {key: as_numpy(item, integer, real) for key, item in value.items()}
    if isinstance(value, list):
        return [as_numpy(item, integer, real) for item in value]
    if type(value) is int:
        return integer(value)
    if type(value) is float:
        return real(value)
    return value


def shapes(cell):
    layout = cell.layout
    found = {}
    for index in layout.layer_indexes():
        region = db.Region(cell.cell.begin_shapes_rec(index))
        if not region.is_empty():
            found[layout.get_info(index).to_s()] = region
    return found


def assert_same(cell, expected):
    assert cell.name == expected.name
    assert cell.netlist() == expected.netlist()
    drawn, wanted = shapes(cell), shapes(expected)
    assert drawn.keys() == wanted.keys()
    assert all((drawn[layer] ^ wanted[layer]).is_empty() for layer in wanted)


@pytest.mark.parametrize("primitive, parameter", COUNTS)
@pytest.mark.parametrize("value", NOT_COUNTS, ids=repr)
def test_not_a_count(primitive, parameter, value):
    refused(primitive, {parameter: value}, parameter, "a whole number")


@pytest.mark.parametrize("primitive, inside, outside, parameter, drawn", COUNT_CEILINGS)
@pytest.mark.parametrize("integer", INTEGERS, ids=lambda kind: kind.__name__)
def test_numpy_count_at_ceiling(integer, primitive, inside, outside, parameter, drawn):
    draw, check, base = PRIMITIVES[primitive]
    inside = {**inside, parameter: integer(inside[parameter])}
    if drawn:
        draw(pcell.new_layout(), **{**base, **inside})
    else:
        check(**{**base, **inside})
    refused(primitive, {**outside, parameter: integer(outside[parameter])}, parameter, "at most")


@pytest.mark.parametrize("primitive, changes, expected", [
    ("mos", dict(fingers=np.int64(2)), dict(fingers=2)),
    ("mos", dict(w=np.float32(1.2), l=np.float32(0.13), fingers=np.int32(4)), dict(w=1.2, l=0.13, fingers=4)),
    ("isolated_switch_pair", dict(fingers=np.int64(2), ring_width=np.float32(0.78)), dict(fingers=2, ring_width=0.78)),
    ("cap_array", dict(rows=np.int64(2), columns=np.int32(3)), dict(rows=2, columns=3)),
    ("cap_array", dict(unit=np.float32(40.8)), dict(unit=40.8)),
    ("guard_ring", dict(width=np.float64(5.0), ring=np.float32(0.3)), dict(width=5.0, ring=0.3)),
    ("ringed", dict(margin=np.float32(1.5)), dict(margin=1.5)),
    ("resistor", dict(w=np.float32(0.5), segments=np.int64(2)), dict(w=0.5, segments=2)),
    ("matched_pair", dict(fingers=np.int64(4), dummies=np.int64(1)), dict(fingers=4, dummies=1)),
    ("current_mirror", dict(ratio=[np.int64(2), np.int64(1)], dummies=np.uint8(1)), dict(ratio=[2, 1], dummies=1)),
])
def test_numpy_parameters_draw_the_same_cell(primitive, changes, expected):
    draw, _, base = PRIMITIVES[primitive]
    layouts = pcell.new_layout(), pcell.new_layout()
    if primitive == "ringed":
        for layout in layouts:
            inner(layout)
    assert_same(draw(layouts[0], **{**base, **changes}), draw(layouts[1], **{**base, **expected}))


@pytest.mark.parametrize("primitive, parameter, value, limit", [
    ("mos", "fingers", np.int64(0), "at least 1"),
    ("matched_pair", "dummies", np.int32(-1), "at least 0"),
    ("mos", "l", np.float32(0.125), "at least 0.13 um"),
    ("mos", "l", np.float32(10.005), "at most 10 um"),
    ("mos", "w", np.float32(1.0025), "a multiple of 5 nm"),
    ("guard_ring", "ring", np.float64(math.nan), "a finite number"),
    ("resistor", "l", np.float32(math.inf), "a finite number"),
])
def test_numpy_number_past_limit(primitive, parameter, value, limit):
    refused(primitive, {parameter: value}, parameter, limit)


def test_pcell_strings_of_numpy_numbers():
    assert [pcell.to_string(value) for value in (4, np.int64(4), np.int32(4), 0.5, np.float64(0.5))] == \
        ["4", "4", "4", "500n", "500n"]
    for value in (True, np.True_, None):
        with pytest.raises(TypeError, match="a PCell parameter cannot be"):
            pcell.to_string(value)


@pytest.mark.parametrize("real", [np.float64, np.float32], ids=lambda kind: kind.__name__)
def test_numpy_sizes_draw_the_same_cells(real):
    sizes = design.load()
    numpy_sizes = as_numpy(sizes, np.int64, real)
    assert read_sizes(numpy_sizes) == read_sizes(sizes)
    for make, reference in zip(cells(numpy_sizes, {}), cells(sizes, {})):
        assert_same(make(pcell.new_layout()), reference(pcell.new_layout()))


@pytest.mark.parametrize("change, message", [
    (lambda table: table["stages"][2].__setitem__("n_fingers", np.True_),
     "clock_buffer.stages[2]: fingers = np.True_ is outside its limit (a whole number)"),
    (lambda table: table["detector"].__setitem__("divider_vdd", [np.int64(7), np.float64(3.0), np.int64(1)]),
     "clock_buffer.detector.divider_vdd[1] = 3.0 is outside its limit (a whole number)"),
    (lambda table: table["split"].__setitem__("l", np.float32(0.125)),
     "clock_buffer.split: l = 0.125 is outside its limit (at least 0.13 um)"),
])
def test_numpy_sizes_refused_by_name(change, message):
    sizes = as_numpy(design.load())
    change(sizes["clock_buffer"])
    with pytest.raises(ParameterError, match=re.escape(message)):
        read_sizes(sizes)


def test_numpy_grid_draws_the_same_cells():
    points = {"cap_array": [{"unit": 10.0, "rows": 2, "columns": 3}],
              "mos": [{"kind": "nmos", "w": 1.2, "l": 0.13, "fingers": 2}],
              "abutment": {"self": ["cap_array"], "neighbours": [[["mos", 0], ["cap_array", 0]]],
                           "rings": [["mos", 0, "substrate"]]}}
    for make, reference in zip(grid.makers(as_numpy(points)), grid.makers(points), strict=True):
        assert_same(make(pcell.new_layout()), reference(pcell.new_layout()))
