from dataclasses import dataclass

import klayout.db as db

from pauk import layers
from pauk.cell import Cell, ParameterError, drawn, number_name, plain, require_count
from pauk.design import SizingError
from pauk.geometry import cuts, rect, snap, via_stack
from pauk.primitives.current_mirror import check as check_mirror, current_mirror
from pauk.primitives.guard_ring import guard_ring
from pauk.primitives.matched_pair import check as check_pair, matched_pair
from pauk.primitives.mos import check as check_mos, mos, strips
from pauk.primitives.resistor import check as check_resistor, resistor

PINS = ["CLK", "A", "B", "RELEASE", "VNEG", "VDD", "VSS"]
LENGTH = 0.13
PAIR = (2, "common_centroid", 1)      # fingers, pattern and dummies of the detector's input pair
MIRROR = (1, 1, 1)                    # fingers, ratio and dummies of its NMOS mirror

# WIRING
WIRE = 0.29           # one cut wide, with 0.05 on both sides
PAD = 0.50            # via landing, long enough for the Metal2 to Metal4 minimum area
TRACK = 0.40          # Metal4 track in a gate channel
PITCH = 0.80          # track to track in a gate channel
MARGIN = 0.55         # gate channel edge to the first track centre
RAIL = 0.80           # Metal2 supply rail of a slice
POWER_RAIL = 1.60     # rail of the output slice, which carries the output current
SLICE_GAP = 0.60
SPINE = 1.50          # Metal3 supply spine
SPACE = 0.30          # metal to metal, above Mn.e

# CHAIN FLOORPLAN, DISTANCES FROM THE AXIS
INNER = 2.20          # origin of the cross-coupled and soft-start columns
INNER_REACH = 0.90    # inward gate extension of those columns, for their via stacks
STACK = 0.60          # via stack centre inside that extension
OUTPUT_SPINE = 1.50   # a4 spine between the soft-start gate and the last stage
DIVIDER_SPACE = 0.36  # EXTBlock of one divider unit to the tap pSD of the next, EXTB.c and 50 nm
BAR = 0.30            # Metal1 VSS bar over a row of divider units
JOG = 0.70            # divider tap jogs in one row, each above the riser end of the one before
RING = 0.50


# SIZING
def entry(table, key, path):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{path}.{key} is missing from the sizing file")
    return plain(table[key])


def listed(table, key, path, count):
    value = entry(table, key, path)
    if not isinstance(value, list) or len(value) != count:
        raise SizingError(f"{path}.{key} = {value!r} is outside its limit (a list of {count})")
    return value


def device_size(table, path, kind, width_key, fingers_key):
    w = entry(table, width_key, path)
    l = plain(table.get("l", LENGTH))
    fingers = plain(table.get(fingers_key, 1))
    try:
        check_mos(kind, w, l, fingers)
    except ParameterError as error:
        raise SizingError(f"{path}: {error}") from None
    return w, l, fingers


def inverter_size(table, path):
    return {"n": device_size(table, path, "nmos", "n", "n_fingers"),
            "p": device_size(table, path, "pmos", "p", "p_fingers")}


def single_size(table, path, kind):
    w = entry(table, "w", path)
    l = entry(table, "l", path)
    try:
        check_mos(kind, w, l, 1)
    except ParameterError as error:
        raise SizingError(f"{path}: {error}") from None
    return w, l, 1


def resistor_unit(table, key, path):
    unit = entry(table, key, path)
    size = tuple(entry(unit, name, f"{path}.{key}") for name in ("w", "l", "segments"))
    try:
        check_resistor(*size)
    except ParameterError as error:
        raise SizingError(f"{path}.{key}: {error}") from None
    if size[2] % 2:
        # both ends of a unit must lie at its head edge, where the series links run
        raise SizingError(f"{path}.{key}.segments = {size[2]} is outside its limit (an even number)")
    return size


def read_sizes(sizes):
    top = entry(sizes, "clock_buffer", "sizes")
    path = "clock_buffer"
    buffer = {
        "split": inverter_size(entry(top, "split", path), f"{path}.split"),
        "stages": [inverter_size(item, f"{path}.stages[{k}]") for k, item in enumerate(listed(top, "stages", path, 3))],
        "cross": [inverter_size(item, f"{path}.cross[{k}]") for k, item in enumerate(listed(top, "cross", path, 3))],
        "soft_gate": inverter_size(entry(top, "soft_gate", path), f"{path}.soft_gate"),
    }
    buffer["soft_resistor"] = single_resistor(top, "soft_resistor", path)
    return buffer, read_detector(top)


def single_resistor(table, key, path):
    unit = entry(table, key, path)
    size = (entry(unit, "w", f"{path}.{key}"), entry(unit, "l", f"{path}.{key}"))
    try:
        check_resistor(*size, 1)
    except ParameterError as error:
        raise SizingError(f"{path}.{key}: {error}") from None
    return size


def read_detector(top):
    table = entry(top, "detector", "clock_buffer")
    path = "clock_buffer.detector"
    detector = {key: resistor_unit(table, key, path) for key in ("unit", "unit_vdd")}
    for key, count in (("divider_vneg", 2), ("divider_vdd", 3)):
        units = listed(table, key, path, count)
        for k, value in enumerate(units):
            require_count(f"{path}.{key}[{k}]", value, 1, 100)
        detector[key] = list(units)
    for key, kind in (("hysteresis", "nmos"), ("tail", "pmos"), ("pair", "pmos"), ("mirror", "nmos"),
                      ("gain", "nmos"), ("load", "pmos")):
        detector[key] = single_size(entry(table, key, path), f"{path}.{key}", kind)
    detector["inverters"] = [inverter_size(item, f"{path}.inverters[{k}]")
                             for k, item in enumerate(listed(table, "inverters", path, 3))]
    for key, check, shape in (("pair", check_pair, ("pmos",) + detector["pair"][:2] + PAIR),
                              ("mirror", check_mirror, ("nmos",) + detector["mirror"][:2] + MIRROR)):
        try:
            check(*shape)
        except ParameterError as error:
            raise SizingError(f"{path}.{key}: {error}") from None
    return detector


# DRAWING IN HALF COORDINATES
# u runs outward from the mirror axis, so one routine draws chain A (side -1) and chain B (side +1)
class Half:
    def __init__(self, cell, side):
        self.cell = cell
        self.side = side

    def x(self, u):
        return snap(self.side * u)

    def real(self, box):
        a, b = self.x(box.left), self.x(box.right)
        return db.DBox(min(a, b), snap(box.bottom), max(a, b), snap(box.top))

    def rect(self, layer, u1, y1, u2, y2):
        box = self.real(db.DBox(u1, y1, u2, y2))
        return rect(self.cell, layer, box.left, box.bottom, box.right, box.top)

    def cuts(self, cut, u1, y1, u2, y2, enclosure=0.05):
        box = self.real(db.DBox(u1, y1, u2, y2))
        return cuts(self.cell, cut, box.left, box.bottom, box.right, box.top, enclosure)

    def stack(self, u, y, bottom, top):
        box = self.real(db.DBox(u - WIRE / 2, y - PAD / 2, u + WIRE / 2, y + PAD / 2))
        via_stack(self.cell, box.left, box.bottom, box.right, box.top, bottom, top)

    def turn(self, child, u, y, name, nets):
        """Place a child turned flat, its local y running inward along u and its local x running down."""
        code = db.DTrans.M135 if self.side > 0 else db.DTrans.R270
        self.cell.place(child, db.DTrans(db.DVector(self.x(u), y)) * code, name, nets)
        return Turned(child, u, y)

    def place(self, child, u, y, flip, name, nets):
        code = {(1, False): db.DTrans.R0, (1, True): db.DTrans.M0,
                (-1, False): db.DTrans.M90, (-1, True): db.DTrans.R180}[(self.side, flip)]
        self.cell.place(child, db.DTrans(db.DVector(self.x(u), y)) * code, name, nets)
        return Placed(child, u, y, flip)


@dataclass
class Placed:
    cell: Cell
    u: float
    y: float
    flip: bool
    mirror: bool = False

    def level(self, local):
        return snap(self.y - local if self.flip else self.y + local)

    def box(self, local):
        a, b = self.level(local.bottom), self.level(local.top)
        if self.mirror:
            return db.DBox(snap(self.u - local.right), min(a, b), snap(self.u - local.left), max(a, b))
        return db.DBox(snap(self.u + local.left), min(a, b), snap(self.u + local.right), max(a, b))

    def port(self, pin):
        return self.box(self.cell.port(pin).box)

    def extent(self):
        return self.box(self.cell.bbox())

    def drains(self):
        device = next(self.cell.cell.each_inst()).cell
        metal = strips(device, "Metal1")
        return [db.DBox(*strip) for strip in metal[1::2]]


def shared_resistor(layout, w, l, segments):
    # resistor() draws a new cell on every call, unlike mos(), so a second copy must reuse the first
    name = f"resistor_w{number_name(w)}_l{number_name(l)}_s{segments}"
    return drawn(layout, name) or resistor(layout, w, l, segments)


@dataclass
class Turned:
    cell: Cell
    u: float
    y: float

    def box(self, local):
        return db.DBox(snap(self.u - local.top), snap(self.y - local.right), snap(self.u - local.bottom),
                       snap(self.y - local.left))

    def port(self, pin):
        return self.box(self.cell.port(pin).box)

    def extent(self):
        return self.box(self.cell.bbox())


def tap_depth(cell):
    return -cell.port("B").box.bottom


def tie_source(half, device):
    """Source bar to body tap on Metal2."""
    source, body = device.port("S"), device.port("B")
    left, right = max(source.left, body.left), min(source.right, body.right)
    half.rect("Metal2", left, min(source.top, body.top), right, max(source.bottom, body.bottom))


def gate_plate(half, n, p, inward=0.0, outward=0.0):
    """Metal2 plate joining the gate bars of an inverter, across the gate channel."""
    gn, gp = n.port("G"), p.port("G")
    left = min(gn.left, gp.left) - inward
    right = max(gn.right, gp.right) + outward
    plate = db.DBox(left, gn.bottom, right, gp.top)
    half.rect("Metal2", plate.left, plate.bottom, plate.right, plate.top)
    return plate


def drain_overlay(half, device):
    """Metal2 over every drain strip with a column of Via1, and a Metal3 plate over them with Via2."""
    gate = device.cell.port("G").box
    pad = device.cell.port("D").box
    fingers = device.drains()
    low = min(strip.bottom for strip in fingers)
    high = min(max(strip.top for strip in fingers), gate.bottom - 0.25)
    middle = pad.center().y
    # the kit draws 0.16 um strips, so each is widened to carry a cut column
    for strip in fingers:
        centre = strip.center().x
        box = device.box(db.DBox(centre - WIRE / 2, low, centre + WIRE / 2, high))
        half.rect("Metal1", box.left, box.bottom, box.right, box.top)
        half.rect("Metal2", box.left, box.bottom, box.right, box.top)
        # one Via1 already sits in the drain pad, and a cut that touches it would merge into an odd shape
        for y in cut_column(low, high):
            if abs(y + 0.095 - middle) < 0.42:
                continue
            cut = device.box(db.DBox(centre - 0.095, y, centre + 0.095, y + 0.19))
            half.rect("Via1", cut.left, cut.bottom, cut.right, cut.top)
        half.cuts("Via2", box.left, box.bottom, box.right, box.top)
    first, last = fingers[0].center().x, fingers[-1].center().x
    plate = device.box(db.DBox(first - WIRE / 2, low, last + WIRE / 2, high))
    half.rect("Metal3", plate.left, plate.bottom, plate.right, plate.top)
    return plate


def cut_column(low, high):
    size, space = 0.19, 0.22
    start, stop = low + 0.05, high - 0.05
    count = int((stop - start + space) / (size + space) + 1e-9)
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2
    return [snap(first + k * (size + space)) for k in range(count)]


def drain_strap(half, n, p, overlay):
    """Metal3 from the NMOS drains to the PMOS drains; returns the strap in half coordinates."""
    if overlay:
        low, high = drain_overlay(half, n), drain_overlay(half, p)
    else:
        low, high = n.port("D"), p.port("D")
    left, right = max(low.left, high.left), min(low.right, high.right)
    for bar in (low, high):
        half.rect("Metal3", bar.left, bar.bottom, bar.right, bar.top)
        if not overlay:
            half.cuts("Via2", bar.left, bar.bottom, bar.right, bar.top)
    strap = db.DBox(left, low.bottom, right, high.top)
    half.rect("Metal3", strap.left, strap.bottom, strap.right, strap.top)
    return strap


# CHAIN SLICES
@dataclass
class Slice:
    vss: tuple          # rail, bottom and top
    n_origin: float
    channel: tuple      # gate channel between the NMOS and the flipped PMOS row
    p_origin: float
    vdd: tuple

    def row(self, k):
        return snap(self.channel[0] + MARGIN + k * PITCH)


def slice_rows(bottom, rail, n_cells, p_cells, rows=3):
    n_origin = snap(bottom + rail + tap_depth(n_cells[0]))
    n_top = snap(n_origin + max(cell.bbox().top for cell in n_cells))
    channel = (n_top, snap(n_top + 2 * MARGIN + (rows - 1) * PITCH))
    p_origin = snap(channel[1] + max(cell.bbox().top for cell in p_cells))
    vdd_bottom = snap(p_origin + tap_depth(p_cells[0]))
    vss = (snap(bottom), snap(bottom + rail))
    return Slice(vss, n_origin, channel, p_origin, (vdd_bottom, snap(vdd_bottom + rail)))


def pair_cells(layout, size):
    return mos(layout, "nmos", *size["n"]), mos(layout, "pmos", *size["p"])


@dataclass
class Chain:
    slices: list
    halves: dict
    placed: dict
    straps: dict


@dataclass
class Plan:
    inner: list         # NMOS and PMOS cells of the cross-coupled and soft-start columns, by slice
    outer: list         # of the stage columns
    origins: list       # u of the stage column, by slice
    a4_spine: float
    trunk: float
    vdd_spine: tuple
    vss_spine: tuple
    reach: float
    soft: float = INNER   # origin of the soft-start column


def chain_plan(layout, buffer):
    inner = [pair_cells(layout, size) for size in buffer["cross"] + [buffer["soft_gate"]]]
    outer = [pair_cells(layout, size) for size in [buffer["split"]] + buffer["stages"]]

    # COLUMNS
    soft_drain = max(inner[3][1].port("D").box.right, inner[3][0].port("D").box.right)
    a4_spine = snap(INNER + soft_drain + 1.40)
    gaps = [1.30, 0.80, 0.80]   # the first holds the two gate ties of chain B's pass gate
    origins = [snap(INNER + max(c.bbox().right for c in inner[k]) + gaps[k] + 0.31) for k in range(3)]
    origins.append(snap(a4_spine + OUTPUT_SPINE + 0.60 + 0.31))
    devices = max(origins[k] + max(c.bbox().right for c in outer[k]) for k in range(4))
    trunk = snap(devices + 0.60 + WIRE / 2)
    vdd_spine = (snap(trunk + WIRE / 2 + 0.60), snap(trunk + WIRE / 2 + 0.60 + SPINE))
    vss_spine = (snap(vdd_spine[1] + 0.60), snap(vdd_spine[1] + 0.60 + SPINE))
    return Plan(inner, outer, origins, a4_spine, trunk, vdd_spine, vss_spine, vss_spine[1])


def chain_rows(plan, bottom):
    slices = []
    for k in range(4):
        rail = POWER_RAIL if k == 3 else RAIL
        slices.append(slice_rows(bottom, rail, [plan.inner[k][0], plan.outer[k][0]],
                                 [plan.inner[k][1], plan.outer[k][1]]))
        bottom = slices[-1].vdd[1] + SLICE_GAP
    return slices


@dataclass
class Site:
    unit: Cell          # the soft-start resistor
    flat: bool
    u: float
    y: float
    top: float


def soft_site(layout, plan, buffer, last):
    """Where the soft-start resistor goes above the last slice: laid flat when the half is wide enough."""
    unit = shared_resistor(layout, *buffer["soft_resistor"], 1)
    extb = unit.bbox()
    drains = Placed(plan.inner[3][1], plan.soft, 0.0, True).drains()
    left = snap(plan.soft + drains[0].center().x - WIRE / 2)
    right = min(snap(plan.soft + drains[-1].center().x + WIRE / 2), snap(left + 3.00))
    u = snap(left + 0.10 + unit.port("MINUS").box.top)
    if u - extb.bottom <= plan.reach - 0.60:
        y = snap(last.vdd[1] + 0.60 + extb.right)
        return Site(unit, True, u, y, snap(y - extb.left))
    u = snap(right + SPACE - unit.port("B").box.left)
    y = snap(last.vdd[1] + 1.20 - extb.bottom)
    return Site(unit, False, u, y, snap(y + extb.top))


def chain(cell, buffer, bottom, plan):
    inner, outer, origins = plan.inner, plan.outer, plan.origins
    trunk, reach = plan.trunk, plan.reach

    # ROWS
    slices = chain_rows(plan, bottom)
    for s in slices:
        rect(cell, "Metal2", -reach, s.vss[0], reach, s.vss[1])
        rect(cell, "Metal2", -reach, s.vdd[0], reach, s.vdd[1])

    halves = {"A": Half(cell, -1), "B": Half(cell, 1)}
    straps = {}
    placed = {}
    for name, half in halves.items():
        own, other = name.lower(), ("b" if name == "A" else "a")
        for k in range(4):
            s = slices[k]
            devices = {}
            for role, column, u in (("X", inner[k], INNER), ("S", outer[k], origins[k])):
                devices[role + "N"] = (column[0], u, s.n_origin, False)
                devices[role + "P"] = (column[1], u, s.p_origin, True)
            nets = slice_nets(k, name, own, other)
            placed[name, k] = {role: half.place(child, u, level, flip, f"M{name}{k}{role}", nets[role])
                               for role, (child, u, level, flip) in devices.items()}
        straps[name] = wire_half(half, name, slices, placed, plan, buffer)

    # NWELL ACROSS EACH PMOS ROW
    for k in range(len(slices)):
        row_well(cell, [(halves[name], placed[name, k][role]) for name in halves for role in ("XP", "SP")])

    cross_buses(cell, slices, halves, straps, trunk, 3)
    return Chain(slices, halves, placed, straps)


def row_well(cell, devices, whole=False):
    """One NWell over the band that the wells of all the given (half, device) pairs share, or over all of them."""
    layout = cell.layout
    wells = []
    for half, device in devices:
        well = db.Region(device.cell.cell.begin_shapes_rec(layers.index(layout, "NWell"))).bbox()
        wells.append(half.real(device.box(well.to_dtype(layout.dbu))))
    low = (min if whole else max)(box.bottom for box in wells)
    high = (max if whole else min)(box.top for box in wells)
    rect(cell, "NWell", min(b.left for b in wells), low, max(b.right for b in wells), high)


def cross_buses(cell, slices, halves, straps, trunk, levels):
    # the a and b buses both cross the axis, so they take rows 2 and 1 at equal lengths, and both trunks
    # start at row 1 so that they stay mirror images, only their cuts differing
    for k in range(levels):
        s = slices[k]
        a_row, b_row = s.row(2), s.row(1)
        a_end = halves["B"].real(straps["B"][k]["cross"]).right
        b_end = halves["A"].real(straps["A"][k]["cross"]).left
        rect(cell, "Metal4", -(trunk + WIRE / 2 + 0.05), a_row - TRACK / 2, a_end, a_row + TRACK / 2)
        rect(cell, "Metal4", b_end, b_row - TRACK / 2, trunk + WIRE / 2 + 0.05, b_row + TRACK / 2)
        following = slices[k + 1]
        for name, half in halves.items():
            own_row = a_row if name == "A" else b_row
            half.rect("Metal3", trunk - WIRE / 2, b_row - PAD / 2, trunk + WIRE / 2, following.row(0) + PAD / 2)
            half.cuts("Via3", trunk - WIRE / 2, own_row - TRACK / 2, trunk + WIRE / 2, own_row + TRACK / 2)
            landing = following.row(0)
            half.cuts("Via2", trunk - WIRE / 2, landing - WIRE / 2, trunk + WIRE / 2, landing + WIRE / 2)


def slice_nets(k, name, own, other):
    vss = {"B": "VSS"}
    vdd = {"B": "VDD"}
    if k == 0:
        if name == "A":
            outer = {"SN": {"D": "a1", "G": "CLK", "S": "VSS", **vss}, "SP": {"D": "a1", "G": "CLK", "S": "VDD", **vdd}}
        else:
            outer = {"SN": {"D": "b1", "G": "VDD", "S": "CLK", **vss}, "SP": {"D": "b1", "G": "VSS", "S": "CLK", **vdd}}
    else:
        outer = {"SN": {"D": f"{own}{k + 1}", "G": f"{own}{k}", "S": "VSS", **vss},
                 "SP": {"D": f"{own}{k + 1}", "G": f"{own}{k}", "S": "VDD", **vdd}}
    if k < 3:
        inner = {"XN": {"D": f"{other}{k + 1}", "G": f"{own}{k + 1}", "S": "VSS", **vss},
                 "XP": {"D": f"{other}{k + 1}", "G": f"{own}{k + 1}", "S": "VDD", **vdd}}
    else:
        out = own.upper()
        inner = {"XN": {"D": out, "G": "RELEASE", "S": f"{own}4", **vss},
                 "XP": {"D": out, "G": "SOFT", "S": f"{own}4", **vdd}}
    return {**outer, **inner}


def wire_half(half, name, slices, placed, plan, buffer):
    """Wiring of one chain, slice by slice, and its soft-start resistor above the last slice."""
    trunk, a4_spine = plan.trunk, plan.a4_spine
    straps = {}
    for k, s in enumerate(slices):
        devices = placed[name, k]
        xn, xp, sn, sp = (devices[role] for role in ("XN", "XP", "SN", "SP"))
        own_row = s.row(2) if name == "A" else s.row(1)
        other_row = s.row(1) if name == "A" else s.row(2)
        wiring = {}

        # CROSS-COUPLED INVERTER
        if k < 3:
            for device in (xn, xp):
                tie_source(half, device)
            left = min(xn.port("G").left, xp.port("G").left)
            gate_plate(half, xn, xp, inward=left - (INNER - INNER_REACH))
            half.stack(INNER - STACK, own_row, "Metal2", "Metal4")
            strap = drain_strap(half, xn, xp, False)
            half.cuts("Via3", strap.left, other_row - TRACK / 2, strap.right, other_row + TRACK / 2)
            wiring["cross"] = strap

        # PASS GATE, ALWAYS ON
        if k == 0 and name == "B":
            clk = clk_column(placed[name, 0])
            pass_gate(half, sn, sp, s, clk)
            strap = drain_strap(half, sn, sp, False)
            half.cuts("Via3", strap.left, own_row - TRACK / 2, strap.right, own_row + TRACK / 2)
            wiring["stage"] = strap
            straps[k] = wiring
            continue

        # STAGE INVERTER
        for device in (sn, sp):
            tie_source(half, device)
        plate = gate_plate(half, sn, sp)
        row = s.row(0)
        if k == 0:
            clk = clk_column(placed[name, 0])
            half.rect("Metal2", plate.right, row - PAD / 2, clk + WIRE / 2, row + PAD / 2)
            half.stack(clk, row, "Metal2", "Metal4")
        else:
            half.rect("Metal2", plate.right, row - PAD / 2, trunk + WIRE / 2 + 0.05, row + PAD / 2)
        if k < 3:
            strap = drain_strap(half, sn, sp, k == 2)
            half.cuts("Via3", strap.left, own_row - TRACK / 2, strap.right, own_row + TRACK / 2)
            wiring["stage"] = strap
            straps[k] = wiring
            continue

        # LAST STAGE AND SOFT START
        spine = (a4_spine, snap(a4_spine + OUTPUT_SPINE))
        output_drains(half, sn, sp, spine)
        straps[k] = {**wiring, **soft_start(half, name, s, xn, xp, spine, plan, buffer)}
    return straps


def output_drains(half, n, p, spine):
    """Drains of the last stage joined on Metal3 and run inward to the a4 spine."""
    low, high = drain_overlay(half, n), drain_overlay(half, p)
    half.rect("Metal3", max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
    for drains in (low, high):
        half.rect("Metal3", spine[0], drains.bottom, drains.left, drains.top)


def soft_start(half, name, s, xn, xp, spine, plan, buffer):
    """Soft-start pass gate beside the last stage and its resistor above the slice."""
    own = name.lower()
    wiring = {}

    # SOFT-START PASS GATE, a4 ON THE SOURCES AND THE OUTPUT ON THE DRAINS
    low, high = drain_overlay(half, xn), drain_overlay(half, xp)
    wiring["drains"] = (low, high)
    output = (high.left, min(high.right, snap(high.left + 3.00)))  # as soft_site() has it
    half.rect("Metal3", max(low.left, high.left), low.bottom, min(low.right, high.right), high.top)
    u = plan.soft - STACK
    for device, track in ((xn, s.row(1)), (xp, s.row(2))):
        gate = device.port("G")
        half.rect("Metal2", plan.soft - INNER_REACH, gate.bottom, gate.left, gate.top)
        half.cuts("Via2", u - WIRE / 2, gate.bottom, u + WIRE / 2, gate.top)
        lower, upper = min(gate.bottom, track - PAD / 2), max(gate.top, track + PAD / 2)
        half.rect("Metal3", u - WIRE / 2, lower, u + WIRE / 2, upper)
        half.cuts("Via3", u - WIRE / 2, track - TRACK / 2, u + WIRE / 2, track + TRACK / 2)
    for device, start in ((xn, None), (xp, snap(output[1] + SPACE))):
        bar = device.port("S")
        half.rect("Metal2", bar.right, bar.bottom, spine[1], bar.top)
        left = bar.left if start is None else start
        half.rect("Metal3", left, bar.bottom, spine[1], bar.top)
        half.cuts("Via2", left, bar.bottom, spine[1], bar.top)

    # SOFT-START RESISTOR ABOVE THE SLICE
    site = soft_site(half.cell.layout, plan, buffer, s)
    nets = {"PLUS": f"{own}4", "MINUS": name, "B": "VSS"}
    if site.flat:
        # laid flat, the output head inside the exit and a4 at the outer head
        r = half.turn(site.unit, site.u, site.y, f"R{name}", nets)
        plus, minus = r.port("PLUS"), r.port("MINUS")
        half.rect("Metal3", min(spine[0], plus.left), plus.bottom, max(spine[1], plus.right), plus.top)
    else:
        r = half.place(site.unit, site.u, site.y, False, f"R{name}", nets)
        plus, minus = r.port("PLUS"), r.port("MINUS")
        half.rect("Metal3", plus.left, plus.bottom, spine[1], plus.top)
        half.rect("Metal3", output[0], minus.bottom, minus.right, minus.top)
    half.rect("Metal3", spine[0], s.vss[1] + 0.30, spine[1], plus.top)
    for head in (plus, minus):
        half.rect("Metal2", head.left, head.bottom, head.right, head.top)
        half.cuts("Via1", head.left, head.bottom, head.right, head.top)
        half.cuts("Via2", head.left, head.bottom, head.right, head.top)
    wiring["exit"] = (output[0], output[1], high.top)
    wiring["tap"] = r.port("B")
    return wiring


def clk_column(devices):
    return snap(devices["SN"].u + max(devices["SN"].cell.bbox().right, devices["SP"].cell.bbox().right) + 0.80)


def pass_gate(half, n, p, s, clk):
    # NMOS gate up to VDD, PMOS gate down to VSS, each on its own Metal3 tie inside the pair
    gn, gp = n.port("G"), p.port("G")
    for gate, reach, u, low, high in ((gn, 1.00, n.u - 0.75, gn.bottom, s.vdd[1]),
                                      (gp, 1.60, p.u - 1.35, s.vss[0], gp.top)):
        half.rect("Metal2", n.u - reach, gate.bottom, gate.left, gate.top)
        half.rect("Metal3", u - WIRE / 2, low, u + WIRE / 2, high)
        half.cuts("Via2", u - WIRE / 2, gate.bottom, u + WIRE / 2, gate.top)
    half.cuts("Via2", n.u - 0.75 - WIRE / 2, s.vdd[0], n.u - 0.75 + WIRE / 2, s.vdd[1])
    half.cuts("Via2", p.u - 1.35 - WIRE / 2, s.vss[0], p.u - 1.35 + WIRE / 2, s.vss[1])

    # SOURCES TO CLK
    low, high = n.port("S"), p.port("S")
    for bar in (low, high):
        half.rect("Metal2", bar.right, bar.bottom, clk + WIRE / 2 + 0.05, bar.top)
        half.cuts("Via2", clk - WIRE / 2, bar.bottom, clk + WIRE / 2, bar.top)
    half.rect("Metal3", clk - WIRE / 2, low.bottom, clk + WIRE / 2, high.top)
    row = s.row(0)
    half.cuts("Via3", clk - WIRE / 2, row - TRACK / 2, clk + WIRE / 2, row + TRACK / 2)


# DETECTOR
def via(cell, cut, x, y):
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def riser(cell, x, start, stop, landing):
    """Metal3 column from a pin at y = start to a track at y = stop, with the cut the pin needs."""
    low, high = min(start, stop), max(start, stop)
    rect(cell, "Metal3", x - WIRE / 2, low - PAD / 2, x + WIRE / 2, high + PAD / 2)
    if landing == "Metal2":
        via(cell, "Via2", x, start)
    elif landing == "Metal4":
        via(cell, "Via3", x, start)
    via(cell, "Via3", x, stop)


@dataclass
class Detector:
    top: float
    tracks: dict        # y of every channel track
    spans: dict         # x from the first to the last column of each track


def real_place(cell, child, x, y, flip, name, nets, mirror=False):
    code = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M0,
            (False, True): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip, mirror)]
    cell.place(child, db.DTrans(db.DVector(x, y)) * code, name, nets)
    return Placed(child, x, y, flip, mirror)


def detector_rows(cell, sizes, bottom, reach):
    layout = cell.layout
    half = Half(cell, 1)

    # DEVICES
    tail_cell = mos(layout, "pmos", *sizes["tail"])
    load_cell = mos(layout, "pmos", *sizes["load"])
    pair_cell = matched_pair(layout, "pmos", *sizes["pair"][:2], *PAIR)
    mirror_cell = current_mirror(layout, "nmos", *sizes["mirror"][:2], *MIRROR)
    hysteresis_cell = mos(layout, "nmos", *sizes["hysteresis"])
    gain_cell = mos(layout, "nmos", *sizes["gain"])
    inverters = [pair_cells(layout, size) for size in sizes["inverters"]]
    n_cells = [mirror_cell, hysteresis_cell, gain_cell] + [n for n, _ in inverters]
    p_cells = [tail_cell, pair_cell, load_cell] + [p for _, p in inverters]
    tracks = ["RELEASE", "SOFT", "R1", "S2", "H", "O", "D", "X", "Y"]
    rows = slice_rows(bottom, RAIL, n_cells, p_cells, rows=len(tracks))
    y = {net: rows.row(k) for k, net in enumerate(tracks)}

    # PMOS ROW, FLIPPED UNDER THE VDD RAIL
    # the tail and the load reach under the supply spines, which only their Metal2 ends meet
    spine = snap(reach - 2 * SPINE - 0.60)
    x = snap(-reach - 0.20 - tail_cell.bbox().left)
    tail = real_place(cell, tail_cell, x, rows.p_origin, True, "MTAIL",
                      {"D": "TAIL", "G": "VSS", "S": "VDD", "B": "VDD"})
    x = snap(tail.extent().right + 1.0 - pair_cell.bbox().left)
    pair = real_place(cell, pair_cell, x, rows.p_origin, True, "MPAIR",
                      {"DA": "O", "DB": "D", "GA": "X", "GB": "Y", "S": "TAIL", "B": "VDD"})

    # NMOS ROW
    hysteresis = real_place(cell, hysteresis_cell, snap(-spine + 1.20), rows.n_origin, False, "MHYST",
                            {"D": "H", "G": "SOFT", "S": "VSS", "B": "VSS"})
    mirror = real_place(cell, mirror_cell, snap(pair.u + 3.0), rows.n_origin, False, "MMIRROR",
                        {"IN": "D", "OUT": "O", "S": "VSS", "B": "VSS"})
    x = snap(mirror.extent().right + 1.0 - gain_cell.bbox().left)
    gain = real_place(cell, gain_cell, x, rows.n_origin, False, "MGAIN", {"D": "S2", "G": "O", "S": "VSS", "B": "VSS"})

    # INVERTERS AND LOAD
    x = snap(max(pair.extent().right + 1.2, gain.extent().right + 1.0) + 0.31)
    inverter_x = [snap(x + 2.2 * k) for k in range(3)]
    chain_nets = [("S2", "R1"), ("R1", "SOFT"), ("SOFT", "RELEASE")]
    placed_inverters = []
    for k, ((n, p), (net_in, net_out)) in enumerate(zip(inverters, chain_nets)):
        placed_inverters.append((real_place(cell, n, inverter_x[k], rows.n_origin, False, f"MINV{k}N",
                               {"D": net_out, "G": net_in, "S": "VSS", "B": "VSS"}),
                    real_place(cell, p, inverter_x[k], rows.p_origin, True, f"MINV{k}P",
                               {"D": net_out, "G": net_in, "S": "VDD", "B": "VDD"})))
    x = snap(placed_inverters[-1][1].extent().right + 1.0 + load_cell.bbox().right)
    load = real_place(cell, load_cell, x, rows.p_origin, True, "MLOAD", {"D": "S2", "G": "VSS", "S": "VDD", "B": "VDD"},
                      mirror=True)

    # RAILS, WELL AND SOURCES
    rect(cell, "Metal2", -reach, rows.vss[0], reach, rows.vss[1])
    rect(cell, "Metal2", -reach, rows.vdd[0], reach, rows.vdd[1])
    for device in (tail, load, hysteresis, mirror, gain) + tuple(d for both in placed_inverters for d in both):
        tie_source(half, device)
    wells = []
    for device in (tail, pair, load) + tuple(p for _, p in placed_inverters):
        well = db.Region(device.cell.cell.begin_shapes_rec(layers.index(layout, "NWell"))).bbox()
        wells.append(device.box(well.to_dtype(layout.dbu)))
    rect(cell, "NWell", min(b.left for b in wells), max(b.bottom for b in wells),
         max(b.right for b in wells), min(b.top for b in wells))

    columns = []

    def column(x, start, net, landing):
        columns.append((x, net))
        riser(cell, x, start, y[net], landing)

    # TAIL TO THE PAIR'S SOURCES, ABOVE THE FINGERS
    drain = tail.port("D")
    source = pair.port("S")
    jumper = (source.bottom, source.top)
    rect(cell, "Metal3", drain.left, drain.bottom, drain.right, jumper[1])
    via(cell, "Via2", drain.center().x, drain.center().y)
    rect(cell, "Metal3", drain.left, jumper[0], source.right, jumper[1])
    cuts(cell, "Via2", source.left, jumper[0], source.right, jumper[1], 0.05)

    # GATES TIED TO VSS, STRAIGHT DOWN TO THE RAIL
    for device, x in ((tail, tail.port("G").right - 0.45), (load, load.port("D").right + 1.20)):
        gate = device.port("G")
        x = snap(x)
        rect(cell, "Metal3", x - WIRE / 2, rows.vss[0], x + WIRE / 2, gate.top)
        via(cell, "Via2", x, gate.center().y)
        cuts(cell, "Via2", x - WIRE / 2, rows.vss[0], x + WIRE / 2, rows.vss[1], 0.05)
        columns.append((x, "VSS"))

    # PAIR TRACKS OUT TO ITS DUMMIES
    for names, side in ((("DA", "GA"), -1), (("DB", "GB"), 1)):
        for k, pin in enumerate(names):
            track = pair.port(pin)
            edge = track.left if side < 0 else track.right
            x = snap(edge + side * (1.35 - 0.70 * k))
            rect(cell, "Metal4", min(x - 0.2, edge), track.bottom, max(x + 0.2, edge), track.top)
            column(x, track.center().y, {"DA": "O", "GA": "X", "GB": "Y", "DB": "D"}[pin], "Metal4")

    # MIRROR TRACKS OUT TO ITS LEFT DUMMY
    for k, (pin, net) in enumerate((("IN", "D"), ("OUT", "O"))):
        track = mirror.port(pin)
        x = snap(track.left - 1.35 + 0.70 * k)
        rect(cell, "Metal4", x - 0.2, track.bottom, track.left, track.top)
        column(x, track.center().y, net, "Metal4")

    # SINGLE DEVICES
    singles = ((hysteresis, (("D", "H"), ("G", "SOFT"))), (gain, (("D", "S2"), ("G", "O"))), (load, (("D", "S2"),)))
    for device, pins in singles:
        for pin, net in pins:
            bar = device.port(pin)
            if pin == "G":
                # the gate bar is too close to the drain pad for two columns, so it reaches out to the left
                x = snap(bar.left - 0.60)
                rect(cell, "Metal2", x - 0.25, bar.bottom, bar.left, bar.top)
            else:
                x = snap(bar.center().x)
            column(x, bar.center().y, net, "Metal2")

    # INVERTERS
    for k, (n, p) in enumerate(placed_inverters):
        net_in, net_out = chain_nets[k]
        plate = gate_plate(half, n, p, inward=0.60)
        x = snap(plate.left + 0.30)
        via_stack(cell, x - WIRE / 2, y[net_in] - PAD / 2, x + WIRE / 2, y[net_in] + PAD / 2, "Metal2", "Metal4")
        columns.append((x, net_in))
        strap = drain_strap(half, n, p, False)
        cuts(cell, "Via3", strap.left, y[net_out] - TRACK / 2, strap.right, y[net_out] + TRACK / 2, 0.05)
        columns.append((strap.center().x, net_out))

    for x, net in columns:
        if abs(x) + WIRE / 2 + 0.30 > spine:
            raise ValueError(f"clock_buffer: detector column of {net} at {x} runs into a supply spine")
    xs = sorted(columns)
    for (x1, n1), (x2, n2) in zip(xs, xs[1:]):
        if x2 - x1 < WIRE + 0.21 - 1e-6:
            raise ValueError(f"clock_buffer: detector columns of {n1} and {n2} at {x1} and {x2} collide")
    spans = {}
    for x, net in columns:
        if net in y:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    return Detector(rows.vdd[1], y, spans), rows


# DIVIDER
@dataclass
class Divider:
    taps: dict          # Via2 landing on Metal2 of every named node inside the string
    first: db.DBox      # head at the first node of the string
    last: db.DBox       # head at its last node
    ties: list          # Metal1 on VSS, run out to the ring later
    right: float
    top: float


def string_nodes(nets, counts, name):
    """Net at every node of a string, from its first end to its last; counts are the units between the nets."""
    named = {0: nets[0]}
    total = 0
    for net, count in zip(nets[1:], counts):
        total += count
        named[total] = net
    return [named.get(k, f"DIV{name}{k}") for k in range(total + 1)]


def tapped(nodes, k):
    return 0 < k < len(nodes) - 1 and not nodes[k].startswith("DIV")


def place_unit(cell, unit, trans, nodes, k, dummy, name):
    if dummy is None:
        nets, label = {"PLUS": nodes[k - 1], "MINUS": nodes[k], "B": "VSS"}, f"RDIV{name}{k}"
    else:
        nets, label = {"PLUS": "VSS", "MINUS": "VSS", "B": "VSS"}, f"RDUMMY{name}{dummy}"
    cell.place(unit, trans, label, nets)
    return {pin: trans * unit.port(pin).box for pin in ("PLUS", "MINUS", "B")}


def divider_column(cell, size, nodes, left, bottom, name):
    """Units of one string laid flat and stacked upward, a dummy at both ends, heads along the left edge."""
    unit = shared_resistor(cell.layout, *size)
    count = len(nodes) - 1
    box = unit.bbox()
    pitch = snap(box.width() + DIVIDER_SPACE)
    x = snap(left - box.bottom)
    origin = snap(bottom - box.left)
    units = []
    for k in range(count + 2):
        trans = db.DTrans(db.DVector(x, snap(origin + k * pitch))) * db.DTrans.M45
        dummy = 0 if k == 0 else 1 if k == count + 1 else None
        units.append(place_unit(cell, unit, trans, nodes, k, dummy, name))
    outline = db.DTrans(db.DVector(x, snap(origin + (count + 1) * pitch))) * db.DTrans.M45 * box

    # DUMMIES ON VSS
    for k in (0, count + 1):
        plus, minus, tap = units[k]["PLUS"], units[k]["MINUS"], units[k]["B"]
        rect(cell, "Metal1", plus.left, tap.bottom, plus.right, minus.top)

    # SERIES LINKS ON METAL2 ALONG THE HEADS
    taps = {}
    for k in range(1, count + 1):
        for pin in ("PLUS", "MINUS"):
            head = units[k][pin]
            cuts(cell, "Via1", head.left, head.bottom, head.right, head.top, 0.05)
        if k < count:
            low, high = units[k]["MINUS"], units[k + 1]["PLUS"]
            rect(cell, "Metal2", low.left, low.bottom, high.right, high.top)
            if tapped(nodes, k):
                taps[nodes[k]] = db.DPoint(low.center().x, snap((low.top + high.bottom) / 2))
    ties = [u["B"] for u in units]
    return Divider(taps, units[1]["PLUS"], units[count]["MINUS"], ties, outline.right, outline.top)


def divider_rows(cell, size, nodes, left, bottom, right, name):
    """Units of one string standing in rows, heads along the foot of every row and a dummy at both ends of every
    row. The string runs left to right along each row and climbs to the start of the next at its right end."""
    unit = shared_resistor(cell.layout, *size)
    count = len(nodes) - 1
    box = unit.bbox()
    pitch = snap(box.width() + DIVIDER_SPACE)
    room = int((right - left - box.width()) / pitch + 1e-9) - 1
    if room < 1:
        raise ValueError(f"clock_buffer: no unit of divider {name} fits between {left} and {right}")
    lines = -(-count // room)
    length = -(-count // lines)
    height = snap(box.height() + DIVIDER_SPACE)
    rows = []
    k = 0
    for r in range(lines):
        active = min(length, count - k)
        y = snap(bottom + r * height - box.bottom)
        row = []
        for p in range(active + 2):
            trans = db.DTrans(db.DVector(snap(left + p * pitch - box.left), y))
            if p in (0, active + 1):
                row.append(place_unit(cell, unit, trans, nodes, k, 2 * r + (p > 0), name))
            else:
                k += 1
                row.append(place_unit(cell, unit, trans, nodes, k, None, name))
        rows.append(row)

    taps = {}
    ties = []
    k = 0
    level = 0
    for r, row in enumerate(rows):
        active = len(row) - 2
        top = snap(bottom + r * height + box.height())

        # DUMMIES ON VSS
        for p in (0, active + 1):
            plus, minus, tap = row[p]["PLUS"], row[p]["MINUS"], row[p]["B"]
            rect(cell, "Metal1", tap.left, plus.bottom, minus.right, plus.top)

        # VSS BAR OVER THE ROW, THE ROW'S TAPS UP TO IT AND THOSE OF THE NEXT ROW DOWN TO IT
        ties.append(rect(cell, "Metal1", row[0]["B"].left, top, row[-1]["B"].right, top + BAR))
        for pins in row:
            tap = pins["B"]
            rect(cell, "Metal1", tap.left, tap.top - 0.05, tap.right, top + 0.05)
            if r > 0:
                rect(cell, "Metal1", tap.left, top - height + BAR - 0.05, tap.right, tap.bottom + 0.05)

        # SERIES LINKS ON METAL2 ALONG THE HEADS
        # each further tap of a row jogs out one step higher, above the riser of the tap before it
        for p in range(1, active + 1):
            k += 1
            heads = [row[p]["PLUS"]] + ([row[p]["MINUS"]] if k < count else [])
            for head in heads:
                cuts(cell, "Via1", head.left, head.bottom, head.right, head.top, 0.05)
            if p < active:
                low, high = row[p]["MINUS"], row[p + 1]["PLUS"]
                link = rect(cell, "Metal2", low.left, low.bottom, high.right, high.top)
                if tapped(nodes, k):
                    x, y = snap(link.center().x), snap(link.center().y + level * JOG)
                    if level:
                        rect(cell, "Metal2", x - WIRE / 2, link.center().y, x + WIRE / 2, y + PAD / 2)
                    taps[nodes[k]] = db.DPoint(x, y)
                    level += 1

        # ON TO THE NEXT ROW FROM THE RIGHT END, OR VSS AFTER THE LAST UNIT
        # a named node at the right end lands on the first head of the next row, whose own taps then jog higher
        minus = row[active]["MINUS"]
        level = 0
        if r + 1 < len(rows):
            plus = rows[r + 1][1]["PLUS"]
            rect(cell, "Metal2", minus.left, minus.bottom, minus.right, top + 0.20)
            rect(cell, "Metal2", plus.left, top - 0.10, minus.right, top + 0.20)
            rect(cell, "Metal2", plus.left, top - 0.10, plus.right, plus.top)
            if tapped(nodes, k):
                taps[nodes[k]] = plus.center()
                level = 1
        else:
            tap = row[active + 1]["B"]
            rect(cell, "Metal1", minus.left, minus.bottom, tap.right, minus.top)
    right = max(snap(left + (len(row) - 1) * pitch + box.width()) for row in rows)
    top = snap(bottom + (lines - 1) * height + box.height() + BAR)
    return Divider(taps, rows[0][1]["PLUS"], rows[-1][-2]["MINUS"], ties, right, top)


# CELL
def clock_buffer(layout, sizes):
    buffer, detector = read_sizes(sizes)
    cell = Cell(layout, "clock_buffer", PINS)
    plan = chain_plan(layout, buffer)
    height = soft_site(layout, plan, buffer, chain_rows(plan, 0.0)[3]).top
    return frame(cell, plan, detector, height, lambda bottom: chain(cell, buffer, bottom, plan))


def frame(cell, plan, detector, height, build):
    """Detector, divider, ring, supplies and ports around the chains that build(bottom) draws, height tall."""
    layout = cell.layout
    reach = plan.reach

    # SUPPLY BARS AND DETECTOR
    bars = {"VSS": (0.40, 1.90), "VDD": (2.50, 4.00)}
    found, rows = detector_rows(cell, detector, 4.60, reach)

    # GAP COLUMNS AND DIVIDER RIGHT OF THE CHAINS
    gap = {net: snap(reach + 0.80 + WIRE / 2 + 0.60 * k) for k, net in enumerate(("RELEASE", "SOFT", "H", "Y", "X"))}
    left = snap(gap["X"] + WIRE / 2 + 0.60)
    vdd_x, x_vneg = detector["divider_vneg"]
    nodes = string_nodes(["VNEG", "X", "VDD"], [x_vneg, vdd_x], "N")
    column = divider_column(cell, detector["unit"], nodes, left, 1.50, "N")
    # the rows start left of the flat units, as their left end is a dummy with nothing above Metal1, and stop
    # 0.40 short of the ring so that their EXTBlock keeps EXTB.c to its pSD
    nodes = string_nodes(["VDD", "Y", "H", "VSS"], detector["divider_vdd"], "P")
    rows_vdd = divider_rows(cell, detector["unit_vdd"], nodes, snap(left - 0.30), snap(column.top + DIVIDER_SPACE),
                            snap(column.right + 0.40), "P")
    far = column.right
    divider_top = rows_vdd.top
    taps = {**column.taps, **rows_vdd.taps}

    # CHAINS, THEIR TOP LEVEL WITH THE DIVIDER'S SO THAT THE OUTPUTS STAY SHORT
    bottom = snap(max(found.top + SLICE_GAP, divider_top - height))
    chained = build(bottom)
    slices = chained.slices
    last = slices[3]
    inner = db.DBox(-reach - 0.80, 0.0, snap(far + 0.80), snap(max(bottom + height, divider_top) + 0.60))

    # SUBSTRATE RING
    ring = guard_ring(layout, "substrate", snap(inner.width()), snap(inner.height()), RING)
    cell.place(ring, db.DTrans(db.DVector(inner.left, inner.bottom)), "RING", {"VSS": "VSS"})
    outer = inner.enlarged(RING, RING)

    # SUPPLY SPINES, FROM THE BARS TO THE LAST SLICE
    rails = {"VDD": [rows.vdd] + [s.vdd for s in slices], "VSS": [rows.vss] + [s.vss for s in slices]}
    for side in (-1, 1):
        half = Half(cell, side)
        for net, spine in (("VDD", plan.vdd_spine), ("VSS", plan.vss_spine)):
            low = outer.bottom if net == "VSS" else bars[net][0]
            half.rect("Metal3", spine[0], low, spine[1], last.vdd[1])
            for rail in rails[net]:
                half.cuts("Via2", spine[0], rail[0], spine[1], rail[1])
            half.cuts("Via3", spine[0], bars[net][0], spine[1], bars[net][1])
        half.cuts("Via2", plan.vss_spine[0], outer.bottom, plan.vss_spine[1], inner.bottom)
    for net, bar in bars.items():
        box = rect(cell, "Metal4", outer.left, bar[0], outer.right, bar[1])
        cell.add_port(net, "Metal4", box)

    # DETECTOR TRACKS, SOME OUT TO THE GAP COLUMNS
    for net, y in found.tracks.items():
        low, high = found.spans[net]
        high = gap.get(net, high)
        rect(cell, "Metal4", low - 0.20, y - TRACK / 2, high + 0.20, y + TRACK / 2)
    for net in ("RELEASE", "SOFT"):
        x, y, row = gap[net], found.tracks[net], last.row(1 if net == "RELEASE" else 2)
        foot = outer.bottom if net == "RELEASE" else y - PAD / 2
        rect(cell, "Metal3", x - WIRE / 2, foot, x + WIRE / 2, row + PAD / 2)
        via(cell, "Via3", x, y)
        via(cell, "Via3", x, row)
        rect(cell, "Metal4", -(plan.soft - STACK) - 0.20, row - TRACK / 2, x + 0.20, row + TRACK / 2)
    release = db.DBox(gap["RELEASE"] - WIRE / 2, outer.bottom, gap["RELEASE"] + WIRE / 2, inner.bottom)
    cell.add_port("RELEASE", "Metal3", release)
    for net in ("H", "Y", "X"):
        x, landing = gap[net], taps[net]
        riser(cell, x, landing.y, found.tracks[net], "Metal3")
        rect(cell, "Metal3", x - WIRE / 2, landing.y - WIRE / 2, landing.x + WIRE / 2, landing.y + WIRE / 2)
        via(cell, "Via2", landing.x, landing.y)

    # DIVIDER SUPPLIES
    # VDD climbs on Metal2 from the top of the flat string to the first head of the rows
    low, high = column.last, rows_vdd.first
    rect(cell, "Metal2", low.left, low.bottom, low.right, high.top)
    rect(cell, "Metal2", low.left, high.bottom, high.right, high.top)
    link = db.DBox(low.left, low.top, low.right, high.bottom)

    # the VDD tap runs on Metal4 to the spine, so it keeps clear of every track that reaches the gap columns
    crossed = [last.row(1), last.row(2)] + [found.tracks[net] for net in gap] + [point.y for point in taps.values()]
    clear = PAD / 2 + TRACK / 2 + SPACE
    choices = [snap(link.bottom + PAD / 2 + 0.05 * k) for k in range(int((link.height() - PAD) / 0.05) + 1)]
    y = next((y for y in choices if all(abs(y - row) >= clear for row in crossed)), None)
    if y is None:
        raise ValueError(f"clock_buffer: the divider's VDD tap at {link} crosses the tracks to the gap columns")
    via_stack(cell, link.left, y - PAD / 2, link.right, y + PAD / 2, "Metal2", "Metal4")
    rect(cell, "Metal4", plan.vdd_spine[0], y - PAD / 2, link.right, y + PAD / 2)
    cuts(cell, "Via3", plan.vdd_spine[0], y - PAD / 2, plan.vdd_spine[1], y + PAD / 2, 0.05)
    for tie in column.ties + rows_vdd.ties:
        rect(cell, "Metal1", tie.right, tie.bottom, inner.right, tie.top)
    plus = column.first
    rect(cell, "Metal2", plus.left, plus.bottom - 0.10, plus.right, plus.top)
    cuts(cell, "Via2", plus.left, plus.bottom, plus.right, plus.top, 0.05)
    rect(cell, "Metal3", plus.left, outer.bottom, plus.right, plus.top)
    cell.add_port("VNEG", "Metal3", db.DBox(plus.left, outer.bottom, plus.right, inner.bottom))

    # CLK FROM THE LEFT EDGE
    row = slices[0].row(0)
    end = snap(clk_column(chained.placed["B", 0]) + 0.20)
    rect(cell, "Metal4", outer.left, row - TRACK / 2, end, row + TRACK / 2)
    cell.add_port("CLK", "Metal4", db.DBox(outer.left, row - TRACK / 2, inner.left, row + TRACK / 2))

    # OUTPUTS UP THROUGH THE TOP OF THE RING
    for name, half in chained.halves.items():
        top = chained.straps[name][3]
        left, right, start = top["exit"]
        half.rect("Metal3", left, start, right, outer.top)
        cell.add_port(name, "Metal3", half.real(db.DBox(left, inner.top, right, outer.top)))
        tap = top["tap"]
        half.rect("Metal1", tap.right - 1.00, tap.top, tap.right, inner.top)

    cell.boundary = outer
    cell.chains = chained
    return cell
