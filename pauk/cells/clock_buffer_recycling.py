from dataclasses import dataclass

import klayout.db as db

from pauk.cell import Cell, ParameterError, drawn, number_name
from pauk.cells.clock_buffer import (
    INNER, INNER_REACH, OUTPUT_SPINE, PAD, PINS, PITCH, POWER_RAIL, RAIL, SLICE_GAP, SPACE, SPINE, STACK, TRACK,
    WIRE, Chain, Half, Plan, SizingError, cross_buses, drain_overlay, drain_strap, entry, frame, gate_plate,
    inverter_size, listed, output_drains, pair_cells, read_detector, real_place, row_well, shared_resistor,
    single_resistor, slice_nets, slice_rows, soft_site, soft_start, tie_source, wire_half,
)
from pauk.geometry import cuts, rect, snap, via_stack
from pauk.primitives.cap_array import cap_array, check as check_capacitor

NAME = "clock_buffer_recycling"
FIRST_COLUMN = 1.20   # u of the enable gates, the innermost logic column
COLUMN_GAP = 0.45     # bounding box to bounding box between logic columns
LOGIC_ROWS = 8        # channel tracks of the logic slice, more if its delay resistor asks
CLEARANCE = 0.30      # delay resistor to the VSS rail of its slice
LANDING = 2.0         # widest TopMetal1 from the delay node to the capacitor's top plate
ISLAND = 0.62         # Metal5 under the TopVia1 of that landing
EN_X = 0.0            # risers of EN and ENB from the logic slice to S3
ENB_X = 0.60

# LOGIC SLICE
# columns from the axis outward, the NMOS below and the PMOS above, with the sizes each takes
COLUMNS = [("E", "enable"), ("F", "enable"), ("NOR1", "nor"), ("NOR2", "nor"), ("NAND1", "nand"), ("NAND2", "nand"),
           ("D2", ("delay_inverters", 1)), ("D1", ("delay_inverters", 0))]
TRACKS = ["a2", "ad", "adb", "ng", "pg", "enb", "en", "switch"]


# SIZING
def read_sizes(sizes):
    top = entry(sizes, NAME, "sizes")
    path = NAME
    buffer = {
        "split": inverter_size(entry(top, "split", path), f"{path}.split"),
        "stages": [inverter_size(item, f"{path}.stages[{k}]") for k, item in enumerate(listed(top, "stages", path, 1))],
        "cross": [inverter_size(item, f"{path}.cross[{k}]") for k, item in enumerate(listed(top, "cross", path, 2))],
    }
    for key in ("nand", "nor", "last", "enable", "s3", "soft_gate"):
        buffer[key] = inverter_size(entry(top, key, path), f"{path}.{key}")
    buffer["delay_inverters"] = [inverter_size(item, f"{path}.delay_inverters[{k}]")
                                 for k, item in enumerate(listed(top, "delay_inverters", path, 2))]
    buffer["delay_resistor"] = single_resistor(top, "delay_resistor", path)
    buffer["soft_resistor"] = single_resistor(top, "soft_resistor", path)
    unit = entry(top, "delay_capacitor", path)
    try:
        check_capacitor(unit, 1, 1)
    except ParameterError as error:
        raise SizingError(f"{path}.delay_capacitor: {error}") from None
    buffer["delay_capacitor"] = unit
    return buffer, read_detector(entry(sizes, "clock_buffer", "sizes"))


# PLAN
@dataclass
class Logic:
    cells: dict         # column to its NMOS and PMOS cells
    origins: dict       # column to u
    resistor: Cell
    capacitor: Cell
    resistor_u: float
    rows: int
    s3: tuple           # NMOS and PMOS cells of S3


def centre(cell):
    return snap((cell.activ[0] + cell.activ[1]) / 2)


def shared_capacitor(layout, unit):
    return drawn(layout, f"cap_array_u{number_name(unit)}_r1_c1") or cap_array(layout, unit, 1, 1)


def size_of(buffer, key):
    return buffer[key[0]][key[1]] if isinstance(key, tuple) else buffer[key]


def recycling_plan(layout, buffer):
    inner = [pair_cells(layout, size) for size in buffer["cross"]] + [None, pair_cells(layout, buffer["soft_gate"])]
    outer = [pair_cells(layout, size) for size in [buffer["split"]] + buffer["stages"]] + [None,
                                                                                         pair_cells(layout, buffer["last"])]
    s3 = pair_cells(layout, buffer["s3"])

    # SOFT-START COLUMN CLEAR OF S3 ON THE AXIS
    # the gate extensions of the soft-start column reach inward, and a4's riser from the S3 NMOS drains runs
    # between A's column and S3
    gate = max(cell.port("G").box.right - centre(cell) for cell in s3)
    edge = max(s3[0].port(pin).box.right for pin in ("S", "D")) - centre(s3[0])
    soft = snap(max(gate + 0.35 + INNER_REACH, edge + 2.00, INNER))
    soft_drain = max(inner[3][1].port("D").box.right, inner[3][0].port("D").box.right)
    a4_spine = snap(soft + soft_drain + 1.40)
    gaps = [1.30, 0.80]
    origins = [snap(INNER + max(c.bbox().right for c in inner[k]) + gaps[k] + 0.31) for k in range(2)]
    origins += [None, snap(a4_spine + OUTPUT_SPINE + 0.60 + 0.31)]

    # LOGIC COLUMNS, THEN THE DELAY RESISTOR STANDING OUTSIDE THEM
    cells = {role: pair_cells(layout, size_of(buffer, key)) for role, key in COLUMNS}
    positions = {}
    u = FIRST_COLUMN
    for k, (role, _) in enumerate(COLUMNS):
        positions[role] = snap(u)
        if k + 1 < len(COLUMNS):
            following = cells[COLUMNS[k + 1][0]]
            u += max(c.bbox().right for c in cells[role]) + COLUMN_GAP - min(c.bbox().left for c in following)
    resistor = shared_resistor(layout, *buffer["delay_resistor"], 1)
    resistor_u = snap(positions["D1"] + max(c.bbox().right for c in cells["D1"]) + 1.00 - resistor.bbox().left)
    capacitor = shared_capacitor(layout, buffer["delay_capacitor"])

    # TRUNKS, ng AND pg FROM THE LOGIC SLICE TO THE LAST STAGE, OUTSIDE THEM a1 AND a2
    devices = max([origins[k] + max(c.bbox().right for c in outer[k]) for k in (0, 1, 3)]
                  + [resistor_u + resistor.bbox().right])
    pg_trunk = snap(devices + 0.60 + WIRE / 2)
    trunk = snap(pg_trunk + 2 * PITCH)
    vdd_spine = (snap(trunk + WIRE / 2 + 0.60), snap(trunk + WIRE / 2 + 0.60 + SPINE))
    vss_spine = (snap(vdd_spine[1] + 0.60), snap(vdd_spine[1] + 0.60 + SPINE))
    plan = Plan(inner, outer, origins, a4_spine, trunk, vdd_spine, vss_spine, vss_spine[1], soft)

    # CHANNEL OF THE LOGIC SLICE, DEEP ENOUGH FOR THE RESISTOR BELOW ITS TOP TRACK
    # the resistor's far head sits on the top track beside the last inverter's gate, so that the delay node stays short
    n_cells, p_cells = [n for n, _ in cells.values()], [p for _, p in cells.values()]
    rows = LOGIC_ROWS
    while True:
        s = slice_rows(0.0, RAIL, n_cells, p_cells, rows)
        if s.row(rows - 1) - resistor.port("MINUS").box.center().y + resistor.bbox().bottom >= s.vss[1] + CLEARANCE:
            break
        rows += 1
    logic = Logic(cells, positions, resistor, capacitor, resistor_u, rows, s3)
    return plan, logic


def trunks(plan):
    return {"pg": snap(plan.trunk - 2 * PITCH), "ng": snap(plan.trunk - PITCH)}


def recycling_rows(plan, logic, bottom):
    inner, outer = plan.inner, plan.outer
    slices = []
    for k in range(4):
        if k == 2:
            n_cells, p_cells = [n for n, _ in logic.cells.values()], [p for _, p in logic.cells.values()]
            slices.append(slice_rows(bottom, RAIL, n_cells, p_cells, logic.rows))
        else:
            n_cells, p_cells = [inner[k][0], outer[k][0]], [inner[k][1], outer[k][1]]
            if k == 3:
                n_cells.append(logic.s3[0])
                p_cells.append(logic.s3[1])
            slices.append(slice_rows(bottom, POWER_RAIL if k == 3 else RAIL, n_cells, p_cells))
        bottom = slices[-1].vdd[1] + SLICE_GAP
    return slices


# CHAINS
def recycling_chain(cell, buffer, bottom, plan, logic):
    slices = recycling_rows(plan, logic, bottom)
    reach = plan.reach
    for s in slices:
        rect(cell, "Metal2", -reach, s.vss[0], reach, s.vss[1])
        rect(cell, "Metal2", -reach, s.vdd[0], reach, s.vdd[1])

    # FIRST TWO SLICES AS IN THE CONVENTIONAL BUFFER
    halves = {"A": Half(cell, -1), "B": Half(cell, 1)}
    straps = {}
    placed = {}
    for name, half in halves.items():
        own, other = name.lower(), ("b" if name == "A" else "a")
        for k in range(2):
            s = slices[k]
            devices = {}
            for role, column, u in (("X", plan.inner[k], INNER), ("S", plan.outer[k], plan.origins[k])):
                devices[role + "N"] = (column[0], u, s.n_origin, False)
                devices[role + "P"] = (column[1], u, s.p_origin, True)
            nets = slice_nets(k, name, own, other)
            placed[name, k] = {role: half.place(child, u, level, flip, f"M{name}{k}{role}", nets[role])
                               for role, (child, u, level, flip) in devices.items()}
        straps[name] = wire_half(half, name, slices[:2], placed, plan, buffer)
    for k in range(2):
        row_well(cell, [(halves[name], placed[name, k][role]) for name in halves for role in ("XP", "SP")])
    cross_buses(cell, slices, halves, straps, plan.trunk, 2)

    risers = logic_slice(cell, slices[2], halves, plan, logic, slices[3])
    for name, half in halves.items():
        straps[name][3] = output_half(half, name, slices[3], slices[2], plan, buffer, placed)
    output_axis(cell, slices[3], halves, placed, logic, straps, risers)
    return Chain(slices, halves, placed, straps)


def logic_nets(name):
    own = name.lower()
    a2, ad, adb, adc, ng, pg = f"{own}2", f"{own}d", f"{own}db", f"{own}dc", f"ng{own}", f"pg{own}"

    def pair(n, p):
        return {"N": {**n, "B": "VSS"}, "P": {**p, "B": "VDD"}}

    if name == "A":
        enable = pair({"D": "en", "G": ng, "S": "VSS"}, {"D": "en", "G": ng, "S": "eq"})
        enable_b = pair({"D": "enb", "G": pg, "S": "em"}, {"D": "enb", "G": pg, "S": "VDD"})
    else:
        enable = pair({"D": "en", "G": ng, "S": "VSS"}, {"D": "eq", "G": ng, "S": "VDD"})
        enable_b = pair({"D": "em", "G": pg, "S": "VSS"}, {"D": "enb", "G": pg, "S": "VDD"})
    return {
        "E": enable,
        "F": enable_b,
        "NOR1": pair({"D": ng, "G": a2, "S": "VSS"}, {"D": ng, "G": a2, "S": f"{own}q"}),
        "NOR2": pair({"D": ng, "G": ad, "S": "VSS"}, {"D": f"{own}q", "G": ad, "S": "VDD"}),
        "NAND1": pair({"D": pg, "G": a2, "S": f"{own}m"}, {"D": pg, "G": a2, "S": "VDD"}),
        "NAND2": pair({"D": f"{own}m", "G": ad, "S": "VSS"}, {"D": pg, "G": ad, "S": "VDD"}),
        "D2": pair({"D": ad, "G": adb, "S": "VSS"}, {"D": ad, "G": adb, "S": "VDD"}),
        "D1": pair({"D": adb, "G": adc, "S": "VSS"}, {"D": adb, "G": adc, "S": "VDD"}),
    }


def device_names(name, role):
    side = "1" if name == "A" else "2"
    if role == "E":
        return f"MENN{side}", f"MENP{side}"
    if role == "F":
        return f"MENBN{side}", f"MENBP{side}"
    if role.startswith("D"):
        return f"M{name}{role}N", f"M{name}{role}P"
    return f"M{name}{role[:-1]}N{role[-1]}", f"M{name}{role[:-1]}P{role[-1]}"


def track_of(net):
    """Channel track of a net of the logic slice, by its kind."""
    kinds = {"2": "a2", "d": "ad", "db": "adb"}
    if net in ("en", "enb"):
        return net
    if net[:2] in ("ng", "pg"):
        return net[:2]
    return kinds.get(net[1:])


def series_link(half_from, source, half_to, drain):
    """Metal3 from a source bar along its own level to above a drain pad, and down or up to that pad."""
    bar = half_from.real(source)
    pad = half_to.real(drain)
    cell = half_from.cell
    left, right = min(bar.left, pad.left), max(bar.right, pad.right)
    rect(cell, "Metal3", left, bar.bottom, right, bar.top)
    cuts(cell, "Via2", bar.left, bar.bottom, bar.right, bar.top, 0.05)
    rect(cell, "Metal3", pad.left, min(bar.bottom, pad.bottom), pad.left + WIRE, max(bar.top, pad.top))
    cuts(cell, "Via2", pad.left, pad.bottom, pad.left + WIRE, pad.top, 0.05)


def logic_slice(cell, s, halves, plan, logic, above):
    """Delay line, NAND, NOR and the shared enable gates; returns where the EN and ENB risers to S3 start."""
    rows = {net: s.row(k) for k, net in enumerate(TRACKS)}
    branches = trunks(plan)
    shared = {"en": [], "enb": []}
    devices = {}
    for name, half in halves.items():
        own = name.lower()
        nets = logic_nets(name)
        spans = {}

        def reach(net, u):
            kind = track_of(net)
            if kind in shared:
                shared[kind].append(half.x(u))
            elif kind is not None:
                low, high = spans.get(kind, (u, u))
                spans[kind] = (min(low, u), max(high, u))

        # DEVICES
        for role, u in logic.origins.items():
            n_cell, p_cell = logic.cells[role]
            n_name, p_name = device_names(name, role)
            devices[name, role] = (half.place(n_cell, u, s.n_origin, False, n_name, nets[role]["N"]),
                                   half.place(p_cell, u, s.p_origin, True, p_name, nets[role]["P"]))

        # GATES, DRAINS AND SUPPLY TIES OF EVERY COLUMN
        for role in logic.origins:
            n, p = devices[name, role]
            for device, kind in ((n, "N"), (p, "P")):
                if nets[role][kind]["S"] in ("VSS", "VDD"):
                    tie_source(half, device)
            gate = nets[role]["N"]["G"]
            plate = gate_plate(half, n, p, inward=0.0 if role == "D1" else 0.60)
            if role == "D1":
                delay_gate = plate
            else:
                u = snap(plate.left + 0.30)
                half.stack(u, rows[track_of(gate)], "Metal2", "Metal4")
                reach(gate, u)
            n_drain, p_drain = nets[role]["N"]["D"], nets[role]["P"]["D"]
            if n_drain == p_drain:
                strap = drain_strap(half, n, p, False)
                row = rows[track_of(n_drain)]
                half.cuts("Via3", strap.left, row - TRACK / 2, strap.right, row + TRACK / 2)
                reach(n_drain, strap.center().x)
                continue
            for device, net in ((n, n_drain), (p, p_drain)):
                if track_of(net) is None:
                    continue
                pad = device.port("D")
                row = rows[track_of(net)]
                half.rect("Metal3", pad.left, min(pad.bottom, row - PAD / 2), pad.left + WIRE, max(pad.top, row + PAD / 2))
                half.cuts("Via2", pad.left, pad.bottom, pad.left + WIRE, pad.top)
                half.cuts("Via3", pad.left, row - TRACK / 2, pad.left + WIRE, row + TRACK / 2)
                reach(net, snap(pad.left + WIRE / 2))

        # SERIES LINKS INSIDE THE NAND AND THE NOR
        series_link(half, devices[name, "NAND1"][0].port("S"), half, devices[name, "NAND2"][0].port("D"))
        series_link(half, devices[name, "NOR1"][1].port("S"), half, devices[name, "NOR2"][1].port("D"))

        # a2 FROM THE TRUNK, ng AND pg OUT TO THEIRS
        row = rows["a2"]
        half.rect("Metal2", plan.trunk - WIRE / 2, row - PAD / 2, plan.trunk + WIRE / 2, row + PAD / 2)
        half.cuts("Via3", plan.trunk - WIRE / 2, row - TRACK / 2, plan.trunk + WIRE / 2, row + TRACK / 2)
        reach("a2" if name == "A" else "b2", plan.trunk)
        for kind, u in branches.items():
            row = rows[kind]
            half.cuts("Via3", u - WIRE / 2, row - TRACK / 2, u + WIRE / 2, row + TRACK / 2)
            spans[kind] = (spans[kind][0], max(spans[kind][1], u))
        for kind, (low, high) in spans.items():
            row = rows[kind]
            half.rect("Metal4", low - WIRE / 2 - 0.05, row - TRACK / 2, high + WIRE / 2 + 0.05, row + TRACK / 2)

        # DELAY RESISTOR STANDING IN THE NMOS ROW, ITS FAR HEAD ON THE TOP TRACK
        resistor = logic.resistor
        top = s.row(logic.rows - 1)
        y = snap(top - resistor.port("MINUS").box.center().y)
        r = half.place(resistor, logic.resistor_u, y, False, f"R{name}D", {"PLUS": f"{own}2", "MINUS": f"{own}dc", "B": "VSS"})
        plus, minus, tap = r.port("PLUS"), r.port("MINUS"), r.port("B")
        half.rect("Metal1", tap.left, s.vss[0], tap.right, tap.bottom)
        half.cuts("Via1", tap.left, s.vss[0], tap.right, s.vss[1])
        for head in (plus, minus):
            half.rect("Metal2", head.left, head.bottom, head.right, head.top)
            half.cuts("Via1", head.left, head.bottom, head.right, head.top)
        half.rect("Metal2", plus.left, plus.bottom, plan.trunk + WIRE / 2 + 0.05, plus.top)
        low, high = min(plus.bottom, rows["a2"] - PAD / 2), max(plus.top, rows["a2"] + PAD / 2)
        if high - low < plus.height() + PAD + SPACE:
            # a head this near the a2 landing joins it on Metal2 and shares its Via2, as cuts of its own
            # would overlap or crowd the landing's
            half.rect("Metal2", plan.trunk - WIRE / 2, low, plan.trunk + WIRE / 2 + 0.05, high)
        else:
            half.cuts("Via2", plan.trunk - WIRE / 2, plus.bottom, plan.trunk + WIRE / 2, plus.top)
        half.rect("Metal3", plan.trunk - WIRE / 2, low, plan.trunk + WIRE / 2, high)
        half.rect("Metal2", delay_gate.right, minus.bottom, minus.right, minus.top)

        # DELAY CAPACITOR ABOVE THE FAR HEAD, ITS BOTTOM PLATE UP TO THE NEXT VSS RAIL
        # one cut of every level up to a TopMetal1 landing, as wide metal there would add to the delay node
        x, middle = snap(minus.center().x), snap(minus.center().y)
        for cut, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            half.rect(metal, x - WIRE / 2, middle - PAD / 2, x + WIRE / 2, middle + PAD / 2)
            half.cuts(cut, x - WIRE / 2, middle - WIRE / 2, x + WIRE / 2, middle + WIRE / 2)
        half.rect("Metal5", x - ISLAND / 2, middle - ISLAND / 2, x + ISLAND / 2, middle + ISLAND / 2)
        half.cuts("TopVia1", x - ISLAND / 2, middle - ISLAND / 2, x + ISLAND / 2, middle + ISLAND / 2, 0.10)
        capacitor = logic.capacitor
        plate = capacitor.port("T").box
        bottom = capacitor.port("B").box
        y = snap(middle + ISLAND / 2 + 0.60 - bottom.bottom)
        half.place(capacitor, snap(x - plate.center().x), y, False, f"C{name}D", {"T": f"{own}dc", "B": "VSS"})
        width = min(plate.width(), LANDING)
        half.rect("TopMetal1", x - width / 2, middle - width / 2, x + width / 2, y + plate.bottom + 1.0)
        if y + bottom.top > above.vss[0]:
            raise ValueError(f"{NAME}: the delay capacitor's bottom plate runs past the VSS rail above the logic slice")
        half.rect("Metal5", x - 0.50, y + bottom.top - 0.50, x + 0.50, above.vss[1])
        tie = half.real(db.DBox(x - 0.50, above.vss[0], x + 0.50, above.vss[1]))
        via_stack(cell, tie.left, tie.bottom, tie.right, tie.top, "Metal2", "Metal5")

    # NWELL OVER THE WHOLE ROW, AS ITS PMOS DIFFER IN HEIGHT AND STAND CLOSER THAN NW.b
    row_well(cell, [(halves[name], devices[name, role][1]) for name in halves for role in logic.origins], True)

    # eq AND em ACROSS THE AXIS, THEN THE en AND enb TRACKS
    a, b = halves["A"], halves["B"]
    series_link(a, devices["A", "E"][1].port("S"), b, devices["B", "E"][1].port("D"))
    series_link(a, devices["A", "F"][0].port("S"), b, devices["B", "F"][0].port("D"))
    for net in ("en", "enb"):
        row = rows[net]
        xs = shared[net] + [EN_X if net == "en" else ENB_X]
        rect(cell, "Metal4", min(xs) - WIRE / 2 - 0.05, row - TRACK / 2, max(xs) + WIRE / 2 + 0.05, row + TRACK / 2)

    # RISERS TO S3, ENB FIRST UP OVER THE en TRACK ON METAL3
    low, high = rows["enb"], rows["switch"]
    rect(cell, "Metal3", ENB_X - WIRE / 2, low - PAD / 2, ENB_X + WIRE / 2, high + PAD / 2)
    for y in (low, high):
        cuts(cell, "Via3", ENB_X - WIRE / 2, y - TRACK / 2, ENB_X + WIRE / 2, y + TRACK / 2, 0.05)
    return {"en": rows["en"] - TRACK / 2, "enb": high - PAD / 2}


def output_half(half, name, s, below, plan, buffer, placed):
    """Last stage and soft-start column of one chain, the last stage's gates up from the ng and pg trunks."""
    own = name.lower()
    other = "b" if name == "A" else "a"
    inner, outer = plan.inner[3], plan.outer[3]
    nets = slice_nets(3, name, own, other)
    nets["SN"] = {"D": f"{own}4", "G": f"ng{own}", "S": "VSS", "B": "VSS"}
    nets["SP"] = {"D": f"{own}4", "G": f"pg{own}", "S": "VDD", "B": "VDD"}
    devices = {}
    for role, column, u in (("X", inner, plan.soft), ("S", outer, plan.origins[3])):
        devices[role + "N"] = half.place(column[0], u, s.n_origin, False, f"M{name}3{role}N", nets[role + "N"])
        devices[role + "P"] = half.place(column[1], u, s.p_origin, True, f"M{name}3{role}P", nets[role + "P"])
    placed[name, 3] = devices
    xn, xp, sn, sp = (devices[role] for role in ("XN", "XP", "SN", "SP"))

    # LAST STAGE, EACH GATE OUT TO ITS TRUNK
    for device in (sn, sp):
        tie_source(half, device)
    branches = trunks(plan)
    for device, kind in ((sn, "ng"), (sp, "pg")):
        gate = device.port("G")
        u = branches[kind]
        half.rect("Metal2", gate.right, gate.bottom, u + WIRE / 2 + 0.05, gate.top)
        half.cuts("Via2", u - WIRE / 2, gate.bottom, u + WIRE / 2, gate.top)
        half.rect("Metal3", u - WIRE / 2, below.row(TRACKS.index(kind)) - PAD / 2, u + WIRE / 2, gate.top)
    spine = (plan.a4_spine, snap(plan.a4_spine + OUTPUT_SPINE))
    output_drains(half, sn, sp, spine)
    return soft_start(half, name, s, xn, xp, spine, plan, buffer)


def output_axis(cell, s, halves, placed, logic, straps, risers):
    """S3 on the axis between the soft-start columns, from a4 to b4, its gates on the risers from the logic slice."""
    n_cell, p_cell = logic.s3
    axis = Half(cell, 1)
    n = real_place(cell, n_cell, -centre(n_cell), s.n_origin, False, "MS3N", {"D": "a4", "G": "en", "S": "b4", "B": "VSS"})
    p = real_place(cell, p_cell, -centre(p_cell), s.p_origin, True, "MS3P", {"D": "a4", "G": "enb", "S": "b4", "B": "VDD"})
    row_well(cell, [(halves[name], placed[name, 3][role]) for name in halves for role in ("XP", "SP")] + [(axis, p)],
             True)
    plates = {"N": drain_overlay(axis, n), "P": drain_overlay(axis, p)}
    devices = {"N": n, "P": p}

    # a4 FROM THE DRAINS, UP OR DOWN A's SIDE OF S3 TO THE SOURCE BARS OF A's SOFT-START GATE
    # A's exit stands over the inner end of the PMOS bar, so that bar is reached on Metal2 beneath it
    a = halves["A"]
    wiring = straps["A"][3]
    for k, (kind, track) in enumerate((("N", s.row(1)), ("P", s.row(2)))):
        plate = a.real(plates[kind])
        soft = placed["A", 3]["X" + kind]
        bar, gate = soft.port("S"), soft.port("G")
        u = snap(max(a.real(devices[kind].port(pin)).right for pin in ("S", "D")) + 0.40 + WIRE / 2)
        riser = db.DBox(u - WIRE / 2, min(plate.bottom, bar.bottom), u + WIRE / 2, max(plate.top, bar.top))
        stack = soft.u - STACK
        gate_riser = db.DBox(stack - WIRE / 2, min(gate.bottom, track - PAD / 2),
                             stack + WIRE / 2, max(gate.top, track + PAD / 2))
        if riser.right + SPACE > wiring["drains"][k].left or riser.enlarged(SPACE, SPACE).overlaps(gate_riser):
            raise ValueError(f"{NAME}: no room for a4's riser between S3 and A's soft-start gate")
        a.rect("Metal3", plate.right, plate.bottom, riser.right, plate.top)
        a.rect("Metal3", riser.left, riser.bottom, riser.right, riser.top)
        if kind == "N":
            a.rect("Metal3", riser.left, bar.bottom, bar.left, bar.top)
            continue
        stop = wiring["exit"][0] - SPACE
        a.rect("Metal3", riser.left, bar.bottom, stop, bar.top)
        a.cuts("Via2", riser.left, bar.bottom, stop, bar.top)
        a.rect("Metal2", riser.left, bar.bottom, bar.left, bar.top)

    # b4 ON THE SOURCES, ALONG THEIR BARS TO THOSE OF B's SOFT-START GATE, ON METAL2 UNDER B's EXIT
    # with an odd finger count S3 ends in a drain on B's side, so the runs keep to the bars' level, clear of its strip
    b = halves["B"]
    exit_left = straps["B"][3]["exit"][0]
    for kind in ("N", "P"):
        source = devices[kind].port("S")
        bar = b.real(placed["B", 3]["X" + kind].port("S"))
        rect(cell, "Metal2", source.right, source.bottom, bar.left, source.top)
        rect(cell, "Metal3", source.left, source.bottom, bar.left if kind == "N" else exit_left - SPACE, source.top)
        cuts(cell, "Via2", source.left, source.bottom, source.right, source.top, 0.05)

    # EN ON THE NMOS GATE, ENB ON THE PMOS GATE ACROSS THE CHANNEL ON METAL3
    gate = n.port("G")
    rect(cell, "Metal4", EN_X - WIRE / 2, risers["en"], EN_X + WIRE / 2, gate.top)
    rect(cell, "Metal3", EN_X - WIRE / 2, gate.bottom, EN_X + WIRE / 2, gate.bottom + PAD)
    for cut in ("Via2", "Via3"):
        cuts(cell, cut, EN_X - WIRE / 2, gate.bottom, EN_X + WIRE / 2, gate.top, 0.05)
    gate = p.port("G")
    reach = snap(ENB_X + WIRE / 2 + 0.05)
    if gate.right < reach:
        # a gate bar of two or three fingers ends short of the riser
        rect(cell, "Metal2", gate.right, gate.bottom, reach, gate.top)
    row = s.row(0)
    rect(cell, "Metal4", ENB_X - WIRE / 2, risers["enb"], ENB_X + WIRE / 2, row + PAD / 2)
    cuts(cell, "Via3", ENB_X - WIRE / 2, row - TRACK / 2, ENB_X + WIRE / 2, row + TRACK / 2, 0.05)
    rect(cell, "Metal3", ENB_X - WIRE / 2, row - PAD / 2, ENB_X + WIRE / 2, gate.top)
    cuts(cell, "Via2", ENB_X - WIRE / 2, gate.bottom, ENB_X + WIRE / 2, gate.top, 0.05)


# CELL
def clock_buffer_recycling(layout, sizes):
    buffer, detector = read_sizes(sizes)
    cell = Cell(layout, NAME, PINS)
    plan, logic = recycling_plan(layout, buffer)
    height = soft_site(layout, plan, buffer, recycling_rows(plan, logic, 0.0)[3]).top
    return frame(cell, plan, detector, height, lambda bottom: recycling_chain(cell, buffer, bottom, plan, logic))
