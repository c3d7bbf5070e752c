import klayout.db as db

from pauk.capacitor import capacitor
from pauk.cell import Cell
from pauk.geometry import cuts, rect, snap, via_stack
from pauk.primitives.mos import tap_strip
from pauk.primitives.switch_pair import isolated_switch_pair, switch_pair

PINS = ["A", "B", "VNEG", "VDD", "VSS", "N1", "N2"]
WIRE = 0.50
ISOLATION_SPACE = 6.0   # NBL.d asks 2.2 between the VSS n-well and the VDD ring
LANDING = 2.0           # Metal3 to TopMetal1 stack under a top-plate tab


def via3(cell, x, y):
    rect(cell, "Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    rect(cell, "Metal4", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    cuts(cell, "Via3", x - 0.145, y - 0.25, x + 0.145, y + 0.25, 0.05)


def join_source_body(cell, ports):
    source, body = ports["S"][0].box, ports["B"][0].box
    left, right = max(source.left, body.left), min(source.right, body.right)
    rect(cell, "Metal2", left, body.bottom, right, source.top)
    return db.DBox(left, body.bottom, right, source.top)


def pump_core(layout, sizes):
    core = sizes["pump_core"]
    cell = Cell(layout, "pump_core", PINS)
    pmos, nmos = core["transfer_pmos"], core["transfer_nmos"]

    # TRANSFER SWITCHES
    transfer_p = switch_pair(layout, "pmos", pmos["w"], pmos["l"], pmos["fingers"])
    transfer_n = isolated_switch_pair(layout, nmos["w"], nmos["l"], nmos["fingers"], core["ring_width"])
    p_box = transfer_p.bbox()
    p_at = db.DTrans(snap(10.0 - p_box.left), snap(-p_box.bottom))
    p_ports = cell.place(transfer_p, p_at, "MP", {"N1": "N1", "N2": "N2", "S": "VSS", "B": "VSS"})
    p_right = (p_at * p_box).right
    n_box = transfer_n.bbox()
    n_at = db.DTrans(snap(p_right + ISOLATION_SPACE - n_box.left), snap(-n_box.bottom))
    n_ports = cell.place(transfer_n, n_at, "MN", {"N1": "N1", "N2": "N2", "S": "VNEG", "B": "VNEG", "VDD": "VDD"})
    devices_top = max((p_at * p_box).top, (n_at * n_box).top)

    # VSS: sources, n-well and a substrate tap
    vss = join_source_body(cell, p_ports)
    tap_top = snap(vss.bottom - 0.31 - 0.60)
    tap = tap_strip(cell, vss.left, vss.right, tap_top, implant=True)
    rect(cell, "Metal2", vss.left, tap.bottom, vss.right, vss.top)
    cell.add_port("VSS", "Metal2", tap)

    # VNEG: sources and isolated p-well, out over the ring
    vneg = join_source_body(cell, n_ports)
    ring_bottom = (n_at * n_box).bottom
    exit_bottom = snap(ring_bottom - 1.0)
    rect(cell, "Metal2", vneg.left, exit_bottom, vneg.left + 1.0, vneg.top)
    cell.add_port("VNEG", "Metal2", db.DBox(vneg.left, exit_bottom, vneg.left + 1.0, snap(ring_bottom - 0.3)))
    cell.add_port("VDD", "Metal1", n_ports["VDD"][0].box)

    # PUMP NODES UP TO METAL4
    bus_n1 = snap(devices_top + 3.0)
    bus_n2 = snap(devices_top + 6.0)
    risers = {"N1": [], "N2": []}
    for ports in (p_ports, n_ports):
        n1 = ports["N1"][0].box
        x = n1.center().x
        via3(cell, x, n1.top - 0.30)
        rect(cell, "Metal4", x - 0.145, n1.top - 0.55, x + 0.145, bus_n1 + WIRE / 2)
        via3(cell, x, bus_n1)
        risers["N1"].append(x)
        n2 = ports["N2"][0].box
        x = n2.left + 0.145
        via3(cell, x, n2.center().y)
        rect(cell, "Metal4", x - 0.145, n2.center().y - 0.25, x + 0.145, bus_n2 + WIRE / 2)
        via3(cell, x, bus_n2)
        risers["N2"].append(x)

    # FLYING CAPACITORS
    flying = capacitor(layout, core["flying"], "pump_core.flying")
    f_box = flying.bbox()
    caps_bottom = snap(bus_n2 + LANDING / 2 + 2.0)
    c1_at = db.DTrans(snap(-f_box.left), snap(caps_bottom - f_box.bottom))
    c1 = cell.place(flying, c1_at, "C1", {"T": "N1", "B": "A"})
    # small arrays beside wide switches move C2 out, so that its landing clears every riser
    plate_left = flying.port("T").box.left
    c2_left = max((c1_at * f_box).right + 4.0 - f_box.left,
                  max(risers["N1"] + risers["N2"]) + LANDING / 2 + 1.0 - plate_left)
    c2_at = db.DTrans(snap(c2_left), snap(caps_bottom - f_box.bottom))
    c2 = cell.place(flying, c2_at, "C2", {"T": "N2", "B": "B"})
    cell.add_port("A", "Metal5", c1["B"][0].box)
    cell.add_port("B", "Metal5", c2["B"][0].box)

    landing_n1 = snap(c1["T"][0].box.left + LANDING / 2 + 1.0)
    landing_n2 = snap(c2["T"][0].box.left + LANDING / 2 + 1.0)
    if landing_n1 + LANDING > min(risers["N2"] + risers["N1"]) - 1.0 or landing_n2 - LANDING < max(risers["N1"] + risers["N2"]) + 1.0:
        raise ValueError("pump_core: top-plate landings collide with the switch risers")
    for net, x, y, plate in (("N1", landing_n1, bus_n1, c1["T"][0].box), ("N2", landing_n2, bus_n2, c2["T"][0].box)):
        half = LANDING / 2
        via_stack(cell, x - half, y - half, x + half, y + half, "Metal3", "TopMetal1")
        rect(cell, "TopMetal1", x - half, y - half, x + half, plate.bottom + 1.0)
        ends = risers[net] + [x]
        bus = db.DBox(min(ends) - 0.145, y - WIRE / 2, max(ends) + 0.145, y + WIRE / 2)
        rect(cell, "Metal3", bus.left, bus.bottom, bus.right, bus.top)
        cell.add_port(net, "Metal3", bus)
    return cell
