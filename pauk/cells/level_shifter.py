import math
from dataclasses import dataclass, field

import klayout.db as db

from pauk import layers
from pauk.cell import Cell, ParameterError, drawn, number_name
from pauk.cells.clock_buffer import SizingError, entry, single_size
from pauk.geometry import cuts, rect, snap, via_stack
from pauk.primitives.cap_array import METAL5_ENCLOSURE, cap_array, check as check_capacitor
from pauk.primitives.guard_ring import guard_ring
from pauk.primitives.isolated_nmos import ISOLATION_MARGIN, NBULAY_ENCLOSURE, NWELL_SPACE, TIE_ENCLOSURE, isolate
from pauk.primitives.mos import mos

NAME = "level_shifter"
PINS = ["CON", "PG", "PB", "SG", "SB", "VDD", "VSS", "VNEG"]
LEFT_PINS = ["CON", "PG", "PB", "VDD", "VSS", "VNEG"]
PROBED = ["PG_x1", "PG_x2", "SG_x1", "SG_x2", "PG_z1", "PG_z2", "SG_z1", "SG_z2", "PG_u", "PG_m", "SG_u", "SG_m",
          "PG_nok", "SG_nok", "PG_rdy", "SG_rdy", "PG_req", "SG_req"]
POWER = ("VDD", "VSS", "VNEG")

# SIZE TABLE, ONE FINGER A DEVICE
KINDS = {
    "high_nmos": "nmos", "high_pmos": "pmos", "low_nmos": "nmos", "low_pmos": "pmos",
    "driver_nmos": "nmos", "driver_pmos": "pmos", "output_nmos": "nmos", "output_pmos": "pmos",
    "ready_nmos": "nmos", "ready_pmos": "pmos",
    "pull_up_switch": "pmos", "pull_up_cascode": "pmos", "pull_up_clamp": "nmos",
    "pull_down_cascode": "nmos", "pull_down_switch": "nmos", "pull_down_clamp": "pmos",
    "pull_up_sense_nmos": "nmos", "pull_up_sense_pmos": "pmos",
    "pull_down_sense_nmos": "nmos", "pull_down_sense_pmos": "pmos",
    "down_pmos": "pmos", "down_nmos": "nmos", "down_latch": "nmos", "down_pull_up": "pmos",
    "up_nmos": "nmos", "up_pmos": "pmos", "up_latch": "pmos", "up_pull_down": "nmos",
}
CAPACITORS = ("down_capacitor", "up_capacitor")

# FLOORPLAN
WIRE = 0.29           # stub and track, one via cut wide
SLOT = 0.60           # stub pitch, so that neighbouring stubs keep 0.31 (Mn.e asks 0.24)
CLEAR = 0.30          # Metal2 of one device's stubs to the next device
RAIL = 0.60           # Metal2 rail along the taps of a segment
RAIL_REACH = 6        # a segment of more devices is tied to its track at both ends
POWER_TRACK = 0.80
TRACK_SPACE = 0.31
MARGIN = 0.60         # device row to the channel
WELL_GAP = 2.50       # NWell to NWell on another net, NW.b1 asks 1.80
RING_WIDTH = 1.0      # NWell ring of the isolated p-well
RING = 0.50           # guard rings
RING_MARGIN = 1.50
RING_GAP = 1.50       # substrate ring to the n-well ring
ISOLATION = snap(max(NWELL_SPACE, NBULAY_ENCLOSURE - RING_WIDTH) + RING_WIDTH + ISOLATION_MARGIN)

# CAPACITOR TABS
CAP_SPACE = 2.0       # plate to plate, as cap_array spaces its units
CAP_LIFT = 2.6        # upper row to the Metal5 plates, room for the tab stacks
TAB = 1.64            # TopMetal1 tab of the top plate (TM1.a)
TOP_VIA = 0.42        # TV1.a, and TV1.d for the TopMetal1 around it
ISLAND = 0.62         # Metal5 under that TopVia1 (TV1.c)
ISLAND_SPACE = 0.60   # island to the bottom plate
BOTTOM_TAB = 0.50     # Metal5 tab of the bottom plate
TAB_INSET = 0.60      # bottom tab inside the plate's edge
TAB_GAP = 1.50        # bottom-plate stub to top-plate stub
STACK = 0.60          # height of a Metal3 to Metal5 stack


class Shifter(Cell):
    """A cell that also labels its probed inner nets, in the top cell only."""

    probes = ()

    def label(self):
        super().label()
        text = self.layout.layer(layers.DRAWING["Metal4"][0], layers.LABEL_DATATYPE)
        for net, box in self.probes:
            self.cell.shapes(text).insert(db.DText(net, db.DTrans(box.center() - db.DPoint(0, 0))))


# SIZING
def read_sizes(sizes):
    top = entry(sizes, NAME, "sizes")
    table = {key: single_size(entry(top, key, NAME), f"{NAME}.{key}", kind) for key, kind in KINDS.items()}
    for key in CAPACITORS:
        unit = entry(top, key, NAME)
        try:
            check_capacitor(unit, 1, 1)
        except ParameterError as error:
            raise SizingError(f"{NAME}.{key}: {error}") from None
        table[key] = unit
    return table


# CIRCUIT
@dataclass
class Device:
    name: str
    kind: str
    size: tuple
    nets: dict
    group: str

    @property
    def domain(self):
        body = self.nets["B"]
        if self.kind == "nmos":
            return "isolated" if body == "VNEG" else "substrate"
        return {"VDD": "vdd", "VSS": "vss"}.get(body, "well")


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    unit: float
    key: str
    group: str


class Circuit:
    def __init__(self, table):
        self.table = table
        self.devices = []
        self.capacitors = []
        self.group = ""

    def mos(self, name, kind, key, d, g, s, b):
        self.devices.append(Device(name, kind, self.table[key], {"D": d, "G": g, "S": s, "B": b}, self.group))

    def capacitor(self, name, top, bottom, key):
        self.capacitors.append(Capacitor(name, top, bottom, self.table[key], key, self.group))

    def inverter(self, name, a, y, high, n, p):
        low_rail, high_rail = ("VSS", "VDD") if high else ("VNEG", "VSS")
        self.mos(name + "N", "nmos", n, y, a, low_rail, low_rail)
        self.mos(name + "P", "pmos", p, y, a, high_rail, high_rail)

    def nand(self, name, a, b, y):
        middle = name + "_m"
        self.mos(name + "NA", "nmos", "high_nmos", y, a, middle, "VSS")
        self.mos(name + "NB", "nmos", "high_nmos", middle, b, "VSS", "VSS")
        self.mos(name + "PA", "pmos", "high_pmos", y, a, "VDD", "VDD")
        self.mos(name + "PB", "pmos", "high_pmos", y, b, "VDD", "VDD")

    def down(self, name, inputs, latch):
        for k, (a, x) in enumerate(zip(inputs, latch), 1):
            y = f"{name}_y{k}"
            self.mos(f"{name}P{k}", "pmos", "down_pmos", y, "VSS", a, "VDD")
            self.mos(f"{name}N{k}", "nmos", "down_nmos", y, "VSS", x, "VNEG")
            self.capacitor(f"{name}Y{k}", y, a, "down_capacitor")
            self.capacitor(f"{name}X{k}", x, a, "down_capacitor")
        x1, x2 = latch
        self.mos(f"{name}X1", "nmos", "down_latch", x1, x2, "VNEG", "VNEG")
        self.mos(f"{name}X2", "nmos", "down_latch", x2, x1, "VNEG", "VNEG")
        self.mos(f"{name}K1", "pmos", "down_pull_up", x1, x2, "VSS", "VSS")
        self.mos(f"{name}K2", "pmos", "down_pull_up", x2, x1, "VSS", "VSS")

    def up(self, name, inputs, latch):
        for k, (a, z) in enumerate(zip(inputs, latch), 1):
            y = f"{name}_y{k}"
            self.mos(f"{name}N{k}", "nmos", "up_nmos", y, "VSS", a, "VNEG")
            self.mos(f"{name}P{k}", "pmos", "up_pmos", y, "VSS", z, z)
            self.capacitor(f"{name}Y{k}", y, a, "up_capacitor")
            self.capacitor(f"{name}Z{k}", z, a, "up_capacitor")
        z1, z2 = latch
        self.mos(f"{name}Z1", "pmos", "up_latch", z1, z2, "VDD", "VDD")
        self.mos(f"{name}Z2", "pmos", "up_latch", z2, z1, "VDD", "VDD")
        self.mos(f"{name}W1", "nmos", "up_pull_down", z1, z2, "VSS", "VSS")
        self.mos(f"{name}W2", "nmos", "up_pull_down", z2, z1, "VSS", "VSS")

    def output(self, g, to_vneg, to_vdd):
        """Output g, sent to VNEG while to_vneg is high and to VDD while to_vdd is high."""
        self.group = g
        u, m, pull = f"{g}_u", f"{g}_m", f"{g}_pub"

        # OUTPUT STACKS AND CLAMPS
        self.mos(f"{g}PS", "pmos", "pull_up_switch", u, pull, "VDD", "VDD")
        self.mos(f"{g}PC", "pmos", "pull_up_cascode", g, "VSS", u, "VDD")
        self.mos(f"{g}UG", "nmos", "pull_up_clamp", u, pull, "VSS", "VSS")
        self.mos(f"{g}NC", "nmos", "pull_down_cascode", g, "VSS", m, "VNEG")
        self.mos(f"{g}NS", "nmos", "pull_down_switch", m, f"{g}_nok", "VNEG", "VNEG")
        self.mos(f"{g}MG", "pmos", "pull_down_clamp", m, f"{g}_nok", "VSS", "VSS")

        # HIGH DOMAIN
        self.nand(f"{g}PU", to_vdd, f"{g}_rdy", pull)
        self.inverter(f"{g}DU", u, f"{g}_ulow", True, "pull_up_sense_nmos", "pull_up_sense_pmos")
        self.nand(f"{g}RQ", to_vneg, f"{g}_ulow", f"{g}_reqb0")
        self.inverter(f"{g}RI", f"{g}_reqb0", f"{g}_req", True, "driver_nmos", "driver_pmos")
        self.inverter(f"{g}RJ", f"{g}_req", f"{g}_reqb", True, "driver_nmos", "driver_pmos")
        self.down(f"{g}D", (f"{g}_req", f"{g}_reqb"), (f"{g}_x1", f"{g}_x2"))

        # LOW DOMAIN
        self.inverter(f"{g}L1", f"{g}_x1", f"{g}_nob", False, "low_nmos", "low_pmos")
        self.inverter(f"{g}L2", f"{g}_nob", f"{g}_nok", False, "low_nmos", "low_pmos")
        self.inverter(f"{g}DM", m, f"{g}_mhb0", False, "pull_down_sense_nmos", "pull_down_sense_pmos")
        self.inverter(f"{g}L3", f"{g}_mhb0", f"{g}_mh", False, "driver_nmos", "driver_pmos")
        self.inverter(f"{g}L4", f"{g}_mh", f"{g}_mhb", False, "driver_nmos", "driver_pmos")
        self.up(f"{g}U", (f"{g}_mh", f"{g}_mhb"), (f"{g}_z1", f"{g}_z2"))
        self.inverter(f"{g}H1", f"{g}_z1", f"{g}_rdyb", True, "high_nmos", "high_pmos")
        self.inverter(f"{g}H2", f"{g}_rdyb", f"{g}_rdy", True, "ready_nmos", "ready_pmos")


def circuit(table):
    c = Circuit(table)
    c.group = "CON"
    c.inverter("C1", "CON", "conb", True, "high_nmos", "high_pmos")
    c.inverter("C2", "conb", "conbuf", True, "high_nmos", "high_pmos")
    c.output("PG", "conb", "conbuf")
    c.output("SG", "conbuf", "conb")
    c.group = "OUT"
    c.inverter("SBD", "PG_nok", "SB", False, "output_nmos", "output_pmos")
    c.inverter("PBD", "SG_nok", "PB", False, "output_nmos", "output_pmos")
    return c


# PLACEMENT
@dataclass
class Placed:
    device: Device
    cell: Cell
    x: float
    flip: bool
    stubs: dict = field(default_factory=dict)   # pin to stub x
    y: float = 0.0

    def box(self, local):
        if self.flip:
            return db.DBox(snap(self.x + local.left), snap(self.y - local.top), snap(self.x + local.right),
                           snap(self.y - local.bottom))
        return db.DBox(snap(self.x + local.left), snap(self.y + local.bottom), snap(self.x + local.right),
                       snap(self.y + local.top))

    def port(self, pin):
        return self.box(self.cell.port(pin).box)

    def transform(self):
        return db.DTrans(db.DVector(self.x, self.y)) * (db.DTrans.M0 if self.flip else db.DTrans.R0)


@dataclass
class Segment:
    kind: str           # substrate, isolated, vdd, vss or well
    net: str            # net of its rail
    placed: list
    rails: list         # x of the rail's stubs
    ring: float = None  # x of the stub to the isolated p-well's ring


@dataclass
class Stub:
    x: float
    net: str
    start: float        # y where it leaves its pin
    up: bool            # towards the channel above


class Slots:
    """Stub positions on one pitch across the whole cell, each used once, so that no two stubs meet."""

    def __init__(self):
        self.taken = set()

    def first(self, start):
        index = math.ceil(start / SLOT - 1e-6)
        while index in self.taken:
            index += 1
        return snap(index * SLOT)

    def claim(self, start):
        x = self.first(start)
        self.taken.add(round(x / SLOT))
        return x


def metal_extent(cell):
    boxes = [cell.port(pin).box for pin in "DGSB"]
    return min(box.left for box in boxes), max(box.right for box in boxes)


def plan_row(specs, cells, slots, flip):
    """Segments from left to right, each device followed by its stubs."""
    cursor = 0.0
    segments = []
    for kind, net, devices in specs:
        segment = Segment(kind, net, [], [])
        last = None
        for k, device in enumerate(devices):
            cell = cells[device.name]
            left, right = metal_extent(cell)
            if k:
                x = cursor - left
            elif kind == "isolated":
                x = cursor + ISOLATION - cell.activ[0]
            elif kind == "substrate":
                x = cursor - left
            else:
                x = cursor + WELL_GAP / 2 - cell.bbox().left
            placed = Placed(device, cell, snap(x), flip)
            keys = [pin for pin in ("S", "D", "G") if pin != "S" or device.nets["S"] != device.nets["B"]]
            if k == 0:
                keys += ["rail"] + (["ring"] if kind == "isolated" else [])
            elif k == len(devices) - 1 and len(devices) > RAIL_REACH:
                keys.append("rail")
            start = placed.x + right + CLEAR + WIRE / 2
            for key in keys:
                last = slots.claim(start)
                start = last + SLOT
                if key == "rail":
                    segment.rails.append(last)
                elif key == "ring":
                    segment.ring = last
                else:
                    placed.stubs[key] = last
            segment.placed.append(placed)
            cursor = snap(last + WIRE / 2 + CLEAR)
        if kind == "substrate":
            end = max(p.x + p.cell.bbox().right for p in segment.placed) + CLEAR
        elif kind == "isolated":
            end = max(p.x + p.cell.activ[1] for p in segment.placed) + ISOLATION
        else:
            end = max(p.x + p.cell.bbox().right for p in segment.placed) + WELL_GAP / 2
        cursor = snap(max(cursor, end))
        segments.append(segment)
    return segments


def row_specs(devices):
    """Lower row of NMOS and upper row of PMOS, each segment on one well or substrate, PG left and SG mirrored right."""
    def pick(group, domain):
        return [d for d in devices if d.group == group and d.domain == domain]

    def flipped(group, domain):
        return list(reversed(pick(group, domain)))

    lower = [("substrate", "VSS", pick("CON", "substrate") + pick("PG", "substrate")),
             ("isolated", "VNEG", pick("PG", "isolated") + pick("OUT", "isolated") + flipped("SG", "isolated")),
             ("substrate", "VSS", flipped("SG", "substrate"))]
    upper = [("vdd", "VDD", pick("CON", "vdd") + pick("PG", "vdd"))]
    upper += [("well", d.nets["B"], [d]) for d in pick("PG", "well")]
    upper += [("vss", "VSS", pick("PG", "vss") + pick("OUT", "vss") + flipped("SG", "vss"))]
    upper += [("well", d.nets["B"], [d]) for d in flipped("SG", "well")]
    upper += [("vdd", "VDD", flipped("SG", "vdd"))]
    return lower, upper


def capacitor_order(capacitors):
    """Down-translator capacitors in the middle over the low-domain latches, up-translator ones outside them."""
    def pick(group, key):
        return [capacitor for capacitor in capacitors if capacitor.group == group and capacitor.key == key]

    down, up = CAPACITORS
    return pick("PG", up) + pick("PG", down) + pick("SG", down)[::-1] + pick("SG", up)[::-1]


def plan_capacitors(capacitors, start, slots):
    """Capacitors in one row from start, each with a free stub position under both of its tabs."""
    plan = []
    x = snap(start)
    inset = TAB / 2 + 0.10
    for capacitor in capacitors:
        while True:
            bottom = slots.first(x + TAB_INSET)
            top = slots.first(max(bottom + TAB_GAP, x + inset))
            if top <= x + capacitor.unit - inset:
                break
            x = snap(x + SLOT)
        slots.claim(bottom)
        slots.claim(top)
        plan.append((capacitor, x, bottom, top))
        x = snap(x + capacitor.unit + CAP_SPACE)
    return plan


def capacitor_row(capacitors, width, slots):
    """The row centred over devices width wide, then moved left by what its stub search pushed it past them."""
    length = sum(capacitor.unit for capacitor in capacitors) + CAP_SPACE * (len(capacitors) - 1)
    start = max(0.0, snap((width - length) / 2))
    while True:
        trial = Slots()
        trial.taken = set(slots.taken)
        plan = plan_capacitors(capacitors, start, trial)
        end = plan[-1][1] + plan[-1][0].unit
        if end <= width or start <= 0.0:
            break
        start = max(0.0, snap(start - (end - width)))
    slots.taken = trial.taken
    return plan


# CHANNEL
def pack(points, ends):
    """Left-edge channel routing of (x, net) stubs: nets by their leftmost stub, each into the lowest row where it
    fits. A net in ends runs out to the left (-1) or right (+1) edge."""
    spans = {}
    for x, net in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in ends:
            spans[net] = (-math.inf, high) if ends[net] < 0 else (low, math.inf)
    ends_of_rows = []
    placed = {}
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        low, high = spans[net]
        row = next((k for k, end in enumerate(ends_of_rows) if end + WIRE + TRACK_SPACE <= low), None)
        if row is None:
            row = len(ends_of_rows)
            ends_of_rows.append(high)
        ends_of_rows[row] = high
        placed[net] = row
    return spans, placed, len(ends_of_rows)


def track_width(net):
    return POWER_TRACK if net in POWER else WIRE


# DRAWING
def draw_stub(cell, stub, track):
    """Metal3 from where the stub leaves its pin to its track, and the Via3 there."""
    y, width = track
    far = y + width / 2 if stub.up else y - width / 2
    rect(cell, "Metal3", stub.x - WIRE / 2, stub.start, stub.x + WIRE / 2, far)
    cuts(cell, "Via3", stub.x - WIRE / 2, y - width / 2, stub.x + WIRE / 2, y + width / 2, 0.05)


def via2(cell, x, y):
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin_stubs(cell, placed, toward_up):
    """Metal2 from each pin out to its stub position and a Via2 there; returns the stubs."""
    found = []
    for pin, x in placed.stubs.items():
        port = placed.port(pin)
        rect(cell, "Metal2", port.right, port.bottom, x + WIRE / 2, port.top)
        middle = snap(port.center().y)
        via2(cell, x, middle)
        start = middle - WIRE / 2 if toward_up else middle + WIRE / 2
        found.append(Stub(x, placed.device.nets[pin], start, toward_up))
    return found


def tie_source(cell, placed):
    source, body = placed.port("S"), placed.port("B")
    left, right = max(source.left, body.left), min(source.right, body.right)
    rect(cell, "Metal2", left, min(source.bottom, body.bottom), right, max(source.top, body.top))


def draw_segment(top, holder, segment, rail, toward_up):
    """Devices of one segment on their rail, at rail = (bottom, top) of the tap line; returns the stubs."""
    stubs = []
    for placed in segment.placed:
        tap = placed.cell.port("B").box
        placed.y = snap(rail[1] - tap.top) if not placed.flip else snap(rail[0] + tap.top)
        holder.place(placed.cell, placed.transform(), "M" + placed.device.name, placed.device.nets)
        if placed.device.nets["S"] == placed.device.nets["B"]:
            tie_source(holder, placed)
        stubs += pin_stubs(top, placed, toward_up)

    # RAIL
    taps = [placed.port("B") for placed in segment.placed]
    left = min([box.left for box in taps] + [x - WIRE / 2 for x in segment.rails])
    right = max([box.right for box in taps] + [x + WIRE / 2 for x in segment.rails])
    low = rail[0] - RAIL + 0.30 if toward_up else rail[0]
    high = rail[1] if toward_up else rail[1] + RAIL - 0.30
    rect(holder, "Metal2", left, low, right, high)
    middle = snap((low + high) / 2)
    for x in segment.rails:
        via2(top, x, middle)
        stubs.append(Stub(x, segment.net, middle - WIRE / 2 if toward_up else middle + WIRE / 2, toward_up))
    return stubs


def draw_wells(top, segment):
    # one NWell over every PMOS of a segment, as their own wells stand closer than NW.b
    layout = top.layout
    wells = []
    for placed in segment.placed:
        region = db.Region(placed.cell.cell.begin_shapes_rec(layers.index(layout, "NWell")))
        wells.append(placed.box(region.bbox().to_dtype(layout.dbu)))
    rect(top, "NWell", min(b.left for b in wells), min(b.bottom for b in wells), max(b.right for b in wells),
         max(b.top for b in wells))


def draw_capacitor(top, unit_cell, capacitor, x, y, bottom_x, top_x):
    """One capacitor with its two tabs and their stacks down to Metal3; returns the two stubs."""
    top.place(unit_cell, db.DTrans(db.DVector(x, y)), "C" + capacitor.name, {"T": capacitor.top, "B": capacitor.bottom})
    plate = snap(y - METAL5_ENCLOSURE)

    # BOTTOM PLATE ON METAL5
    land = snap(plate - 1.0)
    rect(top, "Metal5", bottom_x - BOTTOM_TAB / 2, land - STACK / 2, bottom_x + BOTTOM_TAB / 2, plate)
    via_stack(top, bottom_x - WIRE / 2, land - STACK / 2, bottom_x + WIRE / 2, land + STACK / 2, "Metal3", "Metal5")

    # TOP PLATE ON TOPMETAL1, DOWN THROUGH A METAL5 ISLAND BELOW THE BOTTOM PLATE
    island = snap(plate - ISLAND_SPACE - ISLAND / 2)
    rect(top, "TopMetal1", top_x - TAB / 2, island - TOP_VIA / 2 - TOP_VIA, top_x + TAB / 2, y + 1.0)
    rect(top, "Metal5", top_x - ISLAND / 2, island - ISLAND / 2, top_x + ISLAND / 2, island + ISLAND / 2)
    rect(top, "TopVia1", top_x - TOP_VIA / 2, island - TOP_VIA / 2, top_x + TOP_VIA / 2, island + TOP_VIA / 2)
    via_stack(top, top_x - WIRE / 2, island - STACK / 2, top_x + WIRE / 2, island + STACK / 2, "Metal3", "Metal5")
    return [Stub(bottom_x, capacitor.bottom, land, False), Stub(top_x, capacitor.top, island, False)]


# CELL
def level_shifter(layout, sizes):
    table = read_sizes(sizes)
    shifter = circuit(table)
    cell = Shifter(layout, NAME, PINS)
    cells = {device.name: mos(layout, device.kind, *device.size) for device in shifter.devices}
    units = {}
    for unit in {capacitor.unit for capacitor in shifter.capacitors}:
        units[unit] = drawn(layout, f"cap_array_u{number_name(unit)}_r1_c1") or cap_array(layout, unit, 1, 1)

    # FLOORPLAN ACROSS
    slots = Slots()
    lower_specs, upper_specs = row_specs(shifter.devices)
    lower = plan_row(lower_specs, cells, slots, False)
    upper = plan_row(upper_specs, cells, slots, True)
    width = max(p.x + p.cell.bbox().right for row in (lower, upper) for p in row[-1].placed)
    capacitors = capacitor_row(capacitor_order(shifter.capacitors), width, slots)

    # CHANNEL TRACKS
    ends = {net: -1 if net in LEFT_PINS else 1 for net in PINS}
    segments = lower + upper
    points = [(x, p.device.nets[pin]) for segment in segments for p in segment.placed for pin, x in p.stubs.items()]
    points += [(x, segment.net) for segment in segments for x in segment.rails]
    points += [(segment.ring, "VDD") for segment in lower if segment.ring is not None]
    points += [pair for capacitor, _, bottom, top in capacitors
               for pair in ((bottom, capacitor.bottom), (top, capacitor.top))]
    spans, rows, count = pack(points, ends)

    # LOWER ROW, TAPS UP TO y = 0
    stubs = []
    for segment in lower:
        if segment.kind != "isolated":
            stubs += draw_segment(cell, cell, segment, (-0.30, 0.0), True)
            continue
        nets = list(dict.fromkeys(net for p in segment.placed for net in p.device.nets.values()))
        row = Cell(layout, f"{NAME}_isolated_row", nets)
        stubs += draw_segment(cell, row, segment, (-0.30, 0.0), True)
        isolated = isolate(row, f"{NAME}_isolated_well", RING_WIDTH)
        cell.place(isolated, db.DTrans(), "WELL", {pin: pin for pin in isolated.pins})

        # the ring's VDD tie climbs from the side that faces the channel
        inside = isolated.ring["inside"]
        band = (snap(inside.top + TIE_ENCLOSURE), snap(inside.top + RING_WIDTH - TIE_ENCLOSURE))
        via_stack(cell, segment.ring - WIRE / 2, band[0], segment.ring + WIRE / 2, band[1], "Metal1", "Metal3")
        stubs.append(Stub(segment.ring, "VDD", band[0], True))

    # CHANNEL ABOVE IT
    heights = [max(track_width(net) for net, k in rows.items() if k == row) for row in range(count)]
    centres = []
    y = snap(cell.bbox().top + MARGIN)
    for height in heights:
        centres.append(snap(y + height / 2))
        y = snap(y + height + TRACK_SPACE)
    channel_top = snap(y - TRACK_SPACE + MARGIN)
    tracks = {net: (centres[k], track_width(net)) for net, k in rows.items()}

    # UPPER ROW, FLIPPED, TAPS UP FROM rail
    depth = max(p.cell.bbox().top - p.cell.port("B").box.top for segment in upper for p in segment.placed)
    rail = snap(channel_top + depth)
    for segment in upper:
        stubs += draw_segment(cell, cell, segment, (rail, rail + 0.30), False)
        draw_wells(cell, segment)

    # CAPACITORS ABOVE IT
    level = snap(cell.bbox().top + CAP_LIFT + METAL5_ENCLOSURE)
    for capacitor, x, bottom_x, top_x in capacitors:
        stubs += draw_capacitor(cell, units[capacitor.unit], capacitor, x, level, bottom_x, top_x)

    # STUBS AND TRACKS
    for stub in stubs:
        draw_stub(cell, stub, tracks[stub.net])
    content = cell.bbox()
    boxes = {}
    for net, (low, high) in spans.items():
        y, thickness = tracks[net]
        left = content.left if low == -math.inf else low - WIRE / 2
        right = content.right if high == math.inf else high + WIRE / 2
        boxes[net] = rect(cell, "Metal4", left, y - thickness / 2, right, y + thickness / 2)

    # RINGS, EACH TIED WHERE ITS TRACK CROSSES ITS LEFT SIDE
    inner = content.enlarged(RING_MARGIN, RING_MARGIN)
    substrate = guard_ring(layout, "substrate", snap(inner.width()), snap(inner.height()), RING)
    cell.place(substrate, db.DTrans(db.DVector(inner.left, inner.bottom)), "RINGVSS", {"VSS": "VSS"})
    middle = inner.enlarged(RING + RING_GAP, RING + RING_GAP)
    well = guard_ring(layout, "nwell", snap(middle.width()), snap(middle.height()), RING)
    cell.place(well, db.DTrans(db.DVector(middle.left, middle.bottom)), "RINGVDD", {"VDD": "VDD"})
    outer = middle.enlarged(RING, RING)
    for net, box in (("VSS", inner), ("VDD", middle)):
        y, thickness = tracks[net]
        via_stack(cell, box.left - RING, y - thickness / 2, box.left, y + thickness / 2, "Metal1", "Metal4")

    # PORTS OVER THE OUTER RING, AND PROBES
    for net in PINS:
        y, thickness = tracks[net]
        if ends[net] < 0:
            rect(cell, "Metal4", outer.left, y - thickness / 2, content.left, y + thickness / 2)
            cell.add_port(net, "Metal4", db.DBox(outer.left, y - thickness / 2, middle.left, y + thickness / 2))
        else:
            rect(cell, "Metal4", content.right, y - thickness / 2, outer.right, y + thickness / 2)
            cell.add_port(net, "Metal4", db.DBox(middle.right, y - thickness / 2, outer.right, y + thickness / 2))
    cell.probes = [(net, boxes[net]) for net in PROBED]
    cell.boundary = outer
    cell.tracks = tracks
    return cell
