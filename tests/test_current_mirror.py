import re

import pytest

from pauk import layers, pcell
from pauk.cell import ParameterError
from pauk.primitives.current_mirror import current_mirror
from rows import finger_nets


def layout():
    return pcell.new_layout()


def finger_roles(cell):
    origins, nets = finger_nets(cell)
    roles = []
    for found in nets:
        if not found:
            roles.append("D")
        elif found == {"IN"}:
            roles.append("R")
        else:
            assert "IN" in found and len(found) == 2
            roles.append(sorted(found - {"IN"})[0])
    return origins, roles


# LIMITS
@pytest.mark.parametrize("inside, outside, parameter, limit", [
    (dict(ratio=1), dict(ratio=0), "ratio", "at least 1"),
    (dict(ratio=2), dict(ratio=1.5), "ratio", "a whole number"),
    (dict(ratio=[1, 2]), dict(ratio=[1, 0]), "ratio", "at least 1"),
    (dict(ratio=[3]), dict(ratio=[]), "ratio", "at least one output"),
    (dict(w=0.15, fingers=1), dict(w=0.145, fingers=1), "w", "at least 0.15 um"),
    (dict(l=0.13), dict(l=0.125), "l", "at least 0.13 um"),
    (dict(fingers=1), dict(fingers=0), "fingers", "at least 1"),
    (dict(w=0.3, fingers=2), dict(w=0.29, fingers=2), "w / fingers", "at least 0.15 um"),
    (dict(dummies=0), dict(dummies=-1), "dummies", "at least 0"),
    (dict(dummies=2), dict(dummies=0.5), "dummies", "a whole number"),
    (dict(kind="pmos"), dict(kind="nokit"), "kind", "nmos or pmos"),
])
def test_limits(inside, outside, parameter, limit):
    base = dict(kind="nmos", w=1.0, l=0.13, fingers=1, ratio=1, dummies=1)
    current_mirror(layout(), **{**base, **inside})
    refused = layout()
    with pytest.raises(ParameterError, match=rf"^{re.escape(parameter)} = .*\({re.escape(limit)}\)"):
        current_mirror(refused, **{**base, **outside})
    assert refused.cells() == 0


# FINGER ORDER
@pytest.mark.parametrize("fingers, ratio, dummies, expected", [
    (2, 1, 1, "D OUT R R OUT D"),
    (1, 1, 0, "R OUT"),
    (1, 4, 1, "D OUT OUT R OUT OUT D"),
    (2, 4, 2, "D D OUT OUT OUT OUT R R OUT OUT OUT OUT D D"),
    (1, [1, 2], 1, "D OUT2 R OUT1 OUT2 D"),
    (1, [1, 3], 0, "OUT2 OUT2 R OUT1 OUT2"),
])
def test_reference_in_the_middle(fingers, ratio, dummies, expected):
    cell = current_mirror(layout(), "pmos", 0.3 * fingers, 0.13, fingers, ratio, dummies)
    origins, roles = finger_roles(cell)
    assert " ".join(roles) == expected
    steps = {round(b - a, 3) for a, b in zip(origins, origins[1:])}
    assert steps == {cell.pitch}


def test_pins():
    assert current_mirror(layout(), "nmos", 1.0, 0.13, 1, 2).pins == ["IN", "OUT", "S", "B"]
    assert current_mirror(layout(), "nmos", 1.0, 0.13, 1, [2, 1]).pins == ["IN", "OUT1", "OUT2", "S", "B"]


# NETLIST
def test_spice_text():
    cell = current_mirror(layout(), "nmos", 0.3, 0.13, 2, 2)
    assert cell.netlist() == (
        ".subckt current_mirror_nmos_w0p3_l0p13_f2_r2_d1 IN OUT S B\n"
        "XMR1 IN IN S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMR2 IN IN S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMO1 OUT IN S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMO2 OUT IN S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMO3 OUT IN S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        "XMO4 OUT IN S B sg13_lv_nmos w=0.15u l=0.13u ng=1\n"
        ".ends current_mirror_nmos_w0p3_l0p13_f2_r2_d1\n")


def test_spice_several_outputs():
    text = current_mirror(layout(), "pmos", 1.0, 0.13, 1, [1, 3]).netlist()
    lines = [line.split()[:5] for line in text.splitlines() if line.startswith("X")]
    assert lines == [
        ["XMR1", "IN", "IN", "S", "B"],
        ["XMO1_1", "OUT1", "IN", "S", "B"],
        ["XMO2_1", "OUT2", "IN", "S", "B"],
        ["XMO2_2", "OUT2", "IN", "S", "B"],
        ["XMO2_3", "OUT2", "IN", "S", "B"],
    ]


@pytest.mark.parametrize("ratio", [1, 4, [2, 3]])
def test_no_multiplier(ratio):
    text = current_mirror(layout(), "nmos", 2.0, 0.13, 2, ratio, 1).netlist()
    for line in text.splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line
