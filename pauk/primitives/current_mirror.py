from pauk.cell import ParameterError, number_name, plain_numbers, require, require_count
from pauk.geometry import snap
from pauk.primitives.mos import MODELS
from pauk.primitives.unit_row import check_row, unit_row

# PAUK CEILINGS
# 100 reference fingers with four outputs of ratio 10 fill the 4100 units that unit_row draws in a row
RATIO_MAXIMUM = 10
OUTPUT_MAXIMUM = 4


def finger_order(fingers, ratios, outputs):
    # every output is split about the reference, the first innermost, and an odd finger goes to the shorter side
    left, right = [], []
    for net, ratio in zip(outputs, ratios):
        count = ratio * fingers
        half = count // 2
        extra = count - 2 * half
        left_extra = extra if len(left) < len(right) else 0
        left = [net] * (half + left_extra) + left
        right = right + [net] * (half + extra - left_extra)
    return left + ["IN"] * fingers + right


def check(kind, w, l, fingers, ratio, dummies):
    ratios = list(ratio) if isinstance(ratio, (list, tuple)) else [ratio]
    if not ratios:
        raise ParameterError("ratio = [] is outside its limit (at least one output)")
    require(len(ratios) <= OUTPUT_MAXIMUM, "ratio", ratio, f"at most {OUTPUT_MAXIMUM} outputs")
    for value in ratios:
        require_count("ratio", value, 1, RATIO_MAXIMUM)
    check_row(kind, w, l, fingers, dummies)


@plain_numbers
def current_mirror(layout, kind="nmos", w=1.0, l=0.13, fingers=1, ratio=1, dummies=1, name=None):
    """Diode-connected reference on pin IN in the middle of one or more outputs of ratio times its fingers."""
    check(kind, w, l, fingers, ratio, dummies)
    several = isinstance(ratio, (list, tuple))
    ratios = list(ratio) if several else [ratio]

    finger = snap(w / fingers)
    outputs = [f"OUT{index + 1}" for index in range(len(ratios))] if several else ["OUT"]
    order = finger_order(fingers, ratios, outputs)
    label = "_".join(str(value) for value in ratios)
    name = name or f"current_mirror_{kind}_w{number_name(w)}_l{number_name(l)}_f{fingers}_r{label}_d{dummies}"
    cell = unit_row(layout, kind, finger, l, name, ["IN", *outputs, "S", "B"],
                    [(net, "IN") for net in order], ["IN", *outputs], dummies)
    cell.order = order

    size = f"w={finger:g}u l={snap(l):g}u ng=1"
    for index in range(fingers):
        cell.device(f"XMR{index + 1} IN IN S B {MODELS[kind]} {size}")
    for number, (net, value) in enumerate(zip(outputs, ratios), start=1):
        prefix = f"XMO{number}_" if several else "XMO"
        for index in range(value * fingers):
            cell.device(f"{prefix}{index + 1} {net} IN S B {MODELS[kind]} {size}")
    return cell
