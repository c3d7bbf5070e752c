import importlib.util
import math
import pathlib

import pytest

from pauk.driver_bench import BenchError, values_of, write_header

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("recycling_time", ROOT / "studies" / "recycling_time" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

# STAND-IN NETLISTS
EXTRACTED = """* clock_buffer_recycling, extracted by Magic
.subckt clock_buffer_recycling CLK A B RELEASE VNEG VDD VSS
X0 a2 adc VSS rppd l=10u w=0.5u b=0
X1 adc VSS cap_cmim l=2u w=2u
X2 bdc b2 VSS rppd l=10u w=0.5u b=0
X3 x VSS VSS rppd l=40u w=0.5u b=0
X4 A en B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 B en A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 A enb B VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X7 a4 pga VDD VDD sg13_lv_pmos w=10u l=0.13u
X8 a4 nga VSS VSS sg13_lv_nmos w=5u l=0.13u
X9 b4 pgb VDD VDD sg13_lv_pmos w=10u l=0.13u
X10 b4 ngb VSS VSS sg13_lv_nmos w=5u l=0.13u
Cw0 A VSS 5e-14
.ends clock_buffer_recycling
"""

SCHEMATIC = """.subckt clock_buffer_recycling CLK A B RELEASE VNEG VDD VSS
XRAD a2 ADC VSS rppd w=0.5u l=10u
XCAD ADC VSS cap_cmim w=2u l=2u
XRBD b2 BDC VSS rppd w=0.5u l=10u
XCBD BDC VSS cap_cmim w=2u l=2u
XS3N A EN B VSS sg13_lv_nmos w=10u l=0.13u
XS3P A ENB B VDD sg13_lv_pmos w=30u l=0.13u
.ends clock_buffer_recycling
"""

# pump_core with MP1 and MN2 as resistors, and the C lines that extraction writes at A
PUMP = """.subckt cap_array T B
XC1 T B cap_cmim w=40.8u l=40.8u
XC2 T B cap_cmim w=40.8u l=40.8u
.ends cap_array
.subckt pump_core A B VNEG VDD VSS N1 N2
RMP N1 VSS 50
RMN N2 VNEG 80
XC1 N1 A cap_array
XC2 N2 B cap_array
Cw0 A B 1e-15
Cw1 A N1 2e-14
Cw2 A N2 7e-16
Cw3 A VSS 6e-14
.ends pump_core
"""

RESERVOIR = """.subckt reservoir VNEG VSS
XC1 VNEG VSS cap_cmim w=40.8u l=40.8u
XC2 VNEG VSS cap_cmim w=40.8u l=40.8u
XC3 VNEG VSS cap_cmim w=40.8u l=40.8u
XC4 VNEG VSS cap_cmim w=40.8u l=40.8u
.ends reservoir
"""

# a buffer whose only capacitance at A, apart from a few small devices, is CA
SMALL_BUFFER = """.subckt clock_buffer_recycling CLK A B RELEASE VNEG VDD VSS
XRAD CLK adc VSS rppd w=0.5u l=10u
XRBD CLK bdc VSS rppd w=0.5u l=10u
XS3N A en B VSS sg13_lv_nmos w=0.15u l=0.13u
XS3P A enb B VDD sg13_lv_pmos w=0.15u l=0.13u
XLASTP A pga VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLASTN A nga VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLASTPB B pgb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLASTNB B ngb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
CA A VSS 200f
.ends clock_buffer_recycling
"""


def lines_of(text):
    return study.logical_lines(text)


def names(lines, indices):
    return [lines[index].split()[0] for index in indices]


# NETLIST REWRITING
@pytest.mark.parametrize("text, expected", [(EXTRACTED, ["X0", "X2"]), (SCHEMATIC, ["XRAD", "XRBD"])])
def test_finds_exactly_the_two_delay_resistors(text, expected):
    lines = lines_of(text)
    assert names(lines, study.delay_resistors(lines)) == expected


@pytest.mark.parametrize("text, nmos, pmos", [(EXTRACTED, (["X4", "X5"], "en"), (["X6"], "enb")),
                                              (SCHEMATIC, (["XS3N"], "en"), (["XS3P"], "enb"))])
def test_finds_the_s3_devices(text, nmos, pmos):
    lines = lines_of(text)
    found = study.switches(lines)
    assert (names(lines, found["nmos"][0]), found["nmos"][1]) == nmos
    assert (names(lines, found["pmos"][0]), found["pmos"][1]) == pmos


def test_netlist_without_delay_resistors_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines() if " rppd " not in line or " x " in line)
    with pytest.raises(BenchError, match="0 rppd resistors on nets ADC and BDC"):
        study.delay_resistors(lines_of(text))


def test_netlist_with_three_delay_resistors_is_refused():
    text = EXTRACTED.replace("Cw0 A VSS", "X11 adc a2 VSS rppd l=10u w=0.5u b=0\nCw0 A VSS")
    with pytest.raises(BenchError, match="3 rppd resistors on nets ADC and BDC"):
        study.delay_resistors(lines_of(text))


def test_netlist_without_s3_is_refused():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XS3N"))
    with pytest.raises(BenchError, match="no NMOS device between A and B"):
        study.switches(lines_of(text))


def test_s3_fingers_on_different_gates_are_refused():
    text = EXTRACTED.replace("X5 B en A", "X5 B en2 A")
    with pytest.raises(BenchError, match="gates en, en2"):
        study.switches(lines_of(text))


def test_length_rewrite_touches_only_the_delay_resistors():
    text = study.with_length(EXTRACTED, 40)
    assert study.design_length(EXTRACTED) == 10
    assert study.design_length(text) == 40
    assert "X0 a2 adc VSS rppd l=40u w=0.5u b=0" in text
    assert "X2 bdc b2 VSS rppd l=40u w=0.5u b=0" in text
    assert "X3 x VSS VSS rppd l=40u" in text
    assert "X1 adc VSS cap_cmim l=2u w=2u" in text


def test_open_switch_ties_each_gate_to_its_off_rail():
    text = study.with_switch_open(SCHEMATIC)
    assert "XS3N A VSS B VSS sg13_lv_nmos" in text
    assert "XS3P A VDD B VDD sg13_lv_pmos" in text
    assert "XRAD a2 ADC VSS rppd w=0.5u l=10u" in text


def test_last_stages_are_forced_off_inside_the_cell():
    lines = lines_of(study.with_last_stages_off(EXTRACTED))
    end = lines.index(".ends clock_buffer_recycling")
    assert lines[end - 4:end] == ["VFORCEPGA pga VDD 0", "VFORCENGA nga VSS 0", "VFORCEPGB pgb VDD 0",
                                  "VFORCENGB ngb VSS 0"]


def test_missing_last_stage_gate_is_refused():
    with pytest.raises(BenchError, match="no net PGA, NGA, PGB, NGB"):
        study.with_last_stages_off(SCHEMATIC)


def test_s3_tied_to_a_stray_net_is_refused():
    with pytest.raises(BenchError, match="tied to VX"):
        study.switch_lines(SCHEMATIC.replace("XS3N A EN B VSS", "XS3N A EN B VX"))


def test_pump_capacitances_by_hand(tmp_path):
    (tmp_path / "pump.spice").write_text(PUMP)
    (tmp_path / "reservoir.spice").write_text(RESERVOIR)
    found = study.pump_capacitances(tmp_path / "pump.spice", tmp_path / "reservoir.spice", 1.1)
    unit = 40.8 ** 2 * 1.5e-15 * 1.1 + 4 * 40.8 * 40e-18
    assert found["c1"] == pytest.approx(2 * unit + 2e-14)
    assert found["c2"] == pytest.approx(2 * unit)
    assert found["c_reservoir"] == pytest.approx(4 * unit)
    # A to B and A to VSS, while A to N1 and A to N2 belong to the pump's loop
    assert found["c_pump"] == pytest.approx(61e-15)


def test_report_rewrites_only_between_its_markers():
    text = ("# Notes\n<!-- report: sweep -->\nold\ntable\n<!-- report end -->\nkept\n"
            "<!-- report: hand -->\n<!-- report end -->\n")
    filled = study.fill(text, {"sweep": "| new |", "hand": "ratio"})
    assert filled == ("# Notes\n<!-- report: sweep -->\n| new |\n<!-- report end -->\nkept\n"
                      "<!-- report: hand -->\nratio\n<!-- report end -->\n")
    assert study.fill(filled, {"sweep": "| new |", "hand": "ratio"}) == filled


def test_report_refuses_a_missing_block():
    with pytest.raises(BenchError, match="no block hand"):
        study.fill("<!-- report: sweep -->\n<!-- report end -->\n", {"sweep": "x", "hand": "y"})


# ARITHMETIC
def test_time_constants_by_hand():
    found = study.time_constants(500, 300e-15, 100e-15, 100, 80, 10e-12, 10e-12, 40e-12)
    assert found["c_a"] == pytest.approx(400e-15)
    assert found["tau_share"] == pytest.approx(100e-12)
    assert found["c_series"] == pytest.approx(40e-12 / 9)
    assert found["tau_reversion"] == pytest.approx(680 * 40e-12 / 9)


@pytest.mark.parametrize("r_s3", [0.0, -10.0, math.nan, math.inf])
def test_time_constants_refuse_a_bad_resistance(r_s3):
    with pytest.raises(BenchError, match="r_s3"):
        study.time_constants(r_s3, 300e-15, 0, 100, 80, 10e-12, 10e-12, 40e-12)


def test_recycled_current_by_hand():
    # 400 fF moved by 0.6 V at A and at B, once each 50 ns
    assert study.recycled_current(400e-15, 0.0, 0.6) == pytest.approx(9.6e-6)


def test_missing_pulse_value_fails():
    with pytest.raises(BenchError, match="first a_end"):
        study.pulse_figures({"en_rise": 1e-6, "en_fall": 1.0002e-6, "t_r": 2e-10, "a_start": 0.0})


def test_empty_pulse_fails():
    with pytest.raises(BenchError, match="EN pulse"):
        study.pulse_figures({"en_rise": 1e-6, "en_fall": 1e-6, "t_r": 0.0, "a_start": 0.0, "a_end": 0.6})


@pytest.mark.parametrize("line", ["value t_r = garbled", "value t_r = nan"])
def test_garbled_pulse_value_fails(line):
    with pytest.raises(BenchError):
        values_of(line)


# SHORT RUNS ON STAND-INS
@pytest.fixture()
def worker(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "WORKER", tmp_path / "worker")
    monkeypatch.setattr(study, "LOGS", tmp_path / "logs")
    (tmp_path / "logs").mkdir()
    return write_header(tmp_path / "header.spice", "tt", 1.2).resolve()


def test_pump_resistances_of_a_stand_in(tmp_path, worker):
    path = tmp_path / "pump.spice"
    path.write_text(PUMP)
    pins = study.read_netlist(PUMP)["pump_core"].pins
    found = study.deck_job("pump", study.pump_deck(worker, path.resolve(), pins, 1.2, -1.1))
    assert found["r_mp"] == pytest.approx(50, rel=1e-3)
    assert found["r_mn"] == pytest.approx(80, rel=1e-3)


def test_capacitance_at_a_of_a_stand_in(tmp_path, worker):
    path = tmp_path / "buffer.spice"
    path.write_text(study.with_last_stages_off(SMALL_BUFFER))
    pins = study.read_netlist(SMALL_BUFFER)["clock_buffer_recycling"].pins
    found = study.deck_job("buffer", study.buffer_deck(worker, path.resolve(), pins, 1.2, -1.1))
    assert found["c_buffer"] == pytest.approx(200e-15, rel=0.03)
    assert found["c_buffer"] > 200e-15


def test_two_s3_fingers_halve_the_resistance(worker):
    one = study.deck_job("one", study.switch_deck(worker, study.switch_lines(SCHEMATIC), 1.2))["r_s3"]
    doubled = SCHEMATIC.replace("XS3N A EN B VSS sg13_lv_nmos w=10u l=0.13u",
                                "XS3N A EN B VSS sg13_lv_nmos w=10u l=0.13u\nXS3N2 B EN A VSS sg13_lv_nmos w=10u l=0.13u")
    doubled = doubled.replace("XS3P A ENB B VDD sg13_lv_pmos w=30u l=0.13u",
                              "XS3P A ENB B VDD sg13_lv_pmos w=30u l=0.13u\nXS3P2 A ENB B VDD sg13_lv_pmos w=30u l=0.13u")
    two = study.deck_job("two", study.switch_deck(worker, study.switch_lines(doubled), 1.2))["r_s3"]
    assert 200 < one < 2000
    assert two == pytest.approx(one / 2, rel=0.02)
