import argparse
import gzip
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from pauk.layers import DRAWING

# LAYOUT RULES, SECTION 6.5
RING_MINIMUM = 0.62  # nmosi.d, NWell AND nBuLay ring around an iso-p-well


class InputError(Exception):
    pass


@dataclass
class Ring:
    box: tuple               # um, (left, bottom, right, top)
    width: float             # um, narrowest anywhere on the ring
    width_dbu: int
    gates: list = field(default_factory=list)   # indices into FileReport.isolated
    needed: bool = False     # the widest ring of at least one of its gates
    passed: bool = False

    @property
    def status(self):
        if self.passed:
            return "PASS"
        if self.needed:
            return "FAIL"
        return "IGNORED"


@dataclass
class Gate:
    box: tuple               # um
    centre: tuple            # um
    rings: list = field(default_factory=list)   # indices into FileReport.rings
    best: int = None         # widest enclosing ring
    passed: bool = False


@dataclass
class FileReport:
    path: str
    cell: str
    dbu: float
    gates: int               # every NMOS gate, isolated or not
    rings: list
    isolated: list
    passed: bool
    deciding: int = None     # narrowest ring among the best rings of the gates

    @property
    def open_gates(self):
        return [gate for gate in self.isolated if not gate.rings]


# READING
def sniff(path):
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
        except (OSError, EOFError) as error:
            raise InputError(f"{path}: unreadable gzip stream ({error})")
    # a GDS stream opens with its HEADER record, type 0x00 and data type 0x02
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise InputError(f"{path}: not a GDS stream (no HEADER record)")


def load(path):
    path = os.fspath(path)
    if not os.path.exists(path):
        raise InputError(f"{path}: file not found")
    if not os.path.isfile(path):
        raise InputError(f"{path}: not a file")
    sniff(path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "reader error"
        raise InputError(f"{path}: unreadable GDS ({reason})")

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if all(db.Region(top.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        raise InputError(f"{path}: no shapes in top cell {top.name}")
    return layout, top


def region(layout, top, name):
    number, datatype = DRAWING[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# GEOMETRY
def narrowest(polygon):
    # width_check(w) flags spans below w, so the width is the largest w that finds nothing
    shape = db.Region(polygon)
    box = polygon.bbox()
    low, high = 1, max(box.width(), box.height()) + 1
    while shape.width_check(high).is_empty():
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if shape.width_check(middle).is_empty():
            low = middle
        else:
            high = middle
    return low


def microns(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def limit_dbu(dbu):
    return math.ceil(RING_MINIMUM / dbu - 1e-6)


# CHECK
def check_layout(layout, top, path=""):
    dbu = layout.dbu
    minimum = limit_dbu(dbu)

    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    select = region(layout, top, "pSD")
    nwell = region(layout, top, "NWell")
    buried = region(layout, top, "nBuLay")

    gates = ((poly & activ) - select - nwell).merged()
    isolated = list(gates.interacting(buried).each())
    report_gates = [Gate(microns(gate.bbox(), dbu), (gate.bbox().center().x * dbu, gate.bbox().center().y * dbu))
                    for gate in isolated]

    rings = []
    for polygon in (nwell & buried).merged().each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(polygon).hulls()
        width = narrowest(polygon)
        ring = Ring(microns(polygon.bbox(), dbu), width * dbu, width, passed=width >= minimum)
        for number, gate in enumerate(isolated):
            if not db.Region(gate).inside(hull).is_empty():
                ring.gates.append(number)
                report_gates[number].rings.append(len(rings))
        rings.append(ring)

    # BEST RING PER GATE
    for gate in report_gates:
        if not gate.rings:
            continue
        gate.best = max(gate.rings, key=lambda number: rings[number].width_dbu)
        gate.passed = rings[gate.best].passed
        rings[gate.best].needed = True

    deciding = None
    best = [gate.best for gate in report_gates if gate.best is not None]
    if best:
        deciding = min(best, key=lambda number: (rings[number].width_dbu, number))
    return FileReport(path, top.name, dbu, gates.count(), rings, report_gates,
                      all(gate.passed for gate in report_gates), deciding)


def check(path):
    layout, top = load(path)
    return check_layout(layout, top, os.fspath(path))


# REPORT
def places(dbu):
    return max(3, -math.floor(math.log10(dbu) + 1e-9))


def box_text(box, digits):
    return "(" + ", ".join(f"{value:.{digits}f}" for value in box) + ")"


def verdict(passed):
    return "PASS" if passed else "FAIL"


def lines(report):
    digits = places(report.dbu)
    name = report.path
    text = []
    for ring in report.rings:
        count = len(ring.gates)
        line = (f"{name}: ring {box_text(ring.box, digits)} um, {count} isolated gate{'s' if count != 1 else ''}, "
                f"narrowest {ring.width:.{digits}f} um, {ring.status}")
        if ring.status == "IGNORED":
            reason = "its gates sit in a wider ring" if count else "no isolated gate inside"
            line += f" (below {RING_MINIMUM:.2f} um, {reason})"
        text.append(line)
    for gate in report.open_gates:
        centre = ", ".join(f"{value:.{digits}f}" for value in gate.centre)
        text.append(f"{name}: gate at ({centre}) um is over nBuLay but inside no closed NWell-nBuLay ring, FAIL")

    if not report.isolated:
        text.append(f"{name}: no isolated gate ({report.gates} NMOS gate{'s' if report.gates != 1 else ''} "
                    f"outside nBuLay), PASS")
        return text
    summary = f"{name}: {len(report.isolated)} of {report.gates} NMOS gates over nBuLay"
    if report.open_gates:
        summary += f", {len(report.open_gates)} inside no closed ring"
    if report.deciding is not None:
        ring = report.rings[report.deciding]
        summary += f", deciding ring {box_text(ring.box, digits)} um at {ring.width:.{digits}f} um"
    text.append(f"{summary}, {verdict(report.passed)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pauk.checks.isolation",
                                     description=f"NWell-nBuLay ring of at least {RING_MINIMUM} um "
                                                 "around every isolated NMOS gate (nmosi.d)")
    parser.add_argument("files", nargs="*", metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    if not arguments.files:
        print("isolation: no GDS file given, FAIL", file=sys.stderr)
        return 2

    reports, errors = [], 0
    for path in arguments.files:
        try:
            report = check(path)
        except InputError as error:
            print(f"{error}, FAIL", file=sys.stderr)
            errors += 1
            continue
        for line in lines(report):
            print(line)
        reports.append(report)

    # SUMMARY
    failed = sum(not report.passed for report in reports)
    gates = sum(len(report.isolated) for report in reports)
    passed = not failed and not errors
    summary = (f"isolation: {len(arguments.files)} file{'s' if len(arguments.files) != 1 else ''}, "
               f"{gates} isolated gate{'s' if gates != 1 else ''}")
    if failed:
        summary += f", {failed} failed"
    if errors:
        summary += f", {errors} unreadable"
    deciding = [(report.rings[report.deciding], report) for report in reports if report.deciding is not None]
    if deciding:
        ring, report = min(deciding, key=lambda pair: pair[0].width)
        digits = places(report.dbu)
        summary += f", narrowest deciding ring {ring.width:.{digits}f} um in {report.path} at {box_text(ring.box, digits)}"
    print(f"{summary}, {verdict(passed)}")
    if errors:
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
