import math
import re

import pytest

from pauk import pcell
from pauk.cell import ParameterError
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
NOT_NUMBERS = ["1", None, True, math.nan, math.inf]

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
