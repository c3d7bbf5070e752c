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

# the ring is measured on a grid this many times finer than the layout's, so a band reads as m dbu wide once it is
# wider than m - 0.2 dbu: exact on the axes, and within 0.2 dbu of the snapped edges of a ring off the axes
SCALE = 10


class InputError(Exception):
    pass


@dataclass
class Ring:
    box: tuple               # um, (left, bottom, right, top) of the ring
    hole: tuple              # um, the hole this entry stands for; a ring with two holes makes two entries
    holes: int               # holes of the ring
    width: float             # um, narrowest band that keeps a hole apart from another hole or from the outside
    width_dbu: int
    uncovered: float = 0.0   # um2 of the hole not over nBuLay
    gap: tuple = None        # um, box around that part of the hole
    devices: list = field(default_factory=list)  # indices into FileReport.isolated
    gates: int = 0           # gates on those diffusions
    needed: bool = False     # the best ring of at least one of its diffusions
    passed: bool = False

    @property
    def covered(self):
        return self.gap is None

    @property
    def status(self):
        if self.passed:
            return "PASS"
        if self.needed:
            return "FAIL"
        return "IGNORED"


@dataclass
class Device:
    box: tuple               # um, one NMOS diffusion as drawn: Activ not under pSD and not wholly in NWell
    gates: int
    over: bool               # touches nBuLay
    crossing: tuple = None   # um, box around the part of it under NWell
    rings: list = field(default_factory=list)   # indices into FileReport.rings, the holes it sits in
    best: int = None         # covered before uncovered, then widest
    passed: bool = False


@dataclass
class FileReport:
    path: str
    cell: str
    dbu: float
    gates: int               # every NMOS gate, isolated or not
    rings: list
    isolated: list           # every NMOS diffusion over nBuLay or inside a ring
    passed: bool
    deciding: int = None     # worst ring among the best rings of the diffusions: failed first, then narrowest

    @property
    def open_devices(self):
        return [device for device in self.isolated if not device.rings]

    @property
    def crossed_devices(self):
        return [device for device in self.isolated if device.crossing is not None]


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
    # eroding the ring by half of w joins a hole to another hole or to the outside once a band narrower than w parts
    # them; a sliver or a spur, such as merging rotated rectangles leaves behind, parts nothing and does not count
    shape = db.Region(polygon.transformed(db.ICplxTrans(SCALE)))
    count = polygon.holes()

    def holds(width):
        return sum(part.holes() for part in shape.sized(-(SCALE * width // 2 - 1)).each()) == count

    box = polygon.bbox()
    low, high = 0, max(box.width(), box.height())   # a band around a hole is narrower than the ring's box
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def holes(polygon):
    for number in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(number))))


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

    # p+ taps sit in the same p-well as the NMOS, so a hole is checked whole, not only under the diffusions.
    # A diffusion is judged whole, so NWell across it cannot leave two halves that each sit in a ring hole.
    diffusions = (activ - select).merged().not_inside(nwell)
    gates = (poly & diffusions).merged()
    number = {polygon: index for index, polygon in enumerate(diffusions.each())}
    over = {number[polygon] for polygon in diffusions.interacting(buried).each()}

    # a diffusion stays clear of the ring, which is NWell, so it lies wholly in one of its holes or wholly outside
    rings, held = [], {}
    for polygon in (nwell & buried).merged().each():
        if polygon.holes() == 0:
            continue
        width = narrowest(polygon)
        for hole in holes(polygon):
            # nBuLay over the whole hole is one piece with the ring's, which is nBuLay up to the hole's edge
            gap = hole - buried
            ring = Ring(microns(polygon.bbox(), dbu), microns(hole.bbox(), dbu), polygon.holes(), width * dbu, width,
                        gap.area() * dbu * dbu, None if gap.is_empty() else microns(gap.bbox(), dbu))
            for diffusion in diffusions.inside(hole).each():
                held.setdefault(number[diffusion], []).append(len(rings))
            rings.append(ring)

    devices = []
    for diffusion, index in number.items():
        if index not in over and index not in held:
            continue
        crossing = db.Region(diffusion) & nwell
        device = Device(microns(diffusion.bbox(), dbu), gates.interacting(db.Region(diffusion)).count(), index in over,
                        None if crossing.is_empty() else microns(crossing.bbox(), dbu), held.get(index, []))
        for ring in device.rings:
            rings[ring].devices.append(len(devices))
            rings[ring].gates += device.gates
        devices.append(device)
    for ring in rings:
        ring.passed = ring.width_dbu >= minimum and (ring.covered or not ring.devices)

    # BEST RING PER DIFFUSION
    for device in devices:
        if not device.rings:
            continue
        device.best = max(device.rings, key=lambda index: (rings[index].covered, rings[index].width_dbu))
        device.passed = rings[device.best].passed and device.crossing is None
        rings[device.best].needed = True

    deciding = None
    best = [device.best for device in devices if device.best is not None]
    if best:
        deciding = min(best, key=lambda index: (rings[index].passed, rings[index].width_dbu, -rings[index].uncovered,
                                                index))
    return FileReport(path, top.name, dbu, gates.count(), rings, devices,
                      all(device.passed for device in devices), deciding)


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


def plural(count, noun):
    return f"{count} {noun}{'s' if count != 1 else ''}"


def lines(report):
    digits = places(report.dbu)
    name = report.path
    text = []
    for ring in report.rings:
        where = f"ring {box_text(ring.box, digits)} um"
        if ring.holes > 1:
            where += f" around hole {box_text(ring.hole, digits)} um"
        line = (f"{name}: {where}, {plural(ring.gates, 'isolated gate')}, narrowest {ring.width:.{digits}f} um, "
                f"{ring.status}")
        if not ring.passed:
            reasons = []
            if ring.width_dbu < limit_dbu(report.dbu):
                reasons.append(f"below {RING_MINIMUM:.2f} um")
            if ring.devices and not ring.covered:
                reasons.append("hole not wholly over nBuLay")
            if not ring.needed:
                reasons.append("its diffusions sit in a better ring" if ring.devices
                               else "no isolated diffusion inside")
            line += f" ({', '.join(reasons)})"
        text.append(line)
        if ring.devices and not ring.covered:
            text.append(f"{name}: ring hole {box_text(ring.hole, digits)} um holds NMOS diffusion but is not wholly "
                        f"over nBuLay ({ring.uncovered:.{2 * digits}f} um2 uncovered within "
                        f"{box_text(ring.gap, digits)} um), {ring.status}")
    for device in report.open_devices:
        text.append(f"{name}: NMOS diffusion {box_text(device.box, digits)} um is over nBuLay but inside no closed "
                    f"NWell-nBuLay ring, FAIL")
    for device in report.crossed_devices:
        text.append(f"{name}: NMOS diffusion {box_text(device.box, digits)} um lies partly under NWell "
                    f"(within {box_text(device.crossing, digits)} um), FAIL")

    if not report.isolated:
        text.append(f"{name}: no isolated gate ({plural(report.gates, 'NMOS gate')} outside nBuLay), PASS")
        return text
    gates = sum(device.gates for device in report.isolated)
    summary = (f"{name}: {plural(len(report.isolated), 'isolated NMOS diffusion')} with {gates} of "
               f"{plural(report.gates, 'NMOS gate')}")
    if report.open_devices:
        summary += f", {len(report.open_devices)} inside no closed ring"
    if report.crossed_devices:
        summary += f", {len(report.crossed_devices)} partly under NWell"
    uncovered = [device for device in report.isolated
                 if device.best is not None and not report.rings[device.best].covered]
    if uncovered:
        summary += f", {len(uncovered)} in no ring hole wholly over nBuLay"
    if report.deciding is not None:
        ring = report.rings[report.deciding]
        summary += f", deciding ring {box_text(ring.box, digits)} um at {ring.width:.{digits}f} um"
    text.append(f"{summary}, {verdict(report.passed)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pauk.checks.isolation",
                                     description=f"NWell-nBuLay ring of at least {RING_MINIMUM} um (nmosi.d), "
                                                 "its hole wholly over nBuLay, around every NMOS diffusion "
                                                 "over nBuLay, and no NWell over part of such a diffusion")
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
    devices = sum(len(report.isolated) for report in reports)
    gates = sum(device.gates for report in reports for device in report.isolated)
    passed = not failed and not errors
    summary = (f"isolation: {plural(len(arguments.files), 'file')}, "
               f"{plural(devices, 'isolated NMOS diffusion')} with {plural(gates, 'gate')}")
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
