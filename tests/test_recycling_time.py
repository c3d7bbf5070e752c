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
X4 a4 en b4 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 b4 en a4 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 a4 enb b4 VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X7 a4 pga VDD VDD sg13_lv_pmos w=10u l=0.13u
X8 VSS nga a4 VSS sg13_lv_nmos w=5u l=0.13u
X9 b4 pgb VDD VDD sg13_lv_pmos w=10u l=0.13u
X10 b4 ngb VSS VSS sg13_lv_nmos w=5u l=0.13u
X11 a4 A VSS rppd l=12.5u w=2u b=0
X12 B b4 VSS rppd l=12.5u w=2u b=0
X13 A RELEASE a4 VSS sg13_lv_nmos w=5u l=0.13u
X14 a4 RELEASE A VSS sg13_lv_nmos w=5u l=0.13u
X15 a4 soft A VDD sg13_lv_pmos w=10u l=0.13u
X16 b4 RELEASE B VSS sg13_lv_nmos w=5u l=0.13u
X17 B soft b4 VDD sg13_lv_pmos w=10u l=0.13u
X18 b1 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 A VSS 5e-14
.ends clock_buffer_recycling
"""

SCHEMATIC = """.subckt clock_buffer_recycling CLK A B RELEASE VNEG VDD VSS
XRAD a2 ADC VSS rppd w=0.5u l=10u
XCAD ADC VSS cap_cmim w=2u l=2u
XRBD b2 BDC VSS rppd w=0.5u l=10u
XCBD BDC VSS cap_cmim w=2u l=2u
XMA3XN A RELEASE a4 VSS sg13_lv_nmos w=40u l=0.13u
XMA3XP A SOFT a4 VDD sg13_lv_pmos w=120u l=0.13u
XMA3SN a4 nga VSS VSS sg13_lv_nmos w=40u l=0.13u
XMA3SP a4 pga VDD VDD sg13_lv_pmos w=120u l=0.13u
XRA a4 A VSS rppd w=2u l=12.5u
XMB3XN B RELEASE b4 VSS sg13_lv_nmos w=40u l=0.13u
XMB3XP B SOFT b4 VDD sg13_lv_pmos w=120u l=0.13u
XMB3SN b4 ngb VSS VSS sg13_lv_nmos w=40u l=0.13u
XMB3SP b4 pgb VDD VDD sg13_lv_pmos w=120u l=0.13u
XRB b4 B VSS rppd w=2u l=12.5u
XMS3N a4 EN b4 VSS sg13_lv_nmos w=10u l=0.13u
XMS3P a4 ENB b4 VDD sg13_lv_pmos w=30u l=0.13u
.ends clock_buffer_recycling
"""

# the connection before commit b5a9eae, S3 straight across the outputs
ON_OUTPUTS = (SCHEMATIC.replace("XMS3N a4 EN b4", "XMS3N A EN B").replace("XMS3P a4 ENB b4", "XMS3P A ENB B"))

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
XRA a4 A VSS rppd w=0.5u l=0.5u
XRB b4 B VSS rppd w=0.5u l=0.5u
XPASSAN A RELEASE a4 VSS sg13_lv_nmos w=0.15u l=0.13u
XPASSBN B RELEASE b4 VSS sg13_lv_nmos w=0.15u l=0.13u
XPASSAP A soft a4 VDD sg13_lv_pmos w=0.15u l=0.13u
XPASSBP B soft b4 VDD sg13_lv_pmos w=0.15u l=0.13u
XSOFT soft RELEASE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XS3N a4 en b4 VSS sg13_lv_nmos w=0.15u l=0.13u
XS3P a4 enb b4 VDD sg13_lv_pmos w=0.15u l=0.13u
XLASTP a4 pga VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLASTN a4 nga VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLASTPB b4 pgb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLASTNB b4 ngb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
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
                                              (SCHEMATIC, (["XMS3N"], "en"), (["XMS3P"], "enb"))])
def test_finds_s3_between_the_last_stage_outputs(text, nmos, pmos):
    lines = lines_of(text)
    found = study.switches(lines)
    assert (names(lines, found["nmos"][0]), found["nmos"][1]) == nmos
    assert (names(lines, found["pmos"][0]), found["pmos"][1]) == pmos


@pytest.mark.parametrize("text, resistors, gates", [
    (EXTRACTED, (["X11"], ["X12"]), {"a": {"nmos": (["X13", "X14"], "release"), "pmos": (["X15"], "soft")},
                                     "b": {"nmos": (["X16"], "release"), "pmos": (["X17"], "soft")}}),
    (SCHEMATIC, (["XRA"], ["XRB"]), {"a": {"nmos": (["XMA3XN"], "release"), "pmos": (["XMA3XP"], "soft")},
                                     "b": {"nmos": (["XMB3XN"], "release"), "pmos": (["XMB3XP"], "soft")}}),
])
def test_finds_the_soft_start_path_by_its_nets(text, resistors, gates):
    lines = lines_of(text)
    stages = study.last_stages(lines)
    assert [names(lines, stages[output][0]) for output in "ab"] == list(resistors)
    assert {output: stages[output][1:] for output in "ab"} == {
        "a": ("a4", {"nmos": "nga", "pmos": "pga"}), "b": ("b4", {"nmos": "ngb", "pmos": "pgb"})}
    found = study.pass_gates(lines)
    assert {output: {kind: (names(lines, indices), gate) for kind, (indices, gate) in found[output].items()}
            for output in "ab"} == gates


def test_netlist_without_delay_resistors_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines() if " rppd " not in line or " x " in line)
    with pytest.raises(BenchError, match="0 rppd resistors on nets ADC and BDC"):
        study.delay_resistors(lines_of(text))


def test_netlist_with_three_delay_resistors_is_refused():
    text = EXTRACTED.replace("Cw0 A VSS", "X19 adc a2 VSS rppd l=10u w=0.5u b=0\nCw0 A VSS")
    with pytest.raises(BenchError, match="3 rppd resistors on nets ADC and BDC"):
        study.delay_resistors(lines_of(text))


def test_netlist_without_s3_is_refused():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XMS3N"))
    with pytest.raises(BenchError, match="no NMOS device between a4 and b4, S3 not found"):
        study.switches(lines_of(text))


def test_s3_across_the_outputs_is_refused():
    with pytest.raises(BenchError, match="no NMOS device between a4 and b4, S3 not found"):
        study.switches(lines_of(ON_OUTPUTS))


def test_s3_fingers_on_different_gates_are_refused():
    text = EXTRACTED.replace("X5 b4 en a4", "X5 b4 en2 a4")
    with pytest.raises(BenchError, match="S3 have gates en, en2"):
        study.switches(lines_of(text))


def test_s3_halves_on_one_gate_are_refused():
    with pytest.raises(BenchError, match="both halves of S3 are gated by en"):
        study.switches(lines_of(SCHEMATIC.replace("XMS3P a4 ENB", "XMS3P a4 EN")))


@pytest.mark.parametrize("line, message", [
    ("XRA a4 A VSS", "no rppd resistor on A, soft-start resistor not found"),
    ("XMA3SN a4 nga VSS", "a4 behind A has 0 NMOS gate nets from VSS"),
    ("XMA3XP A SOFT a4", "no PMOS device between A and a4, the soft-start pass gate not found"),
])
def test_missing_device_of_the_path_is_refused(line, message):
    text = "\n".join(row for row in SCHEMATIC.splitlines() if not row.startswith(line))
    with pytest.raises(BenchError, match=message):
        study.sharing_lines(text)


def test_soft_start_resistor_to_two_nets_is_refused():
    text = SCHEMATIC.replace("XRA a4 A VSS rppd w=2u l=12.5u", "XRA a4 A VSS rppd w=2u l=12.5u\nXRA2 A a5 VSS rppd w=2u l=1u")
    with pytest.raises(BenchError, match="on A lead to a4, a5, one last-stage output expected"):
        study.last_stages(lines_of(text))


def test_last_stage_gates_mixed_are_refused():
    text = SCHEMATIC.replace("XMA3SN a4 nga VSS VSS sg13_lv_nmos w=40u l=0.13u",
                             "XMA3SN a4 nga VSS VSS sg13_lv_nmos w=20u l=0.13u\n"
                             "XMA3SN2 a4 ngb VSS VSS sg13_lv_nmos w=20u l=0.13u")
    with pytest.raises(BenchError, match="a4 behind A has 2 NMOS gate nets from VSS"):
        study.last_stages(lines_of(text))


def test_pass_gates_on_different_gates_are_refused():
    text = SCHEMATIC.replace("XMB3XP B SOFT b4", "XMB3XP B SOFTB b4")
    with pytest.raises(BenchError, match="PMOS soft-start pass gates have gates soft, softb"):
        study.pass_gates(lines_of(text))


def test_pass_gate_off_release_is_refused():
    text = SCHEMATIC.replace("A RELEASE a4", "A nrel a4").replace("B RELEASE b4", "B nrel b4")
    with pytest.raises(BenchError, match="gated by nrel, not RELEASE"):
        study.pass_gates(lines_of(text))


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("XMS3N a4 EN b4 VSS sg13_lv_nmos", "XMS3N a4 EN b4 sg13_lv_nmos"),
     "sg13_lv_nmos XMS3N has 3 nodes, 4 expected"),
    (SCHEMATIC.replace("XRA a4 A VSS rppd", "XRA a4 A rppd"), "rppd XRA has 2 nodes, 3 expected"),
    (SCHEMATIC.replace(".ends clock_buffer_recycling", ""), "no subcircuit clock_buffer_recycling"),
    ("+ w=1u\n" + SCHEMATIC, "continuation with nothing before it"),
    (SCHEMATIC.replace("XMS3P a4 ENB b4 VDD sg13_lv_pmos w=30u l=0.13u", "XMS3P w=30u l=0.13u"),
     "instance without nodes"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(BenchError, match=message):
        study.sharing_lines(text)


def test_length_rewrite_touches_only_the_delay_resistors():
    text = study.with_length(EXTRACTED, 40)
    assert study.design_length(EXTRACTED) == 10
    assert study.design_length(text) == 40
    assert "X0 a2 adc VSS rppd l=40u w=0.5u b=0" in text
    assert "X2 bdc b2 VSS rppd l=40u w=0.5u b=0" in text
    assert "X3 x VSS VSS rppd l=40u" in text
    assert "X11 a4 A VSS rppd l=12.5u w=2u b=0" in text
    assert "X1 adc VSS cap_cmim l=2u w=2u" in text


def test_open_switch_ties_each_gate_to_its_off_rail():
    text = study.with_switch_open(SCHEMATIC)
    assert "XMS3N a4 VSS b4 VSS sg13_lv_nmos" in text
    assert "XMS3P a4 VDD b4 VDD sg13_lv_pmos" in text
    assert "XMA3XN A RELEASE a4 VSS sg13_lv_nmos" in text
    assert "XRAD a2 ADC VSS rppd w=0.5u l=10u" in text


def test_last_stages_are_forced_off_inside_the_cell():
    lines = lines_of(study.with_last_stages_off(EXTRACTED))
    end = lines.index(".ends clock_buffer_recycling")
    assert lines[end - 4:end] == ["VFORCEPGA pga VDD 0", "VFORCENGA nga VSS 0", "VFORCEPGB pgb VDD 0",
                                  "VFORCENGB ngb VSS 0"]


def test_missing_last_stage_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X9 "))
    with pytest.raises(BenchError, match="b4 behind B has 0 PMOS gate nets from VDD"):
        study.with_last_stages_off(text)


def test_s3_tied_to_a_stray_net_is_refused():
    with pytest.raises(BenchError, match="XMS3N of S3 is tied to VX"):
        study.switch_lines(SCHEMATIC.replace("XMS3N a4 EN b4 VSS", "XMS3N a4 EN b4 VX"))


def test_path_tied_to_a_stray_net_is_refused():
    with pytest.raises(BenchError, match="XRB of the path from A to B is tied to VX"):
        study.sharing_lines(SCHEMATIC.replace("XRB b4 B VSS", "XRB b4 B VX"))


def test_sharing_lines_on_the_deck_nets():
    assert study.sharing_lines(SCHEMATIC) == [
        "XMS3N a4 en b4 0 sg13_lv_nmos w=10u l=0.13u",
        "XMS3P a4 enb b4 vdd sg13_lv_pmos w=30u l=0.13u",
        "XRA a4 a 0 rppd w=2u l=12.5u",
        "XMA3XN a release a4 0 sg13_lv_nmos w=40u l=0.13u",
        "XMA3XP a soft a4 vdd sg13_lv_pmos w=120u l=0.13u",
        "XRB b4 b 0 rppd w=2u l=12.5u",
        "XMB3XN b release b4 0 sg13_lv_nmos w=40u l=0.13u",
        "XMB3XP b soft b4 vdd sg13_lv_pmos w=120u l=0.13u",
    ]
    assert study.switch_lines(SCHEMATIC) == ["XMS3N a en b 0 sg13_lv_nmos w=10u l=0.13u",
                                             "XMS3P a enb b vdd sg13_lv_pmos w=30u l=0.13u"]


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


@pytest.mark.parametrize("r_share", [0.0, -10.0, math.nan, math.inf])
def test_time_constants_refuse_a_bad_resistance(r_share):
    with pytest.raises(BenchError, match="r_share"):
        study.time_constants(r_share, 300e-15, 0, 100, 80, 10e-12, 10e-12, 40e-12)


def test_recycled_current_by_hand():
    # 400 fF moved by 0.6 V at A and at B, once each 50 ns
    assert study.recycled_current(400e-15, 0.0, 0.6, 20e6) == pytest.approx(9.6e-6)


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
    one = study.deck_job("one", study.resistance_deck(worker, study.switch_lines(SCHEMATIC), 1.2, "r_s3"))["r_s3"]
    doubled = SCHEMATIC.replace("XMS3N a4 EN b4 VSS sg13_lv_nmos w=10u l=0.13u",
                                "XMS3N a4 EN b4 VSS sg13_lv_nmos w=10u l=0.13u\n"
                                "XMS3N2 b4 EN a4 VSS sg13_lv_nmos w=10u l=0.13u")
    doubled = doubled.replace("XMS3P a4 ENB b4 VDD sg13_lv_pmos w=30u l=0.13u",
                              "XMS3P a4 ENB b4 VDD sg13_lv_pmos w=30u l=0.13u\n"
                              "XMS3P2 a4 ENB b4 VDD sg13_lv_pmos w=30u l=0.13u")
    two = study.deck_job("two", study.resistance_deck(worker, study.switch_lines(doubled), 1.2, "r_s3"))["r_s3"]
    assert 200 < one < 2000
    assert two == pytest.approx(one / 2, rel=0.02)


def test_sharing_path_adds_the_pass_gates(worker):
    def measured(text, name):
        return study.deck_job(name, study.resistance_deck(worker, study.sharing_lines(text), 1.2, "r_share"))[
            "r_share"]

    s3 = study.deck_job("s3", study.resistance_deck(worker, study.switch_lines(SCHEMATIC), 1.2, "r_s3"))["r_s3"]
    path = measured(SCHEMATIC, "path")
    # with both soft-start resistors and pass gates a thousand times wider, the path is S3 alone
    wide = SCHEMATIC.replace("w=2u l=12.5u", "w=2000u l=12.5u").replace("w=40u", "w=40000u")
    wide = wide.replace("XMA3XP A SOFT a4 VDD sg13_lv_pmos w=120u", "XMA3XP A SOFT a4 VDD sg13_lv_pmos w=120000u")
    wide = wide.replace("XMB3XP B SOFT b4 VDD sg13_lv_pmos w=120u", "XMB3XP B SOFT b4 VDD sg13_lv_pmos w=120000u")
    assert measured(wide, "wide") == pytest.approx(s3, rel=0.02)
    # each pass gate is four times as wide as S3 and has its soft-start resistor across it
    assert 1.25 * s3 < path < 1.5 * s3



# FAILED RUNS
@pytest.fixture()
def failing(tmp_path, monkeypatch):
    """Stand-in netlists, and a pool whose bench run ss_hot_l20 or ss_hot_own fails."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "clock_buffer_recycling.spice").write_text(EXTRACTED)
    (netlists / "clock_buffer.spice").write_text(EXTRACTED.replace("clock_buffer_recycling", "clock_buffer"))
    (netlists / "pump_core.spice").write_text(PUMP)
    (netlists / "reservoir.spice").write_text(RESERVOIR)
    for name in ("RESULTS", "CONSTANTS", "DELAYS", "README", "PLOT"):
        monkeypatch.setattr(study, name, tmp_path / name.lower())
    monkeypatch.setattr(study, "RUNS", tmp_path / "runs")
    figures = {name: 1.0 for name in study.CSV_FIGURES}
    small = {"s3": {"r_s3": 300.0}, "share": {"r_share": 450.0}, "pump": {"r_mp": 100.0, "r_mn": 80.0},
             "buffer": {"c_buffer": 3e-13}}

    def pool(jobs, workers):
        outcomes = {}
        for name, function, _ in jobs:
            if function is study.deck_job:
                outcomes[name] = small[name.rsplit("_", 1)[1]]
            elif name in ("ss_hot_l20", "ss_hot_own"):
                outcomes[name] = BenchError("ngspice exit 1")
            else:
                outcomes[name] = figures
        return outcomes

    monkeypatch.setattr(study, "pool_run", pool)
    return netlists


def test_failed_bench_run_stops_the_sweep(failing):
    with pytest.raises(BenchError, match="1 of 30 bench runs failed, first ss_hot_l20: ngspice exit 1"):
        study.sweep(study.netlist_paths(failing, ".spice"), 1, "extracted")
    rows = study.read_csv(study.RESULTS)
    assert [row["note"] for row in rows if row["condition"] == "ss_hot" and row["l_um"] == "20"] == ["ngspice exit 1"]
    assert study.main(["--netlists", str(failing)]) == 1
    assert not study.README.exists()


def test_failed_bench_run_stops_the_delays(failing):
    with pytest.raises(BenchError, match="1 of 9 bench runs failed, first ss_hot_own: ngspice exit 1"):
        study.delays(study.netlist_paths(failing, ".spice"), 1, "extracted")
    rows = study.read_csv(study.DELAYS)
    assert [row["note"] for row in rows if row["corner"] == "ss_hot"] == ["ngspice exit 1"]
    assert study.main(["--netlists", str(failing), "--delays"]) == 1
