import math
import numbers
import pathlib
import tomllib

from pauk.cell import ParameterError

DEFAULT = pathlib.Path(__file__).resolve().parent.parent / "designs" / "switch_driver.toml"
FREQUENCY_RANGE = (5.0, 40.0)   # MHz, the design frequency's range (PAUK switch driver architecture, section Block)


class SizingError(ParameterError):
    pass


def load(path=DEFAULT):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sizing file missing: {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def frequency(sizes):
    """The design frequency of CLK in Hz, from [clock] frequency in MHz."""
    clock = sizes.get("clock")
    if not isinstance(clock, dict) or "frequency" not in clock:
        raise SizingError("sizes: [clock] frequency (MHz) missing")
    value = clock["frequency"]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizingError(f"clock.frequency = {value!r} is not a number of MHz")
    low, high = FREQUENCY_RANGE
    if not low <= value <= high:
        raise SizingError(f"clock.frequency = {value:g} MHz is outside {low:g} to {high:g} MHz")
    return value * 1e6


def period(sizes=None):
    return 1 / frequency(load() if sizes is None else sizes)
