import concurrent.futures
import pathlib
import re

import pytest

from pauk import driver_bench as driver

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "driver"

VDD = 1.2
# name: parameter changes of the stand-in pump, iload
VARIANTS = {
    "base": ({}, 20e-6),
    "swapped": ({}, 20e-6),
    "b_late": ({"delay_b": "10k"}, 20e-6),
    "a_late": ({"delay_a": "10k"}, 20e-6),
    "slow": ({"flying": "0.1p"}, 0.1e-6),
    "dead": ({"flying": "1e-18"}, 20e-6),
    "overshoot": ({"push": "60u"}, 20e-6),
}


def fake(name, folder):
    changes, iload = VARIANTS[name]
    text = (CASES / "fake_pump.spice").read_text()
    for key, value in changes.items():
        text = re.sub(rf"\b{key}=\S+", f"{key}={value}", text, count=1)
    if name == "swapped":
        lines = text.splitlines()
        first = next(number for number, line in enumerate(lines) if line.startswith("XMP"))
        lines[first], lines[first + 1] = lines[first + 1], lines[first]
        text = "\n".join(lines) + "\n"
    folder.mkdir(parents=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    header = driver.write_header(folder / "header.spice", "tt", VDD)
    try:
        return driver.run("fake_pump", folder / "run", header, netlist, VDD, iload)
    except driver.BenchError as error:
        return str(error)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("driver")
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        outcomes = pool.map(fake, VARIANTS, [root / name for name in VARIANTS])
        return dict(zip(VARIANTS, outcomes))


# HAND CALCULATION
@pytest.mark.parametrize("name", ["base", "swapped"])
def test_stress_and_junction_against_hand_calculation(runs, name):
    # MP: drain N1 at 0.3 V, gate N2 at -1.1 V, source and n-well at 0 V, so VGD = 1.4 V is the largest
    # pair of the deck and the p+ drain sits 0.3 V above its n-well. MN holds its n+ above its p-well.
    results, places = runs[name]
    assert results["stress_v"] == pytest.approx(1.4, abs=1e-3)
    assert results["junction_v"] == pytest.approx(0.3, abs=1e-3)
    assert places["stress"].startswith("xdut.xpump.xmp gd")
    assert places["junction"].startswith("xdut.xpump.xmp d")


def test_matched_paths_show_little_skew(runs):
    results, _ = runs["base"]
    assert results["skew_first_ps"] < 30
    assert results["skew_settled_ps"] < 40


# SKEW
@pytest.mark.parametrize("name", ["b_late", "a_late"])
def test_deliberate_skew_shows_both_ways(runs, name):
    # 10 kOhm into 20 fF and the next gate delays one path by about 200 ps
    results, _ = runs[name]
    assert results["skew_first_ps"] > 120
    assert results["skew_settled_ps"] > 120


# START-UP AND STOP
def test_slow_pump_fails(runs):
    assert "has not settled" in runs["slow"]


def test_dead_pump_fails(runs):
    assert "the pump is dead" in runs["dead"]


def test_load_that_overshoots_in_the_stop_is_refused(runs):
    assert runs["overshoot"].startswith("stop: the load drives VNEG to")


# PICKING THE WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(order):
    values = dict(list({"stress_startup_0_gs": 1.2, "stress_settled_1_gd": 1.5, "junction_stop_0_d": 0.3}.items())[::order])
    assert driver.worst(values, "stress_") == (1.5, "stress_settled_1_gd")
    assert driver.worst(values, "junction_") == (0.3, "junction_stop_0_d")


def test_worst_without_figures_fails():
    with pytest.raises(driver.BenchError, match="no stress_ figure"):
        driver.worst({"junction_stop_0_d": 0.3}, "stress_")


# RESULTS
def test_garbled_value_fails():
    with pytest.raises(driver.BenchError, match="vneg_v reads"):
        driver.values_of("value vneg_v = -1.0x\n")


def test_value_printed_twice_fails():
    with pytest.raises(driver.BenchError, match="twice"):
        driver.values_of("value vneg_v = -1.0\nvalue vneg_v = -1.1\n")


def test_missing_value_fails():
    device = driver.Device("xdut.xpump.xmp", "pmos", dict(zip("dgsb", ["n1", "n2", "vss", "vss"])), True)
    values = {name: 0.0 for name in driver.expected([device])}
    del values["ripple_v"]
    with pytest.raises(driver.BenchError, match="missing 1 values, first ripple_v"):
        driver.figures(values, [device])


def test_failed_run_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "fake_pump.spice").read_text().replace("XA1 CLK a1 VDD VSS inverter",
                                                                       "XA1 CLK a1 VDD VSS nokit_inverter"))
    header = driver.write_header(tmp_path / "header.spice", "tt", VDD)
    with pytest.raises(driver.BenchError):
        driver.run("fake_pump", tmp_path / "run", header, netlist, VDD, 20e-6)


# NETLIST
def test_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "fake_pump.spice").read_text().replace("XPUMP A B", "* XPUMP A B"))
    with pytest.raises(driver.BenchError, match="0 instances of pump_core"):
        driver.run("fake_pump", tmp_path / "run", tmp_path / "header.spice", netlist, VDD, 20e-6)


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n", "continuation with nothing before it"),
    (".subckt a x y\nR1 x y 1k\n", "has no .ends"),
    (".ends a\n", ".ends without .subckt"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "inside .subckt a"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(driver.BenchError, match=re.escape(message)):
        driver.read_netlist(text)


def test_device_with_wrong_node_count_fails():
    subcircuits = driver.read_netlist(".subckt top d g s\nXM1 d g s sg13_lv_nmos w=1u l=0.13u\n.ends top\n")
    with pytest.raises(driver.BenchError, match="has 3 nodes, 4 expected"):
        driver.flatten(subcircuits, "top", ["d", "g", "s"])


# ENVIRONMENT
def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert driver.main(["fake_pump"]) == 1
    assert "$SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_garbled_corner_parameter_fails(monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CLOAD", "2e-12")
    monkeypatch.setenv("SIGNOFF_RLOAD", "1e6")
    monkeypatch.setenv("SIGNOFF_ILOAD", "20u")
    assert driver.main(["fake_pump"]) == 1
    assert "$SIGNOFF_ILOAD reads '20u'" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [("5u", 5e-6), ("2.5meg", 2.5e6), ("1e-15", 1e-15), ("3pF", 3e-12),
                                         ("-0.5", -0.5), ("10Meg", 1e7)])
def test_netlist_numbers_with_their_suffixes(text, value):
    assert driver.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "1..2", "{w}"])
def test_garbled_netlist_number_fails(text):
    with pytest.raises(driver.BenchError, match="is not a number"):
        driver.number(text)


# SHORT FORMS
def test_settled_window_alone_against_the_full_bench(runs, tmp_path):
    # the short form starts from a VNEG 5 % off the full bench's and must land within 2 % of its figures
    full, _ = runs["base"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "fake_pump.spice").read_text())
    header = driver.write_header(tmp_path / "header.spice", "tt", VDD)
    short, places = driver.run("fake_pump", tmp_path / "run", header, netlist, VDD, 20e-6, phases=driver.SETTLED,
                               preset=(0.95 * full["vneg_v"], 1e-6))
    assert short["vneg_v"] == pytest.approx(full["vneg_v"], rel=0.02)
    assert short["supply_ua"] == pytest.approx(full["supply_ua"], rel=0.02)
    assert set(short) == {"vneg_v", "supply_ua", "ripple_mv", "stress_v", "junction_v", "skew_settled_ps"}
    assert "settled phase" in places["stress"]


def test_start_up_alone_gives_its_own_figures(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "fake_pump.spice").read_text())
    header = driver.write_header(tmp_path / "header.spice", "tt", VDD)
    results, places = driver.run("fake_pump", tmp_path / "run", header, netlist, VDD, 20e-6, phases=driver.STARTUP)
    assert set(results) == {"startup_us", "stress_v", "junction_v", "skew_first_ps"}
    assert results["stress_v"] == pytest.approx(1.4, abs=1e-3)
    assert 2 <= places["startup_pieces"] <= driver.STARTUP_PIECES


@pytest.mark.parametrize("phases, preset, message", [
    (driver.SETTLED, None, "a preset VNEG"),
    (driver.FULL, (-1.0, 1e-6), "a preset VNEG"),
    (("settled",), None, "not a form of the bench"),
])
def test_a_preset_goes_with_the_preset_phase_only(phases, preset, message):
    device = driver.Device("xdut.xpump.xmp", "pmos", dict(zip("dgsb", ["n1", "n2", "vss", "vss"])), True)
    core = {"n1": "n1", "n2": "n2", "a": "a", "b": "b"}
    with pytest.raises(driver.BenchError, match=message):
        driver.deck("fake_pump", ["clk"], [device], core, VDD, 20e-6, "header", "cells", driver.PERIOD, phases, preset)


def test_pieces_end_where_the_settled_clock_starts():
    # the middle of a low half period, three quarters of a period after a rising edge
    for period in (50e-9, 1 / 7.5e6, 25e-9):
        end = driver.piece_end(3, period)
        assert ((end - driver.FIRST_EDGE) / period) % 1 == pytest.approx(0.75)
        assert driver.preset_stop(1e-6, period) / period == pytest.approx(round(driver.preset_stop(1e-6, period) / period))


def test_a_pause_at_a_piece_is_not_trouble_but_the_step_limit_is():
    assert driver.PAUSE.match("2 : condition met: stop  when time > 2e-06")
    assert driver.PAUSE.match("10: condition met: stop  when time > 6e-06")
    assert not driver.PAUSE.match("3 : condition met: stop  after 3000")
