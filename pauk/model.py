import json
import math
import numbers
import pathlib
from dataclasses import asdict, dataclass, fields

import numpy as np


class DomainError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    k1: float        # k', RC loss factor at no load
    k2: float        # k'', 1/A, rise of the RC loss factor with Iout
    r_unit: float    # R', ohm m, so that R_on = R' / W
    c_unit: float    # C', F/m, switch capacitance on N1 or N2 per metre of W
    c_buffer: float  # F, the buffer's own switched capacitance, crossover included
    i_leak: float    # A, supply current that does not scale with f (leakage of the buffer and switches)

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"{item.name} must be a finite number, got {value!r}")
            if item.name == "r_unit" and value <= 0:
                raise ValueError(f"r_unit must be > 0, got {value!r}")
            if value < 0:
                raise ValueError(f"{item.name} must be >= 0, got {value!r}")

    @classmethod
    def from_dict(cls, data, source="constants"):
        if not isinstance(data, dict):
            raise ValueError(f"{source}: expected an object of constants")
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise ValueError(f"{source}: missing {missing}, unknown {unknown}")
        try:
            return cls(**{name: data[name] for name in names})
        except ValueError as error:
            raise ValueError(f"{source}: {error}") from None

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        return cls.from_dict(read_json(path), str(path))


def read_json(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: line {error.lineno}: {error.msg}") from None


def save_fit(path, fitted):
    data = {condition: asdict(constants) for condition, constants in fitted.items()}
    pathlib.Path(path).write_text(json.dumps(data, indent=2) + "\n")


def load_fit(path):
    data = read_json(path)
    if not isinstance(data, dict) or not data:
        raise ValueError(f"{path}: expected an object of conditions")
    return {condition: Constants.from_dict(values, f"{path}: {condition}")
            for condition, values in data.items()}


# INPUT CHECKS
def checked(name, value, strict):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if np.isnan(array).any():
        raise ValueError(f"{name} is NaN")
    if np.isinf(array).any():
        raise ValueError(f"{name} is infinite")
    bad = array <= 0 if strict else array < 0
    if bad.any():
        relation = "> 0" if strict else ">= 0"
        raise ValueError(f"{name} must be {relation}, got {array[bad].flat[0]!r}")
    return array


def inputs(c, w, iout, f, vdd, alpha, beta, constants):
    if not isinstance(constants, Constants):
        raise ValueError(f"constants must be a Constants, got {type(constants).__name__}")
    return (checked("c", c, True), checked("w", w, True), checked("iout", iout, False),
            checked("f", f, True), checked("vdd", vdd, True),
            checked("alpha", alpha, False), checked("beta", beta, False))


# DOMAIN
# Fitted ranges in SI units, read from studies/model/sweeps.csv (216 rows, six conditions). C is the
# capacitance that the corner simulates, so its range depends on the condition's MIM corner.
RANGES = {
    "w": (2e-6, 200e-6),
    "iout": (5e-6, 80e-6),
    "f": (5e6, 40e6),
    "alpha": (0.0, 0.2),
    "beta": (0.0, 0.4),
}
CONDITIONS = {  # name: (supply, lowest and highest simulated C)
    "tt_1v20": (1.20, (2.00018e-12, 19.9988e-12)),
    "ss_cold_1v08": (1.08, (1.80133e-12, 18.0026e-12)),
    "ss_hot_1v08": (1.08, (2.19904e-12, 21.995e-12)),
    "ss_cold_1v32": (1.32, (1.80133e-12, 18.0026e-12)),
    "ff_hot_1v32": (1.32, (2.19904e-12, 21.995e-12)),
    "ff_cold_1v32": (1.32, (1.80133e-12, 18.0026e-12)),
}
C_RANGE = (min(low for _, (low, _) in CONDITIONS.values()), max(high for _, (_, high) in CONDITIONS.values()))
VDD_RANGE = (min(vdd for vdd, _ in CONDITIONS.values()), max(vdd for vdd, _ in CONDITIONS.values()))
# The sweep CSV keeps six significant digits, so a bound is met within this fraction of itself.
RANGE_TOLERANCE = 1e-5
# The largest load loss Iout / (2 C f) of the sweeps. Past it the joint-variation points missed by up to
# 104 % as the pump neared collapse, long before the overload bound (studies/model/README.md).
LOAD_LOSS_MAXIMUM = 0.277573
UNITS = {"c": "F", "w": "m", "iout": "A", "f": "Hz", "vdd": "V", "alpha": "", "beta": ""}


def load_loss(c, iout, f):
    """Iout / (2 C f) in V, the model's load loss with C_T taken as C."""
    return np.asarray(iout, dtype=float) / (2 * np.asarray(c, dtype=float) * np.asarray(f, dtype=float))


def overloaded(c, iout, f, vdd):
    """True where the load takes more charge per half period (Iout / 2f) than C holds at VDD."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return load_loss(c, iout, f) > np.asarray(vdd, dtype=float)


def amount(name, value):
    return f"{value:.6g} {UNITS[name]}".rstrip()


def quantity(name, value):
    return f"{name} = {amount(name, value)}"


def overload_text(c, iout, f, vdd):
    return (f"Iout/(2 C f) = {float(load_loss(c, iout, f)):.4g} V exceeds VDD "
            f"({quantity('c', c)}, {quantity('iout', iout)}, {quantity('f', f)}, {quantity('vdd', vdd)})")


def refuse_overload(figure, c, iout, f, vdd):
    c, iout, f, vdd = np.broadcast_arrays(c, iout, f, vdd)
    bad = overloaded(c, iout, f, vdd)
    if not bad.any():
        return
    index = tuple(int(i) for i in np.argwhere(bad)[0])
    where = f" at element {index} ({int(bad.sum())} of {bad.size})" if bad.ndim else ""
    raise DomainError(f"{figure}: overloaded{where}, "
                      + overload_text(float(c[index]), float(iout[index]), float(f[index]), float(vdd[index])))


def real(value):
    """The value as a float, or None for anything that is not one real number."""
    if isinstance(value, (bool, str, bytes)) or np.ndim(value) != 0:
        return None
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def domain(c, w, iout, f, vdd, alpha, beta, condition=None):
    """Reasons why one point lies outside the fitted ranges or is overloaded, empty inside.

    With a condition name, C and VDD are held to that condition's own simulated C and supply,
    and without one to the span of the six conditions.
    """
    if condition is None:
        c_range, vdd_range = C_RANGE, VDD_RANGE
    elif condition in CONDITIONS:
        own_vdd, c_range = CONDITIONS[condition]
        vdd_range = (own_vdd, own_vdd)
    else:
        raise ValueError(f"no fitted range for condition {condition!r}")
    ranges = dict(RANGES, c=c_range, vdd=vdd_range)
    where = f" of {condition}" if condition else ""

    reasons = []
    found = {}
    for name, value in {"c": c, "w": w, "iout": iout, "f": f, "vdd": vdd, "alpha": alpha, "beta": beta}.items():
        number = real(value)
        if number is None:
            reasons.append(f"{name} is not a number: {value!r}")
            continue
        if math.isnan(number):
            reasons.append(f"{name} is NaN")
            continue
        found[name] = number
        low, high = ranges[name]
        own = where if name in ("c", "vdd") else ""
        if number < low - RANGE_TOLERANCE * abs(low):
            reasons.append(f"{quantity(name, number)} is below the fitted {amount(name, low)}{own}")
        elif number > high + RANGE_TOLERANCE * abs(high):
            reasons.append(f"{quantity(name, number)} is above the fitted {amount(name, high)}{own}")

    if {"c", "iout", "f", "vdd"} <= found.keys():
        load = (found["c"], found["iout"], found["f"], found["vdd"])
        loss = float(load_loss(*load[:3]))
        if overloaded(*load):
            reasons.append("overloaded, " + overload_text(*load))
        elif loss > LOAD_LOSS_MAXIMUM * (1 + RANGE_TOLERANCE):
            reasons.append(f"Iout/(2 C f) = {loss:.4g} V is above the fitted {LOAD_LOSS_MAXIMUM:.4g} V")
    return reasons


# EQUATIONS
def vneg_unchecked(c, w, iout, f, vdd, alpha, k1, k2, r_unit, c_unit):
    total = c + alpha * c + c_unit * w
    loss_rc = (k1 + k2 * iout) * c * vdd * np.exp(-w / (2 * r_unit * total * f))
    return -(c * vdd - loss_rc - iout / (2 * f)) / total


def supply_unchecked(c, w, iout, f, vdd, alpha, beta, c_unit, c_buffer, i_leak):
    top = alpha * c + c_unit * w
    clock = 2 * beta * c * vdd * f
    swing = 2 * top * (c / (c + top)) * vdd * f
    return iout + clock + swing + c_buffer * vdd * f + i_leak


def vneg(c, w, iout, f, vdd, alpha, beta, constants):
    """VNEG in V (negative) of the one-stage negative pump, from SI inputs (F, m, A, Hz, V)."""
    c, w, iout, f, vdd, alpha, beta = inputs(c, w, iout, f, vdd, alpha, beta, constants)
    refuse_overload("vneg", c, iout, f, vdd)
    return vneg_unchecked(c, w, iout, f, vdd, alpha,
                          constants.k1, constants.k2, constants.r_unit, constants.c_unit)


def supply(c, w, iout, f, vdd, alpha, beta, constants):
    """Current in A drawn from VDD by the pump and its clock buffer, from SI inputs."""
    c, w, iout, f, vdd, alpha, beta = inputs(c, w, iout, f, vdd, alpha, beta, constants)
    refuse_overload("supply", c, iout, f, vdd)
    return supply_unchecked(c, w, iout, f, vdd, alpha, beta, constants.c_unit, constants.c_buffer,
                            constants.i_leak)
