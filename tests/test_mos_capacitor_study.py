import importlib.util
import pathlib
import shutil

import pytest

from pauk import spice
from pauk.batch import ReportError
from pauk.primitives import mos_capacitor

HERE = pathlib.Path(__file__).resolve().parent
STUDY = HERE.parent / "studies" / "mos_capacitor"

spec = importlib.util.spec_from_file_location("mos_capacitor_study", STUDY / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture(scope="module")
def rows():
    return study.read(STUDY / "results.csv")


# SECOND SIMULATION AND HAND FIGURE
def test_charge_of_a_step_matches_the_ac_figure(rows, tmp_path):
    deck = study.charge_deck(spice.corner("tt"), -1.08)
    values = spice.simulate(deck, tmp_path / "charge", ("q", "leak_start", "leak_stop"))
    charge = study.charge_capacitance(values) * 1e3 / study.area("unit")
    assert charge == pytest.approx(rows["tt"]["c_unit_1p08"], rel=0.03)
    # the inversion layer and poly depletion leave 60 to 80 % of Cox, which a factor of 2 or a sign would leave
    assert 0.6 < charge / study.oxide_capacitance("tt") < 0.8


def test_ac_deck_reads_a_known_capacitor(tmp_path):
    deck = study.capacitance_deck(spice.corner("tt"), -1.08)
    w, l, ng = study.DEVICES["unit"]
    device = f"XMunit 0 g_unit 0 0 sg13_lv_pmos w={w:g}u l={l:g}u ng={ng}"
    assert device in deck
    values = spice.simulate(deck.replace(device, "Cknown g_unit 0 2.5p"), tmp_path / "known", ("c_unit",))
    assert values["c_unit"] * study.REFERENCE == pytest.approx(2.5e-12, rel=1e-4)


def test_hand_figure_from_the_cards():
    assert study.oxide_capacitance("tt") == pytest.approx(8.8541878128e-12 * 3.9 / 1.9704e-9 * 1e3, rel=1e-6)
    assert study.oxide_capacitance("ss") == pytest.approx(study.oxide_capacitance("tt") / 1.04, rel=1e-6)


def test_primitive_estimate_follows_the_study(rows):
    assert mos_capacitor.GATE_DENSITY * 1e3 == pytest.approx(rows["tt"]["c_unit_1p08"], rel=0.005)


def test_gate_current_leaves_the_gate(rows):
    # the gate sits below its well, so its current flows out into VNEG and is a load
    assert all(row["ig_unit_1p32"] > row["ig_unit_1p08"] > 0 for row in rows.values())
    assert study.extreme(rows, "ig_unit_1p32", largest=True)[0] == "ff_hot"


# BOOKKEEPING
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_extreme_in_both_orders(order):
    values = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    rows = {key: values[key] for key in order}
    assert study.extreme(rows, "x", largest=True) == ("b", 2.0)
    assert study.extreme(rows, "x", largest=False) == ("a", 1.0)


def test_extreme_of_nothing_fails():
    with pytest.raises(ReportError, match="no rows"):
        study.extreme({}, "x", largest=True)


def test_split_recovers_area_and_edge():
    (w1, l1, _), (w2, l2, _) = study.DEVICES["unit"], study.DEVICES["square"]
    unit = (12.0 * w1 * l1 + 0.1 * w1) / (w1 * l1)
    square = (12.0 * w2 * l2 + 0.1 * w2) / (w2 * l2)
    assert study.split(unit, square) == pytest.approx((12.0, 0.1))


def test_leakage_taken_off_the_charge():
    values = {"q": 25e-15 + 2 * 30e-9 * 1e-9, "leak_start": 1e-9, "leak_stop": 3e-9}
    assert study.charge_capacitance(values) == pytest.approx(2.5)


def test_reservoir_load_scales_with_units(rows):
    loads = dict(study.reservoir_load(rows))
    assert loads[36] == pytest.approx(36 * loads[1])
    assert loads[1] == pytest.approx(rows["ff_hot"]["ig_unit_1p32"] * 210.0)


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "results.csv"
    lines = (STUDY / "results.csv").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("ss_hot,")) + "\n")
    with pytest.raises(ReportError, match="no figures for ss_hot"):
        study.read(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "results.csv"
    header, first, *rest = (STUDY / "results.csv").read_text().splitlines()
    fields = first.split(",")
    fields[header.split(",").index("c_unit_1p08")] = "twelve"
    path.write_text("\n".join([header, ",".join(fields), *rest]) + "\n")
    with pytest.raises(ReportError, match="twelve"):
        study.read(path)


def test_missing_cards_fail(tmp_path):
    with pytest.raises(ReportError, match="file not found"):
        study.oxide_capacitance("tt", kit_root=tmp_path)


def test_cards_without_toxo_fail(tmp_path):
    models = tmp_path / study.MODELS
    shutil.copytree(spice.kit_folder() / study.MODELS, models,
                    ignore=lambda folder, names: [name for name in names if name not in ("sg13g2_moslv_parm.lib",
                                                                                           "cornerMOSlv.lib")])
    cards = models / "sg13g2_moslv_parm.lib"
    cards.write_text(cards.read_text().replace("toxo ", "toxz "))
    with pytest.raises(ReportError, match="sets no toxo"):
        study.oxide_capacitance("tt", kit_root=tmp_path)
    with pytest.raises(ReportError, match="no section mos_nokit"):
        study.oxide_capacitance("nokit")
