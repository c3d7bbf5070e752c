import copy
import re
import tomllib

import pytest

from pauk import design, pcell
from pauk.build import build
from pauk.capacitor import capacitor
from pauk.cell import ParameterError, number_name
from pauk.primitives.cap_array import cap_array
from pauk.primitives.isolated_nmos import isolated_nmos
from pauk.primitives.mos import mos
from pauk.primitives.mos_capacitor import mos_capacitor
from pauk.primitives.resistor import resistor
from pauk.primitives.switch_pair import switch_pair


def layout():
    return pcell.new_layout()


# MOS LIMITS
@pytest.mark.parametrize("inside, outside, parameter", [
    (dict(w=0.15), dict(w=0.145), "w"),
    (dict(l=0.13), dict(l=0.125), "l"),
    (dict(w=0.3, fingers=1), dict(w=0.3, fingers=0), "fingers"),
    (dict(w=0.29, fingers=1), dict(w=0.295, fingers=1), "w / fingers"),
    (dict(w=0.3, fingers=2), dict(w=0.29, fingers=2), "w / fingers"),
])
def test_mos_limits(inside, outside, parameter):
    mos(layout(), "nmos", **{"w": 1.0, "l": 0.13, "fingers": 1, **inside})
    with pytest.raises(ParameterError, match=re.escape(parameter)):
        mos(layout(), "nmos", **{"w": 1.0, "l": 0.13, "fingers": 1, **outside})


def test_mos_kind_refused():
    with pytest.raises(ParameterError, match="kind"):
        mos(layout(), "nokit", 1.0)


def test_mos_fingers_must_be_whole():
    with pytest.raises(ParameterError, match="fingers"):
        mos(layout(), "pmos", 1.0, 0.13, 2.0)


def test_switch_pair_refuses_like_mos():
    switch_pair(layout(), "pmos", 0.15)
    with pytest.raises(ParameterError, match="w"):
        switch_pair(layout(), "pmos", 0.145)


# ISOLATION AND CAPACITOR LIMITS
def test_ring_width_limit():
    isolated_nmos(layout(), 1.0, ring_width=0.78)
    with pytest.raises(ParameterError, match="ring_width"):
        isolated_nmos(layout(), 1.0, ring_width=0.775)


@pytest.mark.parametrize("inside, outside, parameter", [
    (dict(unit=1.64), dict(unit=1.635), "unit"),
    (dict(unit=75.0), dict(unit=75.005), "unit"),
    (dict(rows=1), dict(rows=0), "rows"),
    (dict(columns=1), dict(columns=0), "columns"),
])
def test_cap_array_limits(inside, outside, parameter):
    cap_array(layout(), **{"unit": 10.0, **inside})
    with pytest.raises(ParameterError, match=parameter):
        cap_array(layout(), **{"unit": 10.0, **outside})


def test_refusal_writes_no_file(tmp_path):
    sizes = copy.deepcopy(design.load())
    sizes["pump_core"]["transfer_nmos"]["w"] = 0.1
    with pytest.raises(ParameterError, match="w"):
        build(tmp_path, sizes)
    assert list(tmp_path.rglob("*")) == []


# NETLISTS
def test_pump_core_netlist(tmp_path):
    names = build(tmp_path, design.load())
    assert names[0] == "pump_core"
    text = (tmp_path / "spice" / "pump_core.spice").read_text()
    core = design.load()["pump_core"]
    pmos, nmos = core["transfer_pmos"], core["transfer_nmos"]
    flying = capacitor(layout(), core["flying"], "pump_core.flying").name
    assert ".subckt pump_core A B VNEG VDD VSS N1 N2" in text
    assert (f"XMP N1 N2 VSS VSS switch_pair_pmos_w{number_name(pmos['w'])}_l{number_name(pmos['l'])}"
            f"_f{pmos['fingers']}") in text
    assert (f"XMN N1 N2 VNEG VNEG VDD isolated_pair_w{number_name(nmos['w'])}_l{number_name(nmos['l'])}"
            f"_f{nmos['fingers']}_r{number_name(core['ring_width'])}") in text
    assert f"XC1 N1 A {flying}" in text and f"XC2 N2 B {flying}" in text
    # the schematic compositions have a netlist and no layout
    for name in names:
        assert (tmp_path / "spice" / f"{name}.spice").stat().st_size > 0
        assert (tmp_path / "gds" / f"{name}.gds").exists() is (name not in ("charge_pump_conventional", "charge_pump"))


def test_no_multiplier_on_own_subcircuits(tmp_path):
    build(tmp_path, design.load())
    for path in (tmp_path / "spice").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("X"):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"


def test_flying_capacitance_of_the_first_sizing():
    # 2 x 2 cap_cmim units of 40.8 um, the plan's 10 pF a phase
    cell = capacitor(layout(), {"kind": "mim", "unit": 40.8, "rows": 2, "columns": 2}, "pump_core.flying")
    assert cell.name == "cap_array_u40p8_r2_c2"
    assert cell.capacitance == pytest.approx(10.0, rel=0.01)


def test_missing_sizing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        design.load(tmp_path / "none.toml")


def test_garbled_sizing_file(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[pump_core\nflying = { kind = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        design.load(path)


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pcell.KitError, match="ihp-sg13g2"):
        pcell.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(pcell.KitError, match="PDK_ROOT"):
        pcell.kit_root()


@pytest.mark.parametrize("make", [
    lambda layout: mos(layout, "pmos", 4, 2, 4),
    lambda layout: resistor(layout, 1, 4, 1),
    lambda layout: cap_array(layout, 10, 1, 1),
    lambda layout: mos_capacitor(layout, 70, 3, 7),
])
def test_whole_number_lengths_reach_the_pcell_in_um(make, monkeypatch):
    # A length written as 20 in the sizing file reaches the primitive as an int, which the PCell would read
    # in metres and draw until memory runs out, so the strings are caught before the PCell runs.
    seen = []

    def refuse(layout, name, **parameters):
        seen.append({key: pcell.to_string(value) for key, value in parameters.items()})
        raise pcell.KitError("stopped before the PCell")

    monkeypatch.setattr(pcell, "device", refuse)
    with pytest.raises(pcell.KitError, match="stopped"):
        make(pcell.new_layout())
    assert seen and all(seen[0][key].endswith("n") for key in ("w", "l"))
