import re

import klayout.db as db
import pytest

from pauk import layers, pcell
from pauk.cell import ParameterError
from pauk.primitives.matched_pair import matched_pair
from rows import finger_nets


def layout():
    return pcell.new_layout()


def letters(nets):
    names = {frozenset(): "D", frozenset({"DA", "GA"}): "A", frozenset({"DB", "GB"}): "B"}
    return "".join(names[frozenset(found)] for found in nets)


# LIMITS
@pytest.mark.parametrize("inside, outside, parameter, limit", [
    (dict(w=0.15, fingers=1), dict(w=0.145, fingers=1), "w", "at least 0.15 um"),
    (dict(l=0.13), dict(l=0.125), "l", "at least 0.13 um"),
    (dict(fingers=1), dict(fingers=0), "fingers", "at least 1"),
    (dict(fingers=2), dict(fingers=2.0), "fingers", "a whole number"),
    (dict(w=0.3, fingers=2), dict(w=0.29, fingers=2), "w / fingers", "at least 0.15 um"),
    (dict(dummies=0), dict(dummies=-1), "dummies", "at least 0"),
    (dict(dummies=1), dict(dummies=1.0), "dummies", "a whole number"),
    (dict(pattern="common_centroid", w=0.6, fingers=2), dict(pattern="common_centroid", w=0.9, fingers=3), "fingers",
     "an even number for common_centroid"),
    (dict(pattern="interdigitated"), dict(pattern="diagonal"), "pattern", "interdigitated or common_centroid"),
    (dict(kind="pmos"), dict(kind="nokit"), "kind", "nmos or pmos"),
])
def test_limits(inside, outside, parameter, limit):
    base = dict(kind="nmos", w=1.0, l=0.13, fingers=2, pattern="interdigitated", dummies=1)
    matched_pair(layout(), **{**base, **inside})
    refused = layout()
    with pytest.raises(ParameterError, match=rf"^{re.escape(parameter)} = .*\({re.escape(limit)}\)"):
        matched_pair(refused, **{**base, **outside})
    assert refused.cells() == 0


# FINGER ORDER
@pytest.mark.parametrize("pattern, fingers, dummies, expected", [
    ("interdigitated", 2, 1, "DABABD"),
    ("interdigitated", 3, 0, "ABABAB"),
    ("common_centroid", 2, 1, "DABBAD"),
    ("common_centroid", 4, 2, "DDABBAABBADD"),
])
def test_finger_order(pattern, fingers, dummies, expected):
    cell = matched_pair(layout(), "nmos", 0.3 * fingers, 0.13, fingers, pattern, dummies)
    origins, nets = finger_nets(cell)
    assert letters(nets) == expected
    assert cell.order == expected.strip("D")
    steps = {round(b - a, 3) for a, b in zip(origins, origins[1:])}
    assert steps == {cell.pitch}


def test_common_centroid_shares_centre():
    cell = matched_pair(layout(), "pmos", 4.0, 0.13, 4, "common_centroid", 1)
    origins, nets = finger_nets(cell)
    order = letters(nets)
    centre = {device: sum(x for x, letter in zip(origins, order) if letter == device) / 4 for device in "AB"}
    assert centre["A"] == pytest.approx(centre["B"])


def test_pins_and_boundary():
    cell = matched_pair(layout(), "pmos", 0.3, 0.13, 2, "common_centroid", 1)
    assert cell.pins == ["DA", "DB", "GA", "GB", "S", "B"]
    assert {name: cell.port(name).layer for name in cell.pins} == {
        "DA": "Metal4", "DB": "Metal4", "GA": "Metal4", "GB": "Metal4", "S": "Metal2", "B": "Metal2"}
    well = db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, "NWell"))).merged()
    assert well.count() == 1
    assert cell.self_pitch[0] == pytest.approx(7.235)
    assert cell.self_pitch[1] == pytest.approx(3.17)
    assert cell.boundary.width() > cell.self_pitch[0] + 1.8


# NETLIST
def test_spice_text():
    cell = matched_pair(layout(), "nmos", 0.3, 0.13, 2, "common_centroid", 1)
    assert cell.netlist() == (
        ".subckt matched_pair_nmos_w0p3_l0p13_f2_abba_d1 DA DB GA GB S B\n"
        "XMA1 DA GA S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMA2 DA GA S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMB1 DB GB S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMB2 DB GB S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        ".ends matched_pair_nmos_w0p3_l0p13_f2_abba_d1\n")


def test_pmos_model_and_unit_width():
    text = matched_pair(layout(), "pmos", 4.0, 0.5, 4, "interdigitated", 2).netlist()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 8
    assert all(line.endswith("sg13_lv_pmos w=1u l=0.5u ng=1") for line in lines)


@pytest.mark.parametrize("pattern", ["interdigitated", "common_centroid"])
def test_no_multiplier(pattern):
    text = matched_pair(layout(), "nmos", 4.0, 0.13, 4, pattern, 2).netlist()
    for line in text.splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line
