from pauk.cell import ParameterError, number_name, plain_numbers
from pauk.geometry import snap
from pauk.primitives.mos import MODELS
from pauk.primitives.unit_row import check_row, unit_row

PATTERNS = {"interdigitated": "ab", "common_centroid": "abba"}
NETS = {"A": ("DA", "GA"), "B": ("DB", "GB")}
TRACKS = ["DA", "GA", "GB", "DB"]  # bottom up, so that A and B mirror each other


def finger_order(pattern, fingers):
    if pattern == "interdigitated":
        return "AB" * fingers
    return "ABBA" * (fingers // 2)


def check(kind, w, l, fingers, pattern, dummies):
    check_row(kind, w, l, fingers, dummies)
    if pattern not in PATTERNS:
        raise ParameterError(f"pattern = {pattern} is outside its limit ({' or '.join(PATTERNS)})")
    if pattern == "common_centroid" and fingers % 2:
        raise ParameterError(f"fingers = {fingers} is outside its limit (an even number for common_centroid)")


@plain_numbers
def matched_pair(layout, kind="nmos", w=1.0, l=0.13, fingers=2, pattern="interdigitated", dummies=1, name=None):
    """Devices A and B of one size, finger by finger in one row, on their own drain and gate buses."""
    check(kind, w, l, fingers, pattern, dummies)
    finger = snap(w / fingers)
    order = finger_order(pattern, fingers)
    name = name or f"matched_pair_{kind}_w{number_name(w)}_l{number_name(l)}_f{fingers}_{PATTERNS[pattern]}_d{dummies}"
    cell = unit_row(layout, kind, finger, l, name, ["DA", "DB", "GA", "GB", "S", "B"],
                    [NETS[device] for device in order], TRACKS, dummies)
    cell.order = order

    size = f"w={finger:g}u l={snap(l):g}u ng=1"
    for device, (drain, gate) in NETS.items():
        for index in range(fingers):
            cell.device(f"XM{device}{index + 1} {drain} {gate} S B {MODELS[kind]} {size}")
    return cell
