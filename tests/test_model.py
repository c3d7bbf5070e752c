import csv
import math
import pathlib

import numpy as np
import pytest

from pauk import model

# HAND CALCULATION POINT
C = 10e-12
W = 10e-6
IOUT = 20e-6
F = 20e6
VDD = 1.08

IDEAL = model.Constants(k1=0.0, k2=0.0, r_unit=1e-3, c_unit=0.0, c_buffer=0.0, i_leak=0.0)


def point(**changes):
    values = {"c": C, "w": W, "iout": IOUT, "f": F, "vdd": VDD, "alpha": 0.0, "beta": 0.0,
              "constants": IDEAL}
    values.update(changes)
    return values


# OUTPUT VOLTAGE
def test_vneg_ideal_against_hand_calculation():
    # Iout / (2 C f) = 20 uA / (2 x 10 pF x 20 MHz) = 0.05 V
    assert model.vneg(**point()) == pytest.approx(-1.03, abs=1e-9)


def test_vneg_without_load_is_minus_vdd():
    assert model.vneg(**point(iout=0.0)) == pytest.approx(-VDD, abs=1e-12)


def test_vneg_top_plate_parasitic():
    # (1.08 - 0.05) / 1.05 with alpha = 0.05
    assert model.vneg(**point(alpha=0.05)) == pytest.approx(-1.03 / 1.05, abs=1e-9)


def test_vneg_switch_parasitic_adds_to_alpha():
    # C' W = 0.5 pF acts like alpha = 0.05
    constants = model.Constants(k1=0.0, k2=0.0, r_unit=1e-3, c_unit=0.05e-12 / 1e-6, c_buffer=0.0, i_leak=0.0)
    assert model.vneg(**point(constants=constants)) == pytest.approx(-1.03 / 1.05, abs=1e-9)


def test_vneg_rc_loss():
    # R' = 0.025 ohm m makes W / (2 R' C f) exactly 1, so the loss is (0.1 + 500 x 20 uA) x 1.08 / e
    constants = model.Constants(k1=0.1, k2=500.0, r_unit=0.025, c_unit=0.0, c_buffer=0.0, i_leak=0.0)
    expected = -(1.08 - 0.11 * 1.08 * math.exp(-1.0) - 0.05)
    assert model.vneg(**point(constants=constants)) == pytest.approx(expected, abs=1e-9)


def test_vneg_ignores_beta():
    assert model.vneg(**point(beta=0.15)) == model.vneg(**point())


# SUPPLY CURRENT
def test_supply_ideal_is_the_load():
    assert model.supply(**point()) == pytest.approx(IOUT, abs=1e-15)


def test_supply_bottom_plate_parasitic():
    # 2 beta C VDD f = 2 x 0.01 x 10 pF x 1.08 V x 20 MHz = 4.32 uA
    assert model.supply(**point(beta=0.01)) == pytest.approx(24.32e-6, abs=1e-13)


def test_supply_top_plate_parasitic():
    # 2 x 0.5 pF x (10 / 10.5) x 1.08 V x 20 MHz = 20.571 uA
    expected = 20e-6 + 2 * 0.5e-12 * (10 / 10.5) * 1.08 * 20e6
    assert model.supply(**point(alpha=0.05)) == pytest.approx(expected, abs=1e-13)
    assert expected == pytest.approx(40.5714e-6, abs=1e-10)


def test_supply_leakage():
    # 1.5 uA that does not scale with f, on top of the 20 uA load
    constants = model.Constants(k1=0.0, k2=0.0, r_unit=1e-3, c_unit=0.0, c_buffer=0.0, i_leak=1.5e-6)
    assert model.supply(**point(constants=constants)) == pytest.approx(21.5e-6, abs=1e-13)
    assert model.supply(**point(constants=constants, f=40e6)) == pytest.approx(21.5e-6, abs=1e-13)


def test_supply_buffer():
    # 2 pF x 1.08 V x 20 MHz = 43.2 uA
    constants = model.Constants(k1=0.0, k2=0.0, r_unit=1e-3, c_unit=0.0, c_buffer=2e-12, i_leak=0.0)
    assert model.supply(**point(constants=constants)) == pytest.approx(63.2e-6, abs=1e-13)


# ARRAYS
def test_grid_in_one_call():
    constants = model.Constants(k1=0.2, k2=5e3, r_unit=4e-3, c_unit=1.5e-9, c_buffer=2e-12, i_leak=0.0)
    capacitances = np.array([5e-12, 10e-12, 20e-12])[:, None]
    widths = np.array([1e-6, 4e-6, 16e-6, 32e-6])[None, :]
    grid = model.vneg(capacitances, widths, IOUT, F, VDD, 0.05, 0.01, constants)
    current = model.supply(capacitances, widths, IOUT, F, VDD, 0.05, 0.01, constants)

    assert grid.shape == current.shape == (3, 4)
    for i in range(3):
        for j in range(4):
            arguments = (capacitances[i, 0], widths[0, j], IOUT, F, VDD, 0.05, 0.01, constants)
            assert grid[i, j] == model.vneg(*arguments)
            assert current[i, j] == model.supply(*arguments)


# REFUSALS
@pytest.mark.parametrize("name, value", [
    ("c", 0.0), ("c", -1e-12), ("w", -1.0), ("w", 0.0), ("f", 0.0), ("vdd", 0.0),
    ("iout", -1e-6), ("alpha", -0.1), ("beta", -0.01), ("c", math.nan), ("vdd", math.nan),
    ("f", math.inf), ("alpha", "x"),
])
@pytest.mark.parametrize("function", [model.vneg, model.supply])
def test_refused_inputs(function, name, value):
    with pytest.raises(ValueError, match=rf"^{name} "):
        function(**point(**{name: value}))


def test_refused_inside_an_array():
    with pytest.raises(ValueError, match="^w "):
        model.vneg(**point(w=np.array([1e-6, 2e-6, -1e-6])))


def test_zero_load_and_parasitics_accepted():
    assert model.vneg(**point(iout=0.0, alpha=0.0, beta=0.0)) < 0


@pytest.mark.parametrize("name, value", [
    ("k1", -0.1), ("k2", -1.0), ("r_unit", 0.0), ("c_unit", -1e-9), ("c_buffer", math.nan),
    ("k1", "0.1"), ("c_buffer", True), ("i_leak", -1e-9), ("i_leak", math.inf),
])
def test_refused_constants(name, value):
    values = {"k1": 0.1, "k2": 1e3, "r_unit": 1e-3, "c_unit": 1e-9, "c_buffer": 1e-12, "i_leak": 1e-7, name: value}
    with pytest.raises(ValueError, match=rf"^{name} "):
        model.Constants(**values)


# JSON
def test_constants_round_trip(tmp_path):
    constants = model.Constants(k1=0.123456789, k2=4321.5, r_unit=3.3e-3, c_unit=1.25e-9, c_buffer=2.5e-12, i_leak=0.0)
    constants.save(tmp_path / "constants.json")
    assert model.Constants.load(tmp_path / "constants.json") == constants


def test_fit_file_round_trip(tmp_path):
    fitted = {"ss_cold_1v08": model.Constants(0.1, 1e3, 1e-3, 1e-9, 1e-12, 1e-7),
              "ff_hot_1v32": model.Constants(0.2, 2e3, 2e-3, 2e-9, 2e-12, 2e-7)}
    model.save_fit(tmp_path / "fit.json", fitted)
    assert model.load_fit(tmp_path / "fit.json") == fitted


def test_constants_file_missing_key(tmp_path):
    path = tmp_path / "constants.json"
    path.write_text('{"k1": 0.1, "k2": 1000, "r_unit": 0.001, "c_unit": 1e-9, "c_buffer": 1e-12}')
    with pytest.raises(ValueError, match="missing \\['i_leak'\\]"):
        model.Constants.load(path)


def test_constants_file_missing(tmp_path):
    with pytest.raises(ValueError, match="file not found"):
        model.Constants.load(tmp_path / "absent.json")


# DOMAIN
# 10 uA keeps Iout / (2 C f) inside its own bound at the lowest C of the ranges
INSIDE = {"c": 10e-12, "w": 20e-6, "iout": 10e-6, "f": 20e6, "vdd": 1.08, "alpha": 0.1, "beta": 0.1}
BOUNDS = [
    ("c", 1.80133e-12, 21.995e-12), ("w", 2e-6, 200e-6), ("iout", 5e-6, 80e-6), ("f", 5e6, 40e6),
    ("vdd", 1.08, 1.32), ("alpha", 0.0, 0.2), ("beta", 0.0, 0.4),
]
NEAR = 1e-3   # well past the 1e-5 tolerance of the written ranges


def edge(value, outward):
    if value == 0:
        return -NEAR if outward else NEAR
    return value * (1 - NEAR) if outward else value * (1 + NEAR)


def test_domain_inside_is_empty():
    assert model.domain(**INSIDE) == []
    for condition in model.CONDITIONS:
        assert model.domain(**dict(INSIDE, vdd=model.CONDITIONS[condition][0]), condition=condition) == []


@pytest.mark.parametrize("name, low, high", BOUNDS)
def test_domain_each_bound_both_sides(name, low, high):
    assert model.domain(**dict(INSIDE, **{name: edge(low, False)})) == []
    assert model.domain(**dict(INSIDE, **{name: high * (1 - NEAR)})) == []
    below = model.domain(**dict(INSIDE, **{name: edge(low, True)}))
    above = model.domain(**dict(INSIDE, **{name: high * (1 + NEAR)}))
    assert len(below) == 1 and below[0].startswith(f"{name} = ") and "is below the fitted" in below[0]
    assert len(above) == 1 and above[0].startswith(f"{name} = ") and "is above the fitted" in above[0]


def test_domain_bound_itself_is_inside():
    for name, low, high in BOUNDS:
        assert model.domain(**dict(INSIDE, **{name: low})) == [], name
        assert model.domain(**dict(INSIDE, **{name: high})) == [], name


@pytest.mark.parametrize("factor, inside", [(1 - NEAR, True), (1 + NEAR, False)])
def test_domain_load_loss_both_sides(factor, inside):
    # 40 uA at 20 MHz from C = Iout / (2 f loss), moved either side of the fitted largest loss
    c = 40e-6 / (2 * 20e6 * model.LOAD_LOSS_MAXIMUM * factor)
    reasons = model.domain(**dict(INSIDE, c=c, iout=40e-6))
    assert (reasons == []) is inside
    if not inside:
        assert reasons == [f"Iout/(2 C f) = {model.LOAD_LOSS_MAXIMUM * factor:.4g} V is above the fitted 0.2776 V"]


def test_domain_holds_c_and_vdd_to_the_condition():
    point_of = dict(INSIDE, c=2.0e-12, vdd=1.32)
    assert model.domain(**point_of, condition="ff_cold_1v32") == []
    reasons = model.domain(**point_of, condition="ff_hot_1v32")
    assert reasons == ["c = 2e-12 F is below the fitted 2.19904e-12 F of ff_hot_1v32"]
    reasons = model.domain(**point_of, condition="ss_cold_1v08")
    assert reasons == ["vdd = 1.32 V is above the fitted 1.08 V of ss_cold_1v08"]


def test_domain_unknown_condition_raises():
    with pytest.raises(ValueError, match="no fitted range for condition 'tt_1v08'"):
        model.domain(**INSIDE, condition="tt_1v08")


@pytest.mark.parametrize("name", ["c", "iout", "alpha"])
def test_domain_flags_nan_without_raising(name):
    assert model.domain(**dict(INSIDE, **{name: math.nan})) == [f"{name} is NaN"]


@pytest.mark.parametrize("value", ["2e-5", None, [20e-6], True])
def test_domain_flags_a_garbled_input(value):
    assert model.domain(**dict(INSIDE, iout=value)) == [f"iout is not a number: {value!r}"]


# OVERLOAD
# At C = 2 pF and f = 5 MHz the load of 21.6 uA takes C VDD at 1.08 V in each half period.
OVERLOAD = dict(INSIDE, c=2e-12, f=5e6, iout=21.6e-6, alpha=0.0, beta=0.0)


@pytest.mark.parametrize("function, figure", [(model.vneg, "vneg"), (model.supply, "supply")])
def test_overload_bound_both_sides(function, figure):
    under = dict(OVERLOAD, iout=21.6e-6 * (1 - NEAR))
    over = dict(OVERLOAD, iout=21.6e-6 * (1 + NEAR))
    # just under the overload the load loss is already past the fitted one, which the model evaluates
    assert model.domain(**under) == ["Iout/(2 C f) = 1.079 V is above the fitted 0.2776 V"]
    assert np.isfinite(function(**under, constants=IDEAL))
    assert model.overloaded(over["c"], over["iout"], over["f"], over["vdd"])

    reasons = model.domain(**over)
    assert len(reasons) == 1 and reasons[0].startswith("overloaded, Iout/(2 C f) = 1.081 V exceeds VDD")
    with pytest.raises(model.DomainError) as raised:
        function(**over, constants=IDEAL)
    assert str(raised.value) == (f"{figure}: overloaded, Iout/(2 C f) = 1.081 V exceeds VDD (c = 2e-12 F, "
                                 "iout = 2.16216e-05 A, f = 5e+06 Hz, vdd = 1.08 V)")
    assert isinstance(raised.value, ValueError)


def test_ideal_vneg_reaches_zero_at_the_overload_bound():
    # with no RC loss and no parasitics the load loss Iout / (2 C f) takes the whole gain VDD
    assert model.vneg(**OVERLOAD, constants=IDEAL) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("function", [model.vneg, model.supply])
def test_overload_of_one_array_element(function):
    capacitances = np.array([10e-12, 2e-12 * (1 - NEAR), 10e-12, 1.9e-12])
    with pytest.raises(model.DomainError, match=r": overloaded at element \(1,\) \(2 of 4\), .*c = 1.998e-12 F"):
        function(**dict(OVERLOAD, c=capacitances), constants=IDEAL)


def test_overload_in_a_grid():
    capacitances = np.array([2e-12, 10e-12])[:, None]
    frequencies = np.array([40e6, 5e6])[None, :]
    with pytest.raises(model.DomainError, match=r"vneg: overloaded at element \(0, 1\) \(1 of 4\)"):
        model.vneg(capacitances, 20e-6, 30e-6, frequencies, 1.08, 0.0, 0.0, IDEAL)


def test_overload_grid_mask():
    mask = model.overloaded(np.array([1e-12, 2e-12, 10e-12]), 30e-6, 5e6, np.array([1.08, 1.32, 1.08]))
    assert mask.tolist() == [True, True, False]


def test_ranges_are_those_of_the_sweeps():
    rows = list(csv.DictReader((pathlib.Path(__file__).parents[1] / "studies" / "model" / "sweeps.csv").open()))
    assert len(rows) == 216 and all(row["status"] == "ok" for row in rows)
    columns = {"w": ("w_um", 1e-6), "iout": ("iout_ua", 1e-6), "f": ("f_mhz", 1e6), "alpha": ("alpha", 1.0),
               "beta": ("beta", 1.0)}
    for name, (column, factor) in columns.items():
        values = [float(row[column]) * factor for row in rows]
        assert model.RANGES[name] == pytest.approx((min(values), max(values)), rel=1e-12), name
    assert set(model.CONDITIONS) == {row["condition"] for row in rows}
    for condition, (vdd, c_range) in model.CONDITIONS.items():
        own = [row for row in rows if row["condition"] == condition]
        assert {float(row["vdd"]) for row in own} == {vdd}
        values = [float(row["c_pf"]) * 1e-12 for row in own]
        assert c_range == pytest.approx((min(values), max(values)), rel=1e-12), condition
