import copy
import math
import re

import klayout.db as db
import pytest

from pauk import design, geometry, layers, pcell
from pauk.capacitor import capacitor, read
from pauk.cell import ParameterError
from pauk.cells.charge_pump_conventional import charge_pump_conventional
from pauk.cells.pump_core import pump_core
from pauk.cells.reservoir import reservoir
from pauk.primitives import mos_capacitor as module
from pauk.primitives.mos_capacitor import mos_capacitor

BASE = dict(w=1.0, l=0.13, fingers=1, rows=1, columns=1, mim=False)
UNIT = dict(w=70.0, l=3.0, fingers=7)


def layout():
    return pcell.new_layout()


def refused(changes, parameter, limit=""):
    drawing = layout()
    cells = drawing.cells()
    with pytest.raises(ParameterError, match=rf"^{re.escape(parameter)} = .*{re.escape(limit)}"):
        mos_capacitor(drawing, **{**BASE, **changes})
    assert drawing.cells() == cells


def region(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, layer))).merged()


# LIMITS
@pytest.mark.parametrize("inside, outside, parameter", [
    (dict(w=0.15), dict(w=0.145), "w"),
    (dict(l=0.13), dict(l=0.125), "l"),
    (dict(l=3.0), dict(l=3.005), "l"),
    (dict(w=10.0), dict(w=10.005), "w / fingers"),
    (dict(w=0.3, fingers=2), dict(w=0.29, fingers=2), "w / fingers"),
    (dict(w=15.0, fingers=100), dict(w=15.15, fingers=101), "fingers"),
    (dict(fingers=1), dict(fingers=0), "fingers"),
    (dict(rows=16), dict(rows=17), "rows"),
    (dict(rows=1), dict(rows=0), "rows"),
    (dict(columns=16), dict(columns=17), "columns"),
    (dict(columns=1), dict(columns=0), "columns"),
])
def test_limits(inside, outside, parameter):
    mos_capacitor(layout(), **{**BASE, **inside})
    refused(outside, parameter)


def test_finger_count_ceiling():
    module.check(w=100.0, l=0.13, fingers=100, rows=5, columns=8, mim=False)
    # 4004 is the next count above 4000 that the row, column and finger limits allow
    with pytest.raises(ParameterError, match=r"^rows x columns x fingers = 4004 is outside its limit \(at most 4000\)"):
        module.check(w=91.0, l=0.13, fingers=91, rows=4, columns=11, mim=False)


@pytest.mark.parametrize("inside, outside", [
    (dict(w=1.475, l=2.0), dict(w=1.47, l=2.0)),
    (dict(w=2.0, l=1.16), dict(w=2.0, l=1.155)),
])
def test_mim_needs_room(inside, outside):
    cell = mos_capacitor(layout(), **{**BASE, **inside, "mim": True})
    assert cell.mim_area >= module.MIM_MINIMUM ** 2
    refused({**outside, "mim": True}, "mim", "1.64 um of MIM")
    mos_capacitor(layout(), **{**BASE, **outside})


@pytest.mark.parametrize("parameter", ["w", "l", "fingers", "rows", "columns"])
@pytest.mark.parametrize("value", ["1", None, True, math.nan, math.inf], ids=repr)
def test_not_a_number(parameter, value):
    refused({parameter: value}, parameter)


@pytest.mark.parametrize("value", ["yes", 1, None], ids=repr)
def test_mim_not_a_flag(value):
    refused({"mim": value}, "mim", "True or False")


@pytest.mark.parametrize("parameter, value", [("w", 1.0025), ("l", 1.0025)])
def test_off_grid(parameter, value):
    refused({parameter: value}, parameter, "a multiple of 5 nm")


# NETLISTS
def test_spice():
    cell = mos_capacitor(layout(), 4.0, 1.0, 2, 2, 3, True)
    devices = "".join(f"XM{k} B T B B sg13_lv_pmos w=4u l=1u ng=2\n" for k in range(1, 7))
    assert cell.netlist() == (
        ".subckt mos_capacitor_w4_l1_f2_r2_c3_mim T B\n" + devices +
        "XC1 T B cap_cmim w=9.4u l=5.59u\n"
        ".ends mos_capacitor_w4_l1_f2_r2_c3_mim\n"
    )


@pytest.mark.parametrize("mim", [False, True])
def test_one_line_a_unit_and_no_multiplier(mim):
    cell = mos_capacitor(layout(), **UNIT, rows=2, columns=3, mim=mim)
    lines = cell.netlist().splitlines()
    assert sum(line.startswith("XM") for line in lines) == 6
    assert any(line.startswith("XC") for line in lines) is mim
    for line in lines:
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line


# GEOMETRY
@pytest.mark.parametrize("mim", [False, True])
def test_ports(mim):
    cell = mos_capacitor(layout(), **UNIT, rows=2, columns=2, mim=mim)
    assert cell.pins == ["T", "B"]
    top, bottom = cell.port("T"), cell.port("B")
    assert (top.layer, bottom.layer) == ("TopMetal1", "Metal5")
    assert not (region(cell, "TopMetal1") & db.Region(top.box.to_itype(0.001))).is_empty()
    assert not (region(cell, "Metal5") & db.Region(bottom.box.to_itype(0.001))).is_empty()
    # pump_core lands the top plate from below at its left edge, as on a cap_array
    assert top.box.left == pytest.approx(cell.bbox().left)
    assert top.box.bottom <= cell.bbox().bottom + 0.5


@pytest.mark.parametrize("rows, columns", [(1, 1), (2, 3)])
def test_gate_area_and_capacitance(rows, columns):
    cell = mos_capacitor(layout(), **UNIT, rows=rows, columns=columns)
    assert cell.gate_area == pytest.approx(rows * columns * 210.0)
    assert cell.capacitance == pytest.approx(cell.gate_area * 12.24e-3)
    stacked = mos_capacitor(layout(), **UNIT, rows=rows, columns=columns, mim=True)
    assert stacked.gate_area == cell.gate_area
    assert stacked.capacitance - cell.capacitance == pytest.approx(stacked.mim_area * 1.5e-3, rel=0.02)


def test_units_share_one_well():
    cell = mos_capacitor(layout(), **UNIT, rows=2, columns=2)
    wells, activ = region(cell, "NWell"), region(cell, "Activ")
    assert wells.count() == 1
    assert (activ - wells).is_empty()
    # one n+ tap strip a row, the Activ outside every pSD
    taps = activ - region(cell, "pSD")
    assert taps.count() == 2


def test_mim_tiles_cover_the_plate():
    cell = mos_capacitor(layout(), **UNIT, rows=6, columns=6, mim=True)
    tiles = [line for line in cell.lines if line.startswith("XC")]
    plate = region(cell, "Metal5").bbox().to_dtype(0.001)
    mim = region(cell, "MIM")
    assert mim.count() == len(tiles) == 2
    assert all(polygon.area() * 1e-6 <= 5625.0 for polygon in mim.each())
    assert mim.space_check(600).is_empty()
    assert (mim - db.Region(plate.enlarged(-0.6, -0.6).to_itype(0.001))).is_empty()


def test_cut_rows_keep_their_pitch():
    # a row whose first cut falls on a half grid step, which once left one TopVia1 space 5 nm short
    positions = geometry.cut_positions(0.42, 2.695, 0.42, 0.42)
    assert [round(second - first, 3) for first, second in zip(positions, positions[1:])] == [0.84, 0.84]


# SIZING TABLES
@pytest.mark.parametrize("table, found", [
    ({"kind": "mim", "unit": 40.8, "rows": 2, "columns": 2}, ("mim", {"unit": 40.8, "rows": 2, "columns": 2})),
    ({"kind": "mos", **UNIT, "rows": 1, "columns": 1}, ("mos", {**UNIT, "rows": 1, "columns": 1, "mim": False})),
    ({"kind": "mos_mim", **UNIT, "rows": 1, "columns": 1}, ("mos_mim", {**UNIT, "rows": 1, "columns": 1, "mim": True})),
])
def test_table_read(table, found):
    assert read(table, "pump_core.flying") == found


@pytest.mark.parametrize("table, message", [
    ({"kind": "nokit", "unit": 40.8, "rows": 2, "columns": 2}, r"pump_core.flying.kind = 'nokit' is outside"),
    ({"unit": 40.8, "rows": 2, "columns": 2}, r"pump_core.flying.kind = missing is outside"),
    ({"kind": "mim", "unit": 40.8, "rows": 2}, r"pump_core.flying.columns is missing"),
    ({"kind": "mos", "unit": 40.8, **UNIT, "rows": 2, "columns": 2}, r"pump_core.flying.unit is not a key of kind mos"),
    ({"kind": "mim", "unit": 40.8, "rows": 2, "columns": 2, "mim": True}, r"pump_core.flying.mim is not a key"),
    (40.8, r"pump_core.flying = 40.8 is outside its limit \(a table with a kind\)"),
])
def test_table_refused(table, message):
    with pytest.raises(ParameterError, match=message):
        read(table, "pump_core.flying")


def test_table_limit_named_with_its_place():
    with pytest.raises(ParameterError, match=r"^reservoir.capacitor: l = 3.5 is outside its limit \(at most 3 um\)"):
        capacitor(layout(), {"kind": "mos", "w": 70.0, "l": 3.5, "fingers": 7, "rows": 1, "columns": 1},
                  "reservoir.capacitor")


# a single unit beside the switches is where C2's landing once met a riser
@pytest.mark.parametrize("columns", [1, 2])
@pytest.mark.parametrize("kind", ["mos", "mos_mim"])
def test_cells_take_each_kind(kind, columns):
    sizes = copy.deepcopy(design.load())
    sizes["pump_core"]["flying"] = {"kind": kind, **UNIT, "rows": 1, "columns": columns}
    sizes["reservoir"]["capacitor"] = {"kind": kind, **UNIT, "rows": 2, "columns": 2}
    suffix = "_mim" if kind == "mos_mim" else ""
    core = pump_core(layout(), sizes).netlist()
    assert f"XC1 N1 A mos_capacitor_w70_l3_f7_r1_c{columns}{suffix}\n" in core
    assert f"XC2 N2 B mos_capacitor_w70_l3_f7_r1_c{columns}{suffix}\n" in core
    tank = reservoir(layout(), sizes)
    assert f"XC VNEG VSS mos_capacitor_w70_l3_f7_r2_c2{suffix}\n" in tank.netlist()
    assert tank.capacitance > 4 * 210.0 * 12e-3


# the schematic composition draws pump_core and the reservoir into one layout
@pytest.mark.parametrize("kind", ["mim", "mos", "mos_mim"])
def test_same_table_for_flying_and_reservoir(kind):
    table = {"kind": "mim", "unit": 40.8} if kind == "mim" else {"kind": kind, **UNIT}
    sizes = copy.deepcopy(design.load())
    sizes["pump_core"]["flying"] = {**table, "rows": 1, "columns": 1}
    sizes["reservoir"]["capacitor"] = {**table, "rows": 1, "columns": 1}
    netlist = charge_pump_conventional(layout(), sizes).netlist()
    assert netlist.count(".subckt cap_array_u40p8_r1_c1 " if kind == "mim" else ".subckt mos_capacitor_") == 1
