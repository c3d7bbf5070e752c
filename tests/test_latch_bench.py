import concurrent.futures
import pathlib
import re

import pytest

from pauk import latch_bench as latch
from pauk import spice
from pauk.driver_bench import BenchError, values_of

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "latch" / "fake_level_shifter.spice"
CELL = "fake_level_shifter"

VDD = 1.08
# A tenth of the corner's cload, so that the outputs with tens of kOhm in series settle within the
# bench's windows. rload is the corner's.
CLOAD = 0.2e-12
RLOAD = 1e6
# name: parameter changes of the stand-in
VARIANTS = {
    "base": {},
    "under": {"rout_pg": "45.9k"},
    "over": {"rout_pg": "48.9k"},
    "pg_worse": {"rout_pg": "20k", "rout_sg": "10k"},
    "sg_worse": {"rout_pg": "10k", "rout_sg": "20k"},
    "stuck": {"hold_pg_z1": "1e15"},
    "moving": {"cextra_sg": "1n"},
    "study": {},
}


def stand_in(folder, changes):
    text = NETLIST.read_text()
    for key, value in changes.items():
        text = re.sub(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    return netlist


def fake(name, folder):
    netlist = stand_in(folder, VARIANTS[name])
    try:
        if name == "study":
            return latch.study(netlist, folder, "tt", 1.32, -1.25, cell=CELL)
        header = latch.write_header(folder / "header.spice", "tt", VDD, CLOAD, RLOAD)
        return latch.run(CELL, folder / "run", header, netlist, VDD)
    except BenchError as error:
        return str(error)


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("latch")


@pytest.fixture(scope="module")
def runs(root):
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = pool.map(fake, VARIANTS, [root / name for name in VARIANTS])
        return dict(zip(VARIANTS, outcomes))


# HAND CALCULATIONS
def test_rail_error_against_on_resistance(runs, tmp_path):
    # PG at VNEG carries |VNEG| / rload through its pull-down, whose on-resistance comes from a DC
    # run of the same device with its gate at VSS and 1 mV across it
    folder = spice.run_folder(tmp_path / "ron")
    header = latch.write_header(tmp_path / "header.spice", "tt", VDD, CLOAD, RLOAD)
    (folder / "ron.sp").write_text("\n".join([
        "pull-down of PG",
        f".include {header}",
        f"VS s 0 {latch.VNEG_HELD:g}",
        f"VD d 0 {latch.VNEG_HELD + 1e-3:g}",
        "XM d 0 s s sg13_lv_nmos w=1u l=0.13u",
        ".control",
        "op",
        "let ron = 1e-3/abs(i(vd))",
        'echo "value ron = $&ron"',
        ".endc",
        ".end",
        "",
    ]))
    resistance = values_of(spice.ngspice(folder, "ron.sp", merged=False).stdout)["ron"]
    assert 500 < resistance < 5000
    _, places = runs["base"]
    assert places["rail_errors"]["powerup0_pg"] == pytest.approx(abs(latch.VNEG_HELD) / RLOAD * resistance, rel=0.03)


def test_vneg_charge_against_hand_calculation(runs):
    # each edge takes one output from VDD and one from VSS down to VNEG
    results, _ = runs["base"]
    hand = CLOAD * (VDD + 2 * abs(latch.VNEG_HELD)) * 1e12
    assert results["vneg_charge_rise_pc"] == pytest.approx(hand, rel=0.03)
    assert results["vneg_charge_fall_pc"] == pytest.approx(hand, rel=0.03)


def test_study_at_another_supply_and_vneg(runs):
    # the worst pair is the drain of an output device, VDD on one side and VNEG on the other
    results, places = runs["study"]
    assert results["stress_v"] == pytest.approx(1.32 + 1.25, abs=0.03)
    assert " ds " in places["stress"]


# RAIL ERROR
@pytest.mark.parametrize("name, sign", [("under", -1), ("over", 1)])
def test_rail_error_either_side_of_the_limit(runs, name, sign):
    _, limit = spice.row_bound("rails_mismatch")
    results, places = runs[name]
    assert 0 < sign * (results["rail_error_mv"] - limit) < 3
    assert places["rail_error"].startswith("PG")


@pytest.mark.parametrize("name, worse, better", [("pg_worse", "pg", "sg"), ("sg_worse", "sg", "pg")])
def test_worst_of_unequal_outputs_in_both_orders(runs, name, worse, better):
    results, places = runs[name]
    errors = places["rail_errors"]
    largest = {net: max(value for key, value in errors.items() if key.endswith(f"_{net}")) for net in (worse, better)}
    assert results["rail_error_mv"] == pytest.approx(largest[worse] * 1e3)
    assert largest[worse] > 1.5 * largest[better]
    assert places["rail_error"].startswith(worse.upper())


# FAILING RUNS
def test_preset_that_never_resolves_fails(runs):
    assert runs["stuck"] == ("power-up with CON held at 0: the preset of PG_Z1 never resolves, "
                             "it ends at 1.080 V against 0.000 V")


def test_output_still_moving_fails(runs):
    assert runs["moving"].startswith("power-up with CON held at 0: SG still moves by")


def test_missing_value_fails(root, runs):
    _, devices = latch.circuit(CELL, NETLIST.read_text())
    values = values_of((root / "base" / "run" / "latch.log").read_text())
    del values["rise_sb_before"]
    with pytest.raises(BenchError, match="missing 1 values, first rise_sb_before"):
        latch.figures(values, devices, VDD, latch.VNEG_HELD)


def test_garbled_value_fails(root, runs):
    log = (root / "base" / "run" / "latch.log").read_text()
    garbled, count = re.subn(r"(?m)^value charge_fall = .*$", "value charge_fall = 5.2e-12e", log)
    assert count == 1
    with pytest.raises(BenchError, match="charge_fall reads '5.2e-12e'"):
        values_of(garbled)


def test_failed_simulation_fails(tmp_path):
    netlist = stand_in(tmp_path, {})
    netlist.write_text(netlist.read_text().replace("XPGN pg_o PG_nok VNEG VNEG sg13_lv_nmos",
                                                   "XPGN pg_o PG_nok VNEG VNEG nokit_nmos"))
    header = latch.write_header(tmp_path / "header.spice", "tt", VDD, CLOAD, RLOAD)
    with pytest.raises(BenchError):
        latch.run(CELL, tmp_path / "run", header, netlist, VDD)


def test_netlist_without_a_preset_net_fails(tmp_path):
    netlist = stand_in(tmp_path, {})
    netlist.write_text(re.sub(r"\bPG_z1\b", "PG_zz", netlist.read_text()))
    with pytest.raises(BenchError, match="has no net PG_Z1 to preset"):
        latch.run(CELL, tmp_path / "run", tmp_path / "header.spice", netlist, VDD)


# COMMAND
@pytest.fixture
def environment(monkeypatch, tmp_path):
    netlist = stand_in(tmp_path, {})
    header = latch.write_header(tmp_path / "header.spice", "tt", VDD, CLOAD, RLOAD)
    for name, value in (("NETLIST", netlist), ("HEADER", header), ("DIR", tmp_path), ("VDD", VDD),
                        ("CLOAD", CLOAD), ("RLOAD", RLOAD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return monkeypatch, tmp_path


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_RLOAD"])
def test_missing_environment_fails(environment, capsys, name):
    monkeypatch, _ = environment
    monkeypatch.delenv(name)
    assert latch.main([CELL]) == 1
    assert f"${name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("NETLIST", "netlist not found"), ("HEADER", "header not found")])
def test_missing_file_fails(environment, capsys, name, message):
    monkeypatch, folder = environment
    monkeypatch.setenv(f"SIGNOFF_{name}", str(folder / "missing.spice"))
    assert latch.main([CELL]) == 1
    assert message in capsys.readouterr().err


def test_garbled_supply_fails(environment, capsys):
    monkeypatch, _ = environment
    monkeypatch.setenv("SIGNOFF_VDD", "1.08V")
    assert latch.main([CELL]) == 1
    assert "$SIGNOFF_VDD reads '1.08V'" in capsys.readouterr().err
