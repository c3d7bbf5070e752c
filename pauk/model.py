import json
import math
import numbers
import pathlib
from dataclasses import asdict, dataclass, fields

import numpy as np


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
    return vneg_unchecked(c, w, iout, f, vdd, alpha,
                          constants.k1, constants.k2, constants.r_unit, constants.c_unit)


def supply(c, w, iout, f, vdd, alpha, beta, constants):
    """Current in A drawn from VDD by the pump and its clock buffer, from SI inputs."""
    c, w, iout, f, vdd, alpha, beta = inputs(c, w, iout, f, vdd, alpha, beta, constants)
    return supply_unchecked(c, w, iout, f, vdd, alpha, beta, constants.c_unit, constants.c_buffer,
                            constants.i_leak)
