import re

import klayout.db as db
import pytest

from pauk import layers, pcell
from pauk.cell import ParameterError
from pauk.primitives.guard_ring import guard_ring, guard_ring_pair, pitch


def layout():
    return pcell.new_layout()


def region(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(layers.index(cell.layout, layer))).merged()


def box(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(0.001))


# LIMITS
@pytest.mark.parametrize("kind, inside, outside, parameter", [
    ("substrate", dict(ring=0.30), dict(ring=0.295), "ring"),
    ("nwell", dict(ring=0.30), dict(ring=0.295), "ring"),
    ("substrate", dict(width=1.0), dict(width=0.995), "width"),
    ("substrate", dict(height=1.0), dict(height=0.995), "height"),
    ("nwell", dict(width=1.10), dict(width=1.095), "width"),
    ("nwell", dict(height=1.10), dict(height=1.095), "height"),
])
def test_guard_ring_limits(kind, inside, outside, parameter):
    guard_ring(layout(), kind, **{"width": 2.0, "height": 2.0, **inside})
    with pytest.raises(ParameterError, match=f"^{parameter} "):
        guard_ring(layout(), kind, **{"width": 2.0, "height": 2.0, **outside})


def test_guard_ring_kind_refused():
    with pytest.raises(ParameterError, match="kind"):
        guard_ring(layout(), "nokit", 2.0, 2.0)


def test_guard_ring_off_grid_refused():
    with pytest.raises(ParameterError, match="5 nm"):
        guard_ring(layout(), "substrate", 2.0025, 2.0)


# GEOMETRY
@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_inner_box_is_clear_of_activ_and_metal(kind):
    cell = guard_ring(layout(), kind, 1.5, 2.0, 0.30)
    inner = box(0, 0, 1.5, 2.0)
    outer = box(-0.30, -0.30, 1.8, 2.3)
    for layer in ("Activ", "Metal1"):
        assert (region(cell, layer) ^ (outer - inner)).is_empty(), layer


def test_tie_implants():
    substrate = guard_ring(layout(), "substrate", 1.0, 1.0, 0.30)
    nwell = guard_ring(layout(), "nwell", 1.10, 1.10, 0.30)
    assert (region(substrate, "pSD") ^ (box(-0.33, -0.33, 1.33, 1.33) - box(0.03, 0.03, 0.97, 0.97))).is_empty()
    assert region(substrate, "NWell").is_empty()
    assert (region(nwell, "NWell") ^ (box(-0.54, -0.54, 1.64, 1.64) - box(0.24, 0.24, 0.86, 0.86))).is_empty()
    assert region(nwell, "pSD").is_empty()


def test_contacts_stay_in_the_ring():
    cell = guard_ring(layout(), "substrate", 3.0, 2.0, 0.30)
    contacts = region(cell, "Cont")
    ring = region(cell, "Activ")
    assert contacts.count() > 8
    assert (contacts - ring.sized(-70)).is_empty()
    assert contacts.space_check(180).count() == 0


# ABUTMENT
def test_pitch_is_width_plus_ring():
    assert pitch(2.0, 0.5) == pytest.approx(2.5)
    assert guard_ring(layout(), "nwell", 2.0, 1.5, 0.30).pitch == pytest.approx(2.3)


@pytest.mark.parametrize("kind, ring", [("substrate", 0.50), ("nwell", 0.30), ("substrate", 0.305)])
def test_abutted_rings_share_one_side(kind, ring):
    pair = guard_ring_pair(layout(), kind, 2.0, 1.5, ring)
    single = pair.single
    step = int(round(pitch(2.0, ring) * 1000))
    shared = box(2.0, -ring, 2.0 + ring, 1.5 + ring)
    for layer in ("Activ", "Metal1", "Cont"):
        first = region(single, layer)
        second = first.moved(step, 0)
        assert ((first & shared) ^ (second & shared)).is_empty(), layer
    overlap = region(single, "Activ") & region(single, "Activ").moved(step, 0)
    assert (overlap ^ shared).is_empty()
    assert region(pair, "Activ").count() == 1


def test_abutted_pair_contacts_keep_their_space():
    pair = guard_ring_pair(layout(), "substrate", 2.0, 1.5, 0.30)
    assert region(pair, "Cont").space_check(180).count() == 0
    assert region(pair, "Via1").space_check(220).count() == 0


# NETLISTS
def test_guard_ring_spice():
    cell = guard_ring(layout(), "substrate", 1.0, 1.0, 0.30)
    assert cell.netlist() == ".subckt guard_ring_substrate_w1_h1_r0p3 VSS\n\n.ends guard_ring_substrate_w1_h1_r0p3\n"
    assert guard_ring(layout(), "nwell", 2.0, 2.0).pins == ["VDD"]


def test_guard_ring_pair_spice():
    text = guard_ring_pair(layout(), "nwell", 2.0, 1.5, 0.30).netlist()
    assert ".subckt guard_ring_pair_nwell_w2_h1p5_r0p3 VDD\n" in text
    assert "XL VDD guard_ring_nwell_w2_h1p5_r0p3" in text
    assert "XR VDD guard_ring_nwell_w2_h1p5_r0p3" in text
    for line in text.splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line), line


def test_guard_ring_writes_labelled_gds(tmp_path):
    cell = guard_ring_pair(layout(), "substrate", 2.0, 1.5)
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    written = db.Layout()
    written.read(str(path))
    texts = db.Texts(written.top_cell().begin_shapes_rec(written.layer(8, layers.LABEL_DATATYPE)))
    assert {text.string for text in texts.each()} == {"VSS"}
