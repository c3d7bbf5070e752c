import copy
import re

import klayout.db as db
import pytest

from pauk import design, layers, pcell
from pauk.cell import ParameterError
from pauk.cells.clock_buffer import PINS, SizingError
from pauk.cells.clock_buffer_recycling import clock_buffer_recycling
from test_clock_buffer import flat_count, instances, lines_of, mos_name, unit_name

NAME = "clock_buffer_recycling"


@pytest.fixture(scope="module")
def sizes():
    return design.load()


@pytest.fixture(scope="module")
def cell(sizes):
    return clock_buffer_recycling(pcell.new_layout(), sizes)


@pytest.fixture(scope="module")
def lines(cell):
    return set(cell.netlist().split(f".subckt {NAME} ")[1].splitlines())


# NETLIST
def test_pins_in_order(cell):
    assert cell.pins == PINS
    assert cell.netlist().splitlines()[-1] == f".ends {NAME}"
    assert f".subckt {NAME} CLK A B RELEASE VNEG VDD VSS\n" in cell.netlist()


def test_device_count(cell, sizes):
    detector = sizes["clock_buffer"]["detector"]
    vneg = sum(detector["divider_vneg"]) + 2 * len(lines_of(cell, unit_name(detector["unit"])))
    vdd = sum(detector["divider_vdd"]) + 2 * len(lines_of(cell, unit_name(detector["unit_vdd"])))
    units = vneg * detector["unit"]["segments"] + vdd * detector["unit_vdd"]["segments"]
    counts = flat_count(cell.netlist(), NAME)
    # chains: 8 of each kind up to a2 and b2, 16 in the logic, 4 in the last stages and S3;
    # the detector adds 7 NMOS, and 9 PMOS with the pair's four fingers
    assert counts == {"sg13_lv_nmos": 36, "sg13_lv_pmos": 38, "rppd": 4 + units, "cap_cmim": 2}


def test_no_multiplier(cell):
    for line in cell.netlist().splitlines():
        assert not re.search(r"\bm=", line), line


def test_conventional_part(cell, lines, sizes):
    table = sizes[NAME]
    split, stage, soft = table["split"], table["stages"][0], table["soft_gate"]
    assert f"XMA0SN a1 CLK VSS VSS {mos_name('nmos', split, 'n')}" in lines
    assert f"XMB0SN b1 VDD CLK VSS {mos_name('nmos', split, 'n')}" in lines
    assert f"XMB0SP b1 VSS CLK VDD {mos_name('pmos', split, 'p')}" in lines
    for own, other in (("a", "b"), ("b", "a")):
        name = own.upper()
        assert f"XM{name}1SN {own}2 {own}1 VSS VSS {mos_name('nmos', stage, 'n')}" in lines
        for level, cross in enumerate(table["cross"]):
            assert f"XM{name}{level}XP {other}{level + 1} {own}{level + 1} VDD VDD {mos_name('pmos', cross, 'p')}" in lines
        assert f"XM{name}3XN {name} RELEASE {own}4 VSS {mos_name('nmos', soft, 'n')}" in lines
        assert f"XM{name}3XP {name} SOFT {own}4 VDD {mos_name('pmos', soft, 'p')}" in lines
        assert any(line.startswith(f"XR{name} {own}4 {name} VSS resistor_") for line in lines)
    removed = [line for line in lines if re.match(r"XM[AB]2[SX]", line)]
    assert removed == []


def test_delay_and_gates(cell, lines, sizes):
    table = sizes[NAME]
    first, second = table["delay_inverters"]
    nand, nor, last = table["nand"], table["nor"], table["last"]
    resistor = unit_name({**table["delay_resistor"], "segments": 1})
    for own in ("a", "b"):
        name = own.upper()
        expected = [
            f"XR{name}D {own}2 {own}dc VSS {resistor}",
            f"XC{name}D {own}dc VSS cap_array_u{table['delay_capacitor']:g}_r1_c1",
            f"XM{name}D1N {own}db {own}dc VSS VSS {mos_name('nmos', first, 'n')}",
            f"XM{name}D1P {own}db {own}dc VDD VDD {mos_name('pmos', first, 'p')}",
            f"XM{name}D2N {own}d {own}db VSS VSS {mos_name('nmos', second, 'n')}",
            f"XM{name}D2P {own}d {own}db VDD VDD {mos_name('pmos', second, 'p')}",
            f"XM{name}NANDP1 pg{own} {own}2 VDD VDD {mos_name('pmos', nand, 'p')}",
            f"XM{name}NANDP2 pg{own} {own}d VDD VDD {mos_name('pmos', nand, 'p')}",
            f"XM{name}NANDN1 pg{own} {own}2 {own}m VSS {mos_name('nmos', nand, 'n')}",
            f"XM{name}NANDN2 {own}m {own}d VSS VSS {mos_name('nmos', nand, 'n')}",
            f"XM{name}NORN1 ng{own} {own}2 VSS VSS {mos_name('nmos', nor, 'n')}",
            f"XM{name}NORN2 ng{own} {own}d VSS VSS {mos_name('nmos', nor, 'n')}",
            f"XM{name}NORP1 ng{own} {own}2 {own}q VDD {mos_name('pmos', nor, 'p')}",
            f"XM{name}NORP2 {own}q {own}d VDD VDD {mos_name('pmos', nor, 'p')}",
            f"XM{name}3SN {own}4 ng{own} VSS VSS {mos_name('nmos', last, 'n')}",
            f"XM{name}3SP {own}4 pg{own} VDD VDD {mos_name('pmos', last, 'p')}",
        ]
        for line in expected:
            assert line in lines


def test_shared_devices(cell, lines, sizes):
    table = sizes[NAME]
    enable, s3 = table["enable"], table["s3"]
    n, p = mos_name("nmos", enable, "n"), mos_name("pmos", enable, "p")
    expected = [
        f"XMENN1 en nga VSS VSS {n}", f"XMENN2 en ngb VSS VSS {n}",
        f"XMENP1 en nga eq VDD {p}", f"XMENP2 eq ngb VDD VDD {p}",
        f"XMENBP1 enb pga VDD VDD {p}", f"XMENBP2 enb pgb VDD VDD {p}",
        f"XMENBN1 enb pga em VSS {n}", f"XMENBN2 em pgb VSS VSS {n}",
        f"XMS3N a4 en b4 VSS {mos_name('nmos', s3, 'n')}",
        f"XMS3P a4 enb b4 VDD {mos_name('pmos', s3, 'p')}",
    ]
    for line in expected:
        assert line in lines


def test_s3_off_the_outputs(lines):
    # the charge that S3 shares at each edge must pass the soft-start resistors, so it never touches A or B
    s3 = [line.split() for line in lines if line.startswith("XMS3")]
    assert len(s3) == 2
    for _, drain, gate, source, _, _ in s3:
        assert (drain, source) == ("a4", "b4")
        assert not {drain, gate, source} & {"A", "B"}


def test_detector_shared(lines):
    for name in ("XMTAIL", "XMPAIR", "XMHYST", "XMMIRROR", "XMGAIN", "XMLOAD", "XMINV0N", "XMINV2P"):
        assert any(line.startswith(name + " ") for line in lines), name
    assert any(line.startswith("XRDIVN1 ") for line in lines)
    assert any(line.startswith("XRDIVP1 ") for line in lines)


# LAYOUT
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
    middle = [box for box in chain if box[1] < 0 < box[3]]
    # per side: two slices of two inverters or an inverter and a pass gate, eight logic columns with the delay
    # resistor and capacitor, the last stage, the soft-start gate and its resistor
    assert len(left) == len(right) == 31
    assert left == right
    assert len(middle) == 2
    for name, x1, low, x2, high in middle:
        assert x1 == pytest.approx(-x2)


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


# S3 AND THE DELAY RESISTOR ACROSS THE OPTIMISER'S BOX
# one NMOS finger at s3_scale 0.25 puts the drain past the source bar, and three fingers at 1.5 end in a drain;
# two PMOS fingers at 0.25 give a gate bar shorter than the ENB riser's offset
NARROW = [
    pytest.param({"n": 2.5, "p": 7.5, "n_fingers": 1, "p_fingers": 2}, id="s3_one_finger"),
    pytest.param({"n": 15.0, "p": 45.0, "n_fingers": 3, "p_fingers": 9}, id="s3_three_fingers"),
]
CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


@pytest.fixture(scope="module", params=[pytest.param(None, id="s3_design")] + NARROW)
def resized(request, sizes):
    changed = copy.deepcopy(sizes)
    if request.param is not None:
        changed[NAME]["s3"] = request.param
    return clock_buffer_recycling(pcell.new_layout(), changed), changed[NAME]["s3"]


class Wiring:
    """Nets of the flattened metal alone, so that every device stands open between its terminals."""

    def __init__(self, cell):
        layout = db.Layout()
        layout.dbu = cell.layout.dbu
        top = layout.create_cell(cell.name)
        top.copy_tree(cell.cell)
        top.flatten(True)
        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.extraction.make_layer(layers.index(layout, name), name) for name in CONDUCTORS}
        for name in CONDUCTORS:
            self.extraction.connect(self.layers[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.extraction.connect(self.layers[lower], self.layers[upper])
        self.extraction.extract_netlist()

    def net(self, layer, box):
        found = self.extraction.probe_net(self.layers[layer], box.center())
        assert found is not None, f"no {layer} at {box}"
        return found.cluster_id


@pytest.fixture(scope="module")
def wiring(resized):
    return Wiring(resized[0])


def region(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, layer))).merged()


def s3_port(cell, kind, size, pin):
    """A port of S3's NMOS or PMOS, placed on the axis."""
    name = mos_name(kind, size, kind[0])
    for instance in cell.cell.each_inst():
        box = instance.dbbox()
        if instance.cell.name == name and box.left < 0 < box.right:
            return instance.dcplx_trans * cell.children[name].port(pin).box
    raise AssertionError(f"no {name} on the axis")


def soft_source(cell, name, kind):
    """The source bar of a soft-start gate, on a4 or b4."""
    chains = cell.chains
    return chains.halves[name].real(chains.placed[name, 3]["X" + kind[0].upper()].port("S"))


def test_s3_drain_and_source_apart(resized, wiring):
    cell, size = resized
    outputs = {wiring.net("Metal3", cell.port(pin).box) for pin in ("A", "B")}
    for kind in ("nmos", "pmos"):
        a4, b4 = (wiring.net("Metal2", soft_source(cell, name, kind)) for name in ("A", "B"))
        assert wiring.net("Metal2", s3_port(cell, kind, size, "D")) == a4
        assert wiring.net("Metal2", s3_port(cell, kind, size, "S")) == b4
        assert len({a4, b4} | outputs) == 4


def test_s3_gates_under_their_risers(resized, wiring):
    cell, size = resized
    metal, cuts = region(cell, "Metal2"), region(cell, "Via2")
    gates = set()
    for kind in ("nmos", "pmos"):
        port = s3_port(cell, kind, size, "G")
        gate = db.Region(port.to_itype(0.001))
        landed = cuts.interacting(metal.interacting(gate))
        assert not landed.is_empty()
        assert (landed.sized(50) - metal).is_empty()
        gates.add(wiring.net("Metal2", port))
    others = {wiring.net("Metal2", s3_port(cell, kind, size, pin)) for kind in ("nmos", "pmos") for pin in "DS"}
    assert len(gates) == 2 and not gates & others


# the delay resistor's near head lands within a cut pitch of the a2 landing on the trunk at these lengths
@pytest.mark.parametrize("length", [4.5, 5.0, 5.5])
def test_delay_head_beside_a2_landing(sizes, length):
    changed = copy.deepcopy(sizes)
    changed[NAME]["delay_resistor"]["l"] = length
    cell = clock_buffer_recycling(pcell.new_layout(), changed)
    cuts = region(cell, "Via2")
    assert all(polygon.bbox().width() == polygon.bbox().height() == 190 for polygon in cuts.each())
    assert cuts.space_check(220).is_empty()
    assert region(cell, "Metal2").space_check(210).is_empty()
    line = next(line for line in cell.netlist().splitlines() if line.startswith("XRBD "))
    assert line == f"XRBD b2 bdc VSS {unit_name({'w': 0.5, 'l': length, 'segments': 1})}"


def test_labels_in_top_cell_only(cell, tmp_path):
    path = tmp_path / f"{NAME}.gds"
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
def refused(sizes, change, table=NAME):
    broken = copy.deepcopy(sizes)
    change(broken[table])
    return broken, pcell.new_layout()


@pytest.mark.parametrize("change, message", [
    (lambda table: table["nand"].pop("p"), f"{NAME}.nand.p is missing from the sizing file"),
    (lambda table: table.pop("delay_capacitor"), f"{NAME}.delay_capacitor is missing from the sizing file"),
    (lambda table: table["delay_resistor"].pop("l"), f"{NAME}.delay_resistor.l is missing from the sizing file"),
    (lambda table: table.pop("s3"), f"{NAME}.s3 is missing from the sizing file"),
])
def test_missing_key_refused(sizes, change, message):
    broken, target = refused(sizes, change)
    with pytest.raises(SizingError, match=re.escape(message)):
        clock_buffer_recycling(target, broken)
    assert target.cells() == 0


def test_missing_detector_refused(sizes):
    broken, target = refused(sizes, lambda table: table.pop("detector"), "clock_buffer")
    with pytest.raises(SizingError, match=re.escape("clock_buffer.detector is missing")):
        clock_buffer_recycling(target, broken)
    assert target.cells() == 0


@pytest.mark.parametrize("change, message", [
    (lambda table: table.__setitem__("delay_capacitor", "2.0"),
     f"{NAME}.delay_capacitor: unit = '2.0' is outside its limit (a finite number)"),
    (lambda table: table.__setitem__("delay_capacitor", 2.003),
     f"{NAME}.delay_capacitor: unit = 2.003 is outside its limit (a multiple of 5 nm)"),
    (lambda table: table["delay_resistor"].__setitem__("l", 10.002),
     f"{NAME}.delay_resistor: l = 10.002 is outside its limit (a multiple of 5 nm)"),
    (lambda table: table["enable"].__setitem__("n", True), f"{NAME}.enable: w = True is outside its limit"),
    (lambda table: table["s3"].__setitem__("p_fingers", 7), f"{NAME}.s3: w / fingers"),
    (lambda table: table["delay_inverters"][1].__setitem__("p", 2.001), f"{NAME}.delay_inverters[1]: w = 2.001"),
    (lambda table: table.__setitem__("stages", []), f"{NAME}.stages = [] is outside its limit (a list of 1)"),
    (lambda table: table["cross"].pop(), f"{NAME}.cross = "),
])
def test_malformed_sizes_refused(sizes, change, message):
    broken, target = refused(sizes, change)
    with pytest.raises(ParameterError, match=re.escape(message)):
        clock_buffer_recycling(target, broken)
    assert target.cells() == 0
