import re

import klayout.db as db
import pytest

from pauk import layers, pcell
from pauk.cell import ParameterError
from pauk.primitives.resistor import resistor


def layout():
    return pcell.new_layout()


# LIMITS
@pytest.mark.parametrize("inside, outside, parameter", [
    (dict(w=0.5), dict(w=0.495), "w"),
    (dict(l=0.5), dict(l=0.495), "l"),
    (dict(segments=1), dict(segments=0), "segments"),
    (dict(segments=1), dict(segments=1.5), "segments"),
])
def test_resistor_limits(inside, outside, parameter):
    resistor(layout(), **{"w": 1.0, "l": 2.0, "segments": 2, **inside})
    with pytest.raises(ParameterError, match=f"^{parameter} "):
        resistor(layout(), **{"w": 1.0, "l": 2.0, "segments": 2, **outside})


def test_resistor_off_grid_refused():
    with pytest.raises(ParameterError, match="5 nm"):
        resistor(layout(), 0.5, 1.0025)


# NETLISTS
def test_resistor_spice():
    cell = resistor(layout(), 1.0, 4.0, 3)
    assert cell.netlist() == (
        ".subckt resistor_w1_l4_s3 PLUS MINUS B\n"
        "XR1 PLUS n1 B rppd w=1u l=4u\n"
        "XR2 n1 n2 B rppd w=1u l=4u\n"
        "XR3 n2 MINUS B rppd w=1u l=4u\n"
        ".ends resistor_w1_l4_s3\n"
    )


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_no_multiplier(segments):
    for line in resistor(layout(), 0.5, 0.5, segments).netlist().splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line


# GEOMETRY
@pytest.mark.parametrize("segments", [1, 2, 3])
def test_segments_join_in_series(segments):
    cell = resistor(layout(), 0.5, 1.0, segments)
    metal = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "Metal1"))).merged()
    # every segment has two heads, links join pairs of them, and the tap is one more strip
    assert metal.count() == segments + 1 + 1
    plus, minus = cell.port("PLUS").box, cell.port("MINUS").box
    assert plus != minus
    ends = db.Region([plus.to_itype(0.001), minus.to_itype(0.001)])
    assert metal.interacting(ends).count() == 2


def test_body_tap_is_p_plus():
    cell = resistor(layout(), 0.5, 0.5)
    tap = cell.port("B").box.to_itype(0.001)
    implant = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "pSD")))
    activ = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "Activ")))
    assert not (activ & implant).interacting(db.Region(tap)).is_empty()
    assert cell.pins == ["PLUS", "MINUS", "B"]
