import copy
import re

import klayout.db as db
import pytest

from pauk import design, layers, pcell
from pauk.cell import ParameterError
from pauk.cells.clock_buffer import SizingError
from pauk.cells.level_shifter import NAME, PINS, PROBED, level_shifter
from pauk.checks import isolation
from test_clock_buffer import subcircuits

# REFERENCE CIRCUIT
# one output, with g the output, low the input that sends it to VNEG and high the one that sends it to VDD;
# MOS rows are name, model, size, D G S B and capacitor rows name, size, T B
OUTPUT = """
PS p pull_up_switch {g}_u {g}_pub VDD VDD
PC p pull_up_cascode {g} VSS {g}_u VDD
UG n pull_up_clamp {g}_u {g}_pub VSS VSS
NC n pull_down_cascode {g} VSS {g}_m VNEG
NS n pull_down_switch {g}_m {g}_nok VNEG VNEG
MG p pull_down_clamp {g}_m {g}_nok VSS VSS
PUNA n high_nmos {g}_pub {high} {g}PU_m VSS
PUNB n high_nmos {g}PU_m {g}_rdy VSS VSS
PUPA p high_pmos {g}_pub {high} VDD VDD
PUPB p high_pmos {g}_pub {g}_rdy VDD VDD
DUN n pull_up_sense_nmos {g}_ulow {g}_u VSS VSS
DUP p pull_up_sense_pmos {g}_ulow {g}_u VDD VDD
RQNA n high_nmos {g}_reqb0 {low} {g}RQ_m VSS
RQNB n high_nmos {g}RQ_m {g}_ulow VSS VSS
RQPA p high_pmos {g}_reqb0 {low} VDD VDD
RQPB p high_pmos {g}_reqb0 {g}_ulow VDD VDD
RIN n driver_nmos {g}_req {g}_reqb0 VSS VSS
RIP p driver_pmos {g}_req {g}_reqb0 VDD VDD
RJN n driver_nmos {g}_reqb {g}_req VSS VSS
RJP p driver_pmos {g}_reqb {g}_req VDD VDD
DP1 p down_pmos {g}D_y1 VSS {g}_req VDD
DN1 n down_nmos {g}D_y1 VSS {g}_x1 VNEG
DP2 p down_pmos {g}D_y2 VSS {g}_reqb VDD
DN2 n down_nmos {g}D_y2 VSS {g}_x2 VNEG
DX1 n down_latch {g}_x1 {g}_x2 VNEG VNEG
DX2 n down_latch {g}_x2 {g}_x1 VNEG VNEG
DK1 p down_pull_up {g}_x1 {g}_x2 VSS VSS
DK2 p down_pull_up {g}_x2 {g}_x1 VSS VSS
L1N n low_nmos {g}_nob {g}_x1 VNEG VNEG
L1P p low_pmos {g}_nob {g}_x1 VSS VSS
L2N n low_nmos {g}_nok {g}_nob VNEG VNEG
L2P p low_pmos {g}_nok {g}_nob VSS VSS
DMN n pull_down_sense_nmos {g}_mhb0 {g}_m VNEG VNEG
DMP p pull_down_sense_pmos {g}_mhb0 {g}_m VSS VSS
L3N n driver_nmos {g}_mh {g}_mhb0 VNEG VNEG
L3P p driver_pmos {g}_mh {g}_mhb0 VSS VSS
L4N n driver_nmos {g}_mhb {g}_mh VNEG VNEG
L4P p driver_pmos {g}_mhb {g}_mh VSS VSS
UN1 n up_nmos {g}U_y1 VSS {g}_mh VNEG
UP1 p up_pmos {g}U_y1 VSS {g}_z1 {g}_z1
UN2 n up_nmos {g}U_y2 VSS {g}_mhb VNEG
UP2 p up_pmos {g}U_y2 VSS {g}_z2 {g}_z2
UZ1 p up_latch {g}_z1 {g}_z2 VDD VDD
UZ2 p up_latch {g}_z2 {g}_z1 VDD VDD
UW1 n up_pull_down {g}_z1 {g}_z2 VSS VSS
UW2 n up_pull_down {g}_z2 {g}_z1 VSS VSS
H1N n high_nmos {g}_rdyb {g}_z1 VSS VSS
H1P p high_pmos {g}_rdyb {g}_z1 VDD VDD
H2N n ready_nmos {g}_rdy {g}_rdyb VSS VSS
H2P p ready_pmos {g}_rdy {g}_rdyb VDD VDD
DY1 down_capacitor {g}D_y1 {g}_req
DX1 down_capacitor {g}_x1 {g}_req
DY2 down_capacitor {g}D_y2 {g}_reqb
DX2 down_capacitor {g}_x2 {g}_reqb
UY1 up_capacitor {g}U_y1 {g}_mh
UZ1 up_capacitor {g}_z1 {g}_mh
UY2 up_capacitor {g}U_y2 {g}_mhb
UZ2 up_capacitor {g}_z2 {g}_mhb
"""
SHARED = """
C1N n high_nmos conb CON VSS VSS
C1P p high_pmos conb CON VDD VDD
C2N n high_nmos conbuf conb VSS VSS
C2P p high_pmos conbuf conb VDD VDD
SBDN n output_nmos SB PG_nok VNEG VNEG
SBDP p output_pmos SB PG_nok VSS VSS
PBDN n output_nmos PB SG_nok VNEG VNEG
PBDP p output_pmos PB SG_nok VSS VSS
"""
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def reference(table):
    """{instance: (model, nets, w, l)} of the circuit that was simulated, with the sizes of the table."""
    rows = [("", row) for row in SHARED.split("\n") if row]
    for g, low, high in (("PG", "conb", "conbuf"), ("SG", "conbuf", "conb")):
        rows += [(g, row.format(g=g, low=low, high=high)) for row in OUTPUT.split("\n") if row]
    found = {}
    for g, row in rows:
        words = row.split()
        if words[1] in MODELS:
            size = table[words[2]]
            found[f"XM{g}{words[0]}"] = (MODELS[words[1]], tuple(words[3:7]), size["w"], size["l"])
        else:
            unit = table[words[1]]
            found[f"XC{g}{words[0]}"] = ("cap_cmim", tuple(words[2:4]), unit, unit)
    return found


def flat(text):
    """{instance: (model, nets, w, l)} of every device under the top subcircuit, named by the instance that holds it."""
    found = subcircuits(text)
    devices = {}

    def visit(name, nets, holder):
        pins, lines = found[name]
        local = dict(zip(pins, nets))
        for line in lines:
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            words = [word for word in words if "=" not in word]
            connected = [local.get(net, net) for net in words[1:-1]]
            if words[-1] in found:
                visit(words[-1], connected, words[0])
            else:
                size = tuple(float(values[key].rstrip("u")) for key in ("w", "l"))
                devices[holder] = (words[-1], tuple(connected), *size)

    visit(NAME, found[NAME][0], None)
    return devices


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def cell(sizes):
    return level_shifter(pcell.new_layout(), sizes)


@pytest.fixture(scope="module")
def gds(cell, tmp_path_factory):
    path = tmp_path_factory.mktemp("level_shifter") / f"{NAME}.gds"
    cell.write_gds(path)
    return path


# SCHEMATIC
def test_pins_in_order(cell):
    assert cell.pins == ["CON", "PG", "PB", "SG", "SB", "VDD", "VSS", "VNEG"]
    assert f".subckt {NAME} CON PG PB SG SB VDD VSS VNEG\n" in cell.netlist()


def test_schematic_is_the_reference(cell, sizes):
    devices = flat(cell.netlist())
    expected = reference(sizes[NAME])
    assert len(devices) == len(expected) == 124
    assert sorted(devices) == sorted(expected)
    for name, (model, nets, w, l) in expected.items():
        assert devices[name] == (model, nets, pytest.approx(w), pytest.approx(l)), name


def test_sizes_come_from_the_file(sizes):
    changed = copy.deepcopy(sizes)
    changed[NAME]["pull_up_cascode"]["w"] = 6.0
    changed[NAME]["up_capacitor"] = 8.0
    before = flat(level_shifter(pcell.new_layout(), sizes).netlist())
    after = flat(level_shifter(pcell.new_layout(), changed).netlist())
    differ = sorted(name for name in before if before[name] != after[name])
    capacitors = [f"XC{g}U{k}" for g in ("PG", "SG") for k in ("Y1", "Z1", "Y2", "Z2")]
    assert differ == sorted(["XMPGPC", "XMSGPC"] + capacitors)
    assert after["XMPGPC"][2] == pytest.approx(6.0)
    assert after["XCSGUZ2"][2:] == (pytest.approx(8.0), pytest.approx(8.0))


# LAYOUT
def test_ports_and_probes_labelled(cell, gds):
    written = db.Layout()
    written.read(str(gds))
    top = written.top_cell()
    labels = {}
    for index in written.layer_indexes():
        if written.get_info(index).datatype == layers.LABEL_DATATYPE:
            for shape in top.shapes(index).each():
                labels[shape.text.string] = written.get_info(index).layer
            for child in top.each_child_cell():
                assert written.cell(child).shapes(index).is_empty()
    assert sorted(labels) == sorted(PINS + PROBED)
    assert set(labels.values()) == {layers.DRAWING["Metal4"][0]}
    for pin in PINS:
        box = cell.port(pin).box
        assert box.left == pytest.approx(cell.boundary.left) or box.right == pytest.approx(cell.boundary.right), pin


def test_isolation_passes(gds):
    report = isolation.check(gds)
    assert report.passed
    assert len(report.isolated) == 28
    assert not report.open_devices


# REFUSALS
@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("down_latch"), f"{NAME}.down_latch is missing from the sizing file"),
    (lambda table: table["up_pmos"].pop("l"), f"{NAME}.up_pmos.l is missing from the sizing file"),
    (lambda table: table.pop("up_capacitor"), f"{NAME}.up_capacitor is missing from the sizing file"),
])
def test_missing_size_refused(sizes, change, message):
    broken = copy.deepcopy(sizes)
    change(broken[NAME])
    target = pcell.new_layout()
    with pytest.raises(SizingError, match=re.escape(message)):
        level_shifter(target, broken)
    assert target.cells() == 0


@pytest.mark.parametrize("change, message", [
    (lambda table: table["high_nmos"].__setitem__("w", "0.5"),
     f"{NAME}.high_nmos: w = '0.5' is outside its limit (a finite number)"),
    (lambda table: table["pull_down_cascode"].__setitem__("w", 8.002),
     f"{NAME}.pull_down_cascode: w = 8.002 is outside its limit (a multiple of 5 nm)"),
    (lambda table: table["up_pull_down"].__setitem__("l", 0.1),
     f"{NAME}.up_pull_down: l = 0.1 is outside its limit (at least 0.13 um)"),
    (lambda table: table.__setitem__("down_capacitor", 1.0),
     f"{NAME}.down_capacitor: unit = 1.0 is outside its limit (at least 1.64 um)"),
])
def test_garbled_size_refused(sizes, change, message):
    broken = copy.deepcopy(sizes)
    change(broken[NAME])
    target = pcell.new_layout()
    with pytest.raises(ParameterError, match=re.escape(message)):
        level_shifter(target, broken)
    assert target.cells() == 0


def test_missing_section_refused(sizes):
    broken = {key: value for key, value in sizes.items() if key != NAME}
    with pytest.raises(SizingError, match=re.escape(f"sizes.{NAME} is missing from the sizing file")):
        level_shifter(pcell.new_layout(), broken)
