import copy
import itertools
import re

import klayout.db as db
import pytest

from pauk import design, layers, pcell
from pauk.cell import ParameterError, number_name
from pauk.cells.clock_buffer import PINS, SizingError, clock_buffer
from pauk.primitives.mos import cell_name


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def cell(sizes):
    return clock_buffer(pcell.new_layout(), sizes)


def subcircuits(text):
    found = {}
    for block in re.findall(r"\.subckt (\S+) ([^\n]*)\n(.*?)\.ends", text, re.S):
        found[block[0]] = (block[1].split(), [line for line in block[2].splitlines() if line])
    return found


def flat_count(text, top):
    """Devices of each model under the top subcircuit, every instance expanded."""
    found = subcircuits(text)
    counts = {}

    def visit(name, times):
        for line in found[name][1]:
            words = [word for word in line.split() if "=" not in word]
            child = words[-1]
            if child in found:
                visit(child, times)
            else:
                counts[child] = counts.get(child, 0) + times

    visit(top, 1)
    return counts


def instances(cell):
    boxes = []
    for instance in cell.cell.each_inst():
        box = instance.dbbox()
        boxes.append((instance.cell.name, round(box.left, 3), round(box.bottom, 3), round(box.right, 3),
                      round(box.top, 3)))
    return boxes


def unit_name(unit):
    return f"resistor_w{number_name(unit['w'])}_l{number_name(unit['l'])}_s{unit['segments']}"


def lines_of(cell, name):
    """Instance boxes of one cell, grouped into the lines they stand in: rows of equal bottom, or one column."""
    boxes = [box[1:] for box in instances(cell) if box[0] == name]
    if len({box[0] for box in boxes}) == 1:
        return [sorted(boxes, key=lambda box: box[1])]
    return [sorted(line) for _, line in itertools.groupby(sorted(boxes, key=lambda box: box[1]), lambda box: box[1])]


# NETLIST
def test_pins_in_order(cell):
    assert cell.pins == ["CLK", "A", "B", "RELEASE", "VNEG", "VDD", "VSS"]
    assert cell.netlist().splitlines()[-1] == ".ends clock_buffer"
    assert ".subckt clock_buffer CLK A B RELEASE VNEG VDD VSS\n" in cell.netlist()


def test_device_count(cell, sizes):
    detector = sizes["clock_buffer"]["detector"]
    # a dummy at both ends of every line of units
    vneg = sum(detector["divider_vneg"]) + 2 * len(lines_of(cell, unit_name(detector["unit"])))
    vdd = sum(detector["divider_vdd"]) + 2 * len(lines_of(cell, unit_name(detector["unit_vdd"])))
    units = vneg * detector["unit"]["segments"] + vdd * detector["unit_vdd"]["segments"]
    counts = flat_count(cell.netlist(), "clock_buffer")
    # 16 of each kind in the chains; the detector adds 7 NMOS, and 9 PMOS with the pair's four fingers
    assert counts == {"sg13_lv_nmos": 23, "sg13_lv_pmos": 25, "rppd": 2 + units}


def test_no_multiplier(cell):
    for line in cell.netlist().splitlines():
        assert not re.search(r"\bm=", line), line


def mos_name(kind, size, key):
    w = size[key]
    fingers = size.get(f"{key}_fingers", 1)
    return cell_name(kind, w, size.get("l", 0.13), fingers, True)


def test_chain_connections(cell, sizes):
    table = sizes["clock_buffer"]
    split, last, cross, soft = table["split"], table["stages"][2], table["cross"][2], table["soft_gate"]
    lines = set(cell.netlist().split(".subckt clock_buffer ")[1].splitlines())
    assert f"XMA0SN a1 CLK VSS VSS {mos_name('nmos', split, 'n')}" in lines
    assert f"XMB0SN b1 VDD CLK VSS {mos_name('nmos', split, 'n')}" in lines
    assert f"XMB0SP b1 VSS CLK VDD {mos_name('pmos', split, 'p')}" in lines
    for own, other in (("a", "b"), ("b", "a")):
        name = own.upper()
        assert f"XM{name}3SN {own}4 {own}3 VSS VSS {mos_name('nmos', last, 'n')}" in lines
        assert f"XM{name}2XP {other}3 {own}3 VDD VDD {mos_name('pmos', cross, 'p')}" in lines
        assert f"XM{name}3XN {name} RELEASE {own}4 VSS {mos_name('nmos', soft, 'n')}" in lines
        assert f"XM{name}3XP {name} SOFT {own}4 VDD {mos_name('pmos', soft, 'p')}" in lines
        assert any(line.startswith(f"XR{name} {own}4 {name} VSS resistor_") for line in lines)


def string_lines(cell, name):
    return [line.split() for line in cell.netlist().splitlines() if line.startswith(f"XRDIV{name}")]


@pytest.mark.parametrize("name, key, nets", [
    ("N", "divider_vneg", ["VDD", "X", "VNEG"]),
    ("P", "divider_vdd", ["VDD", "Y", "H", "VSS"]),
])
def test_divider_strings(cell, sizes, name, key, nets):
    detector = sizes["clock_buffer"]["detector"]
    lines = string_lines(cell, name)
    assert len(lines) == sum(detector[key])
    for before, after in zip(lines, lines[1:]):
        assert before[2] == after[1]
    nodes = [lines[0][1]] + [line[2] for line in lines]
    if nodes[0] != nets[0]:
        nodes.reverse()
    named = {k: node for k, node in enumerate(nodes) if not node.startswith("DIV")}
    assert named == dict(zip(itertools.accumulate(detector[key], initial=0), nets))


@pytest.mark.parametrize("name, key", [("N", "unit"), ("P", "unit_vdd")])
def test_divider_unit_types(cell, sizes, name, key):
    unit = sizes["clock_buffer"]["detector"][key]
    lines = [line for line in cell.netlist().splitlines() if re.match(rf"XR(DIV|DUMMY){name}\d", line)]
    assert {line.split()[-1] for line in lines} == {unit_name(unit)}
    dummies = [line for line in lines if line.startswith(f"XRDUMMY{name}")]
    assert all(line.split()[1:4] == ["VSS"] * 3 for line in dummies)
    assert len(dummies) == 2 * len(lines_of(cell, unit_name(unit)))


# LAYOUT
def test_divider_units_side_by_side(cell, sizes):
    detector = sizes["clock_buffer"]["detector"]
    assert unit_name(detector["unit"]) != unit_name(detector["unit_vdd"])
    for key in ("unit", "unit_vdd"):
        name = unit_name(detector[key])
        placed = [instance for instance in cell.cell.each_inst() if instance.cell.name == name]
        assert len({instance.dtrans.rot for instance in placed}) == 1
        lines = lines_of(cell, name)
        steps = set()
        for line in lines:
            along = 1 if len({box[0] for box in line}) == 1 else 0
            steps |= {round(b[along] - a[along], 3) for a, b in zip(line, line[1:])}
        assert len(steps) == 1
        assert len({line[0][0] for line in lines}) == 1


def test_ring_around_everything(cell):
    rings = [instance for instance in cell.cell.each_inst() if instance.cell.name.startswith("guard_ring_substrate")]
    assert len(rings) == 1
    ring = rings[0].dbbox()
    for instance in cell.cell.each_inst():
        assert ring.contains(instance.dbbox().p1) and ring.contains(instance.dbbox().p2), instance.cell.name
    assert "XRING VSS " in cell.netlist()


def test_chains_are_mirror_images(cell, sizes):
    detector = sizes["clock_buffer"]["detector"]
    divider = {unit_name(detector["unit"]), unit_name(detector["unit_vdd"])}
    bottom = cell.chains.slices[0].vss[0]
    chain = [box for box in instances(cell)
             if box[2] >= bottom and box[0] not in divider and not box[0].startswith("guard_ring")]
    left = sorted((name, -right, low, -left_, high) for name, left_, low, right, high in chain if right <= 0)
    right = sorted(box for box in chain if box[1] >= 0)
    # four slices of two inverters, or of an inverter and a pass gate, and the soft-start resistor
    assert len(left) == len(chain) - len(right) == 17
    assert left == right


def test_ports_on_their_sides(cell):
    outline = cell.boundary
    assert set(cell.ports) == set(PINS)
    for pin in ("A", "B"):
        port = cell.port(pin)
        assert port.layer == "Metal3" and port.box.top == pytest.approx(outline.top) and port.box.width() >= 2.0
    for pin in ("VNEG", "RELEASE"):
        assert cell.port(pin).box.bottom == pytest.approx(outline.bottom)
    assert cell.port("CLK").box.left == pytest.approx(outline.left)
    for pin in ("VDD", "VSS"):
        box = cell.port(pin).box
        assert (box.left, box.right) == (pytest.approx(outline.left), pytest.approx(outline.right))


def test_labels_in_top_cell_only(cell, tmp_path):
    path = tmp_path / "clock_buffer.gds"
    cell.write_gds(path)
    written = db.Layout()
    written.read(str(path))
    top = written.top_cell()
    labels = set()
    for index in written.layer_indexes():
        if written.get_info(index).datatype == layers.LABEL_DATATYPE:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
            for child in top.each_child_cell():
                assert written.cell(child).shapes(index).is_empty()
    assert labels == set(PINS)


# REFUSALS
def refused(sizes, change):
    broken = copy.deepcopy(sizes)
    change(broken["clock_buffer"])
    target = pcell.new_layout()
    return broken, target


def test_missing_key_refused(sizes):
    broken, target = refused(sizes, lambda table: table["stages"][1].pop("p"))
    with pytest.raises(SizingError, match=re.escape("clock_buffer.stages[1].p is missing from the sizing file")):
        clock_buffer(target, broken)
    assert target.cells() == 0


@pytest.mark.parametrize("change, message", [
    (lambda table: table["detector"].pop("unit_vdd"), "clock_buffer.detector.unit_vdd is missing from the sizing file"),
    (lambda table: table["detector"]["unit_vdd"].pop("segments"),
     "clock_buffer.detector.unit_vdd.segments is missing from the sizing file"),
])
def test_missing_unit_refused(sizes, change, message):
    broken, target = refused(sizes, change)
    with pytest.raises(SizingError, match=re.escape(message)):
        clock_buffer(target, broken)
    assert target.cells() == 0


def test_missing_table_refused(sizes):
    broken, target = refused(sizes, lambda table: table.pop("detector"))
    with pytest.raises(SizingError, match=re.escape("clock_buffer.detector is missing")):
        clock_buffer(target, broken)


@pytest.mark.parametrize("key, counts, index, value", [
    ("divider_vdd", [7, 0, 1], 1, 0),
    ("divider_vneg", [-7, 9], 0, -7),
])
def test_divider_count_refused(sizes, key, counts, index, value):
    broken, target = refused(sizes, lambda table: table["detector"].__setitem__(key, counts))
    expected = f"clock_buffer.detector.{key}[{index}] = {value} is outside its limit (at least 1)"
    with pytest.raises(ParameterError, match=re.escape(expected)):
        clock_buffer(target, broken)
    assert target.cells() == 0


@pytest.mark.parametrize("change, message", [
    (lambda table: table["detector"].__setitem__("divider_vdd", [7, 3]), "divider_vdd = [7, 3] is outside its limit"),
    (lambda table: table["detector"]["unit"].__setitem__("segments", 3), "unit.segments = 3 is outside its limit"),
    (lambda table: table["detector"]["unit_vdd"].__setitem__("segments", 3),
     "clock_buffer.detector.unit_vdd.segments = 3 is outside its limit (an even number)"),
    (lambda table: table["detector"]["unit_vdd"].__setitem__("w", 0.2), "clock_buffer.detector.unit_vdd: w = 0.2"),
    (lambda table: table["stages"][2].__setitem__("n_fingers", 0), "clock_buffer.stages[2]: fingers = 0"),
])
def test_malformed_sizes_refused(sizes, change, message):
    broken, target = refused(sizes, change)
    with pytest.raises(ParameterError, match=re.escape(message)):
        clock_buffer(target, broken)
    assert target.cells() == 0
